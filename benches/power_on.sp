Rubiqa power-on settling of the bias in state 0
.include $ROOT/benches/fixture.spice

* Supply, reference and state 0's code pins ramp from 0 together, as in the
* function testbench, which steps its codes from 10 ns on
vsupply vcc 0 dc {vdd} pwl(0 0 1n {vdd})
iref_bench vcc iref dc 100u pwl(0 0 1n 100u)
vcode_i_sign i_sign_drv 0 dc 0
vcode_i_mag2 i_mag2_drv 0 dc {vdd} pwl(0 0 1n {vdd})
vcode_i_mag1 i_mag1_drv 0 dc {vdd} pwl(0 0 1n {vdd})
vcode_i_mag0 i_mag0_drv 0 dc {vdd} pwl(0 0 1n {vdd})
vcode_q_sign q_sign_drv 0 dc 0
vcode_q_mag2 q_mag2_drv 0 dc 0
vcode_q_mag1 q_mag1_drv 0 dc 0
vcode_q_mag0 q_mag0_drv 0 dc 0
rsource rf_in 0 50
rload out_p out_n 100

* Tail current of one unit of each tail, from a copy of its emitter resistor
* across its own. The extracted core names its emitters otherwise, so the
* probes exist with the schematic core alone.
vcore core 0 dc {core_wires}
.if (core_wires == 1)
etail_i probe_i 0 xdut.xcore.si[0] 0 1
xprobe_i probe_i sense_i 0 rsil w=0.5u l=20.7u m=1 b=0
vsense_i sense_i 0 dc 0
etail_q probe_q 0 xdut.xcore.sq[0] 0 1
xprobe_q probe_q sense_q 0 rsil w=0.5u l=20.7u m=1 b=0
vsense_q sense_q 0 dc 0
.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Settled operating point of state 0 gives the final values
let k = 0
.include $ROOT/benches/seed.ctl
op
set probes = "$&v(core)"
let final_cm = (v(out_p) + v(out_n)) / 2
let final_vbn = v(xdut.vbn)
set final_cm = "$&final_cm"
set final_vbn = "$&final_vbn"

* vbn band: 1 % of the current of a 4u/1u sink on vbn, from MSR's gm
let vbn_band = 0.01 * @n.xdut.xbias.xmsr.nsg13_hv_nmos[ids] / @n.xdut.xbias.xmsr.nsg13_hv_nmos[gm]
set vbn_band = "$&vbn_band"
if $probes > 0.5
  let final_tail_i = i(vsense_i)
  let final_tail_q = i(vsense_q)
  set final_tail_i = "$&final_tail_i"
  set final_tail_q = "$&final_tail_q"
end

* Power-on up to well past the first code step
tran 1p 20n 0 5p
let out_cm = (v(out_p) + v(out_n)) / 2
wrdata power_on.txt out_cm v(xdut.vbn) v(xdut.tail_i) v(xdut.tail_q) v(xdut.vbin) v(xdut.vga_ip) v(xdut.vref_sign) v(xdut.vref_mag) v(xdut.xbias.pgate) v(xdut.xbias.pcas)

* Settling time: the last time outside the band (10 mV on the output common
* mode, 1 % on the tails and on vbn's current)
let late_cm = time * (abs(out_cm - $final_cm) gt 10m)
let late_vbn = time * (abs(v(xdut.vbn) - $final_vbn) gt $vbn_band)
let power_on_ns = vecmax(late_cm) * 1e9
let vbn_settle_ns = vecmax(late_vbn) * 1e9
let vbn_band_mv = $vbn_band * 1e3
meas tran cm_at_10ns find out_cm at=10n
let cm_error_10ns_mv = (cm_at_10ns - $final_cm) * 1e3
print power_on_ns vbn_settle_ns vbn_band_mv cm_error_10ns_mv
if $probes > 0.5
  let tail_i = i(vsense_i)
  let tail_q = i(vsense_q)
  let late_tail_i = time * (abs(tail_i / $final_tail_i - 1) gt 0.01)
  let late_tail_q = time * (abs(tail_q / $final_tail_q - 1) gt 0.01)
  let tail_i_settle_ns = vecmax(late_tail_i) * 1e9
  let tail_q_settle_ns = vecmax(late_tail_q) * 1e9
  print tail_i_settle_ns tail_q_settle_ns
  wrdata power_on_tails.txt tail_i tail_q
end
.endc
.end
