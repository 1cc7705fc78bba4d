Rubiqa noise figure at 60 GHz of the 16 nominal states
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/codes_dc.spice

vsupply vcc 0 dc {vdd}
iref_bench vcc iref dc 100u

* Source and load noiseless. The source's own noise at 290 K is added in the
* figure, because an instance temp on a resistor does not hold it at 290 K here.
vsource source 0 dc 0 ac 1
rsource source rf_in 50 noisy=0
rload out_p out_n 100 noisy=0

* KLU breaks .noise
.option sparse

.control
set wr_singlescale
set wr_vecnames

let k = 0
while k < 16
  .include $ROOT/benches/seed.ctl
  .include $ROOT/benches/state.ctl
  noise v(out_p,out_n) vsource lin 1 60G 60G
  set state = "$&k"
  wrdata noise_{$state}.txt inoise_spectrum onoise_spectrum
  let k = k + 1
end
.endc
.end
