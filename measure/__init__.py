"""SENBAL bench measurements"""
