* Core wire loads with the schematic core
.param core_wires=1
