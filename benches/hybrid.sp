Quadrature of the hybrid into the transistor VGA inputs
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/codes_dc.spice

vsupply vcc 0 dc {vdd}
iref_bench vcc iref dc 100u
vport_in rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport_out out_p out_n dc 0 ac 0 portnum 2 z0 100

.control
set wr_singlescale
set wr_vecnames

* I alone at full scale, then Q alone
compose axis_i values 7 0
compose axis_q values 0 7
let k = 0
while k < 2
  let code_i = axis_i[k]
  let code_q = axis_q[k]
  .include $ROOT/benches/code.ctl
  sp lin 15 57G 64G
  set state = "$&k"
  wrdata hybrid_{$state}.txt S_2_1
  let k = k + 1
end
.endc
.end
