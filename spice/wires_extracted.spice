* Core wire loads with the extracted core, which holds them
.param core_wires=0
