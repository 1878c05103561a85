Wire-load subcircuits inside blocks
===================================

The bottom plates of the coupling capacitors sit on nets inside cs_stage and
followers, so those blocks instantiate wire-load subcircuits from
circuits/wire_loads.spice. The sign-off command refused the first run with
"the schematic of followers has no .subckt wire_loads_follower_gate", because
it reads each listed block from its own file.

The wire-load subcircuits are now listed as cells of their own, with
circuits/wire_loads.spice as their schematic. Once the core is drawn, its
blocks lose these instances, because the extraction carries the real
capacitance.
