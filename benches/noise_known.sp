Known answer of the noise testbench: a matched attenuator
* Minimum-loss pad from 50 ohm to the 100 ohm differential output, so its noise
* figure equals its own loss (7.66 dB) when it is held at 290 K. dtemp = -8.15 K
* from the typical corner's 25 C does that.
vsource source 0 dc 0 ac 1
rsource source rf_in 50 noisy=0
rshunt rf_in 0 70.71 dtemp=-8.15
rseries rf_in out_p 70.71 dtemp=-8.15
rreturn out_n 0 1m dtemp=-8.15
rload out_p out_n 100 noisy=0

.option sparse

.control
set wr_singlescale
set wr_vecnames
noise v(out_p,out_n) vsource lin 1 60G 60G
wrdata noise_0.txt inoise_spectrum onoise_spectrum

* its transducer gain, from the same source and load
ac lin 1 60G 60G
let vout = v(out_p) - v(out_n)
wrdata known_0.txt vout
.endc
.end
