VGA gain law at 60 GHz against the I code
.include $ROOT/benches/code_drivers.spice
.include $ROOT/benches/codes_dc.spice

vsupply vcc 0 dc {vdd}
iref_bench vcc iref dc 100u
.include $ROOT/build/benches/nodeset_block.spice

* interpolator with its predistortion, DACs and bias
xbias iref vbn tail_i tail_q vbin vref_sign vref_mag vcc 0 bias
xcore i_p i_n q_p q_n out_p out_n pd_ip pd_in pd_qp pd_qn tail_i tail_q vcc 0 interpolator
xpd_i vcc pd_ip pd_in 0 predistortion
xpd_q vcc pd_qp pd_qn 0 predistortion
xdac_i i_sign i_mag2 i_mag1 i_mag0 pd_ip pd_in vbn vref_sign vref_mag 0 dac
xdac_q q_sign q_mag2 q_mag1 q_mag0 pd_qp pd_qn vbn vref_sign vref_mag 0 dac

* input-pair bases fed as the hybrid feeds them
rfeed_ip vbin i_p 5k
rfeed_in vbin i_n 5k
rfeed_qp vbin q_p 5k
rfeed_qn vbin q_n 5k

vport_in i_p i_n dc 0 ac 1 portnum 1 z0 100
vport_out out_p out_n dc 0 ac 0 portnum 2 z0 100

.control
set wr_singlescale
set wr_vecnames

* every I code from -7 to 7, Q at code 0
let k = 0
while k < 15
  let code_i = k - 7
  let code_q = 0
  .include $ROOT/benches/code.ctl
  sp lin 3 59G 61G
  set state = "$&k"
  wrdata law_{$state}.txt S_2_1
  let k = k + 1
end
.endc
.end
