* Interpolator with its predistortion, DACs and bias
xbias iref vbn tail_i tail_q vbin vref_sign vref_mag vcc 0 bias
xcore i_p i_n q_p q_n out_p out_n pd_ip pd_in pd_qp pd_qn tail_i tail_q vcc 0 interpolator
xpd_i vcc pd_ip pd_in 0 predistortion
xpd_q vcc pd_qp pd_qn 0 predistortion
xdac_i i_sign i_mag2 i_mag1 i_mag0 pd_ip pd_in vbn vref_sign vref_mag 0 dac
xdac_q q_sign q_mag2 q_mag1 q_mag0 pd_qp pd_qn vbn vref_sign vref_mag 0 dac

* Input-pair bases fed as the hybrid feeds them
rfeed_ip vbin i_p 5k
rfeed_in vbin i_n 5k
rfeed_qp vbin q_p 5k
rfeed_qn vbin q_n 5k
