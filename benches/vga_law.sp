VGA gain law at 60 GHz against the I code
.include $ROOT/benches/code_drivers.spice
.include $ROOT/benches/codes_dc.spice
.include $ROOT/benches/block.spice
.include $ROOT/build/benches/nodeset_block.spice

vsupply vcc 0 dc {vdd}
iref_bench vcc iref dc 100u
vport_in i_p i_n dc 0 ac 1 portnum 1 z0 100
vport_out out_p out_n dc 0 ac 0 portnum 2 z0 100

.control
set wr_singlescale
set wr_vecnames

* every I code from -7 to 7, Q at code 0
let k = 0
while k < 15
  .include $ROOT/benches/law.ctl
  sp lin 3 59G 61G
  set state = "$&k"
  wrdata law_{$state}.txt S_2_1
  let k = k + 1
end
.endc
.end
