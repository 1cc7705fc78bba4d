Rubiqa relative phase drift from 25 to 85 C
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/codes_dc.spice

vsupply vcc 0 dc {vdd}
iref_bench vcc iref dc 100u
vport_in rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport_out out_p out_n dc 0 ac 0 portnum 2 z0 100

.control
set wr_singlescale
set wr_vecnames

* Both temperatures in one run, whatever the corner's own. Each state starts
* from its seed at the temperature, which seed_corner.ctl reads before the
* reset. The reset restores the deck's own temperature, so it is set again.
foreach temperature 25 85
  let k = 0
  while k < 16
    option temp = $temperature
    .include $ROOT/benches/seed.ctl
    option temp = $temperature
    .include $ROOT/benches/state.ctl
    sp lin 3 59G 61G
    set state = "$&k"
    wrdata drift{$temperature}_{$state}.txt S_2_1
    let k = k + 1
  end
end
.endc
.end
