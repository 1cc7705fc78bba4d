Rubiqa I/Q quadrature at the output
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/codes_dc.spice

vsupply vcc 0 dc {vdd}
iref_bench vcc iref dc 100u
vport_in rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport_out out_p out_n dc 0 ac 0 portnum 2 z0 100

.control
set wr_singlescale
set wr_vecnames

* I alone at full scale (state 0), then Q alone (state 4)
compose axis values 0 4
let axis_index = 0
while axis_index < 2
  let k = axis[axis_index]
  .include $ROOT/benches/seed.ctl
  .include $ROOT/benches/state.ctl
  sp lin 15 57G 64G
  set axis_name = "$&axis_index"
  wrdata quadrature_{$axis_name}.txt S_2_1
  let axis_index = axis_index + 1
end
.endc
.end
