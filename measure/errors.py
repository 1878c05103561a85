"""Measurement errors"""


class MeasureError(Exception):
    """A record that cannot give a trustworthy figure."""
