Rubiqa output common mode of the 16 nominal states
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/codes_dc.spice

vsupply vcc 0 dc {vdd}
iref_bench vcc iref dc 100u
rsource rf_in 0 50
rload out_p out_n 100

.control
set num_threads=1

* settled operating point of each state
let k = 0
while k < 16
  .include $ROOT/benches/seed.ctl
  .include $ROOT/benches/state.ctl
  op
  set state = "$&k"
  print all > op_{$state}.txt
  let k = k + 1
end
.endc
.end
