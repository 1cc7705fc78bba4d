Rubiqa S-parameters of the 16 nominal states
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/codes_dc.spice

vsupply vcc 0 dc {vdd}
iref_bench vcc iref dc 100u
vport_in rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport_out out_p out_n dc 0 ac 0 portnum 2 z0 100

.control
set wr_singlescale
set wr_vecnames

* sweep the band in each state
let k = 0
while k < 16
  .include $ROOT/benches/seed.ctl
  .include $ROOT/benches/state.ctl
  sp lin 15 57G 64G
  set state = "$&k"
  wrdata sparam_{$state}.txt S_1_1 S_2_1 S_1_2 S_2_2
  let k = k + 1
end
.endc
.end
