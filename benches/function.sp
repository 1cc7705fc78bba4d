Rubiqa function at 60 GHz with live code switching
.include $ROOT/benches/fixture.spice
.include $ROOT/build/benches/codes_pwl.spice

* Supply and reference at their values for the operating points, ramped from 0
* together in the transient, since a reference current into an unpowered
* circuit stalls the HBTs' self-heating
vsupply vcc 0 dc {vdd} pwl(0 0 1n {vdd})
iref_bench vcc iref dc 100u pwl(0 0 1n 100u)

* -25 dBm available from 50 ohm, from 10 ns on
vsource source 0 dc 0 sin(0 35.57m 60G 10n)
rsource source rf_in 50
rload out_p out_n 100

.control
set wr_singlescale
set wr_vecnames

* settled operating point of each state, for the HBT voltages
let k = 0
while k < 16
  .include $ROOT/benches/seed.ctl
  .include $ROOT/benches/state.ctl
  op
  set state = "$&k"
  print all > op_{$state}.txt
  let k = k + 1
end

* power-on, 10 ns of settling, then 16 states of 0.75 ns. The step is left to
* the truncation error, which holds it near 0.4 ps while the tone is on.
tran 1p 22n 0 10p
wrdata function.txt v(out_p) v(out_n)
.endc
.end
