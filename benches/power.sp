Rubiqa supply power, settled
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/codes_dc.spice

vsupply vcc 0 dc {vdd}
iref_bench vcc iref dc 100u
rsource rf_in 0 50
rload out_p out_n 100

.control
set wr_singlescale
set wr_vecnames
let k = 0
.include $ROOT/benches/seed.ctl
.include $ROOT/benches/state.ctl
tran 5p 5n
wrdata power.txt i(vsupply) v(vcc)
.endc
.end
