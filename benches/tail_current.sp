Rubiqa tail currents in state 0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/codes_dc.spice

vsupply vcc 0 dc {vdd}
iref_bench vcc iref dc 100u
rsource rf_in 0 50
rload out_p out_n 100

* A tail's collector current is the emitter current of its 16 input-pair
* units. A copy of one unit's emitter resistor on each side, across the
* unit's own, reads it. The probes need the schematic core's node names.
etail_ip probe_ip 0 xdut.xcore.ei_p[0] xdut.xcore.ti 1
xprobe_ip probe_ip sense_ip 0 rsil w=1u l=21.8u m=1 b=0
vsense_ip sense_ip 0 dc 0
etail_in probe_in 0 xdut.xcore.ei_n[0] xdut.xcore.ti 1
xprobe_in probe_in sense_in 0 rsil w=1u l=21.8u m=1 b=0
vsense_in sense_in 0 dc 0
etail_qp probe_qp 0 xdut.xcore.eq_p[0] xdut.xcore.tq 1
xprobe_qp probe_qp sense_qp 0 rsil w=1u l=21.8u m=1 b=0
vsense_qp sense_qp 0 dc 0
etail_qn probe_qn 0 xdut.xcore.eq_n[0] xdut.xcore.tq 1
xprobe_qn probe_qn sense_qn 0 rsil w=1u l=21.8u m=1 b=0
vsense_qn sense_qn 0 dc 0

.control
set num_threads=1
let k = 0
.include $ROOT/benches/seed.ctl
.include $ROOT/benches/state.ctl
op
let tail_i_ma = 8 * (i(vsense_ip) + i(vsense_in)) * 1e3
let tail_q_ma = 8 * (i(vsense_qp) + i(vsense_qn)) * 1e3
let reference_i_ua = @q.xdut.xcore.xqiref.qnpn13g2[ic] * 1e6
let reference_q_ua = @q.xdut.xcore.xqqref.qnpn13g2[ic] * 1e6
let supply_mw = -i(vsupply) * v(vcc) * 1e3
print tail_i_ma tail_q_ma reference_i_ua reference_q_ua supply_mw
.endc
.end
