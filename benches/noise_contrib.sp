Rubiqa noise contributions at 60 GHz, state 0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/codes_dc.spice

vsupply vcc 0 dc {vdd}
iref_bench vcc iref dc 100u

* Source and load noiseless, as in the noise testbench
vsource source 0 dc 0 ac 1
rsource source rf_in 50 noisy=0
rload out_p out_n 100 noisy=0

* KLU breaks .noise
.option sparse

.control
set wr_singlescale
set wr_vecnames

let k = 0
.include $ROOT/benches/seed.ctl
.include $ROOT/benches/state.ctl

* List every generator with one point per summary
noise v(out_p,out_n) vsource lin 1 60G 60G 1
print all > contributions.txt

* Print the state's figure, with the source's 290 K noise added as in the noise testbench
let nf_state0_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_state0_db
.endc
.end
