* Interpolator with its predistortion, DACs and bias
*
* Held in a subcircuit, as the chain's fixture holds rubiqa: signoff renames a
* path below a top-level instance of the drawn cell (xcore.x1.t becomes
* xcore.x1_t), which leaves the kit HBTs' thermal nodes inside the extracted
* core without their operating-point seeds
.subckt vga_block i_p i_n out_p out_n iref vcc i_sign i_mag2 i_mag1 i_mag0 q_sign q_mag2 q_mag1 q_mag0
xbias iref vbn tail_i tail_q tail_base_i tail_base_q vbin vref_sign vref_mag vbp vcc 0 bias
xcore i_p i_n q_p q_n out_p out_n pd_ip pd_in pd_qp pd_qn tail_i tail_q tail_base_i tail_base_q bl_ip bl_in bl_qp bl_qn vcc 0
+ interpolator
xpd_i vcc pd_ip pd_in 0 predistortion
xpd_q vcc pd_qp pd_qn 0 predistortion
xdac_i i_sign i_mag2 i_mag1 i_mag0 pd_ip pd_in vbn vref_sign vref_mag 0 dac
xdac_q q_sign q_mag2 q_mag1 q_mag0 pd_qp pd_qn vbn vref_sign vref_mag 0 dac
xbleed_i i_mag2 i_mag1 i_mag0 vbp bl_ip bl_in vcc 0 bleed
xbleed_q q_mag2 q_mag1 q_mag0 vbp bl_qp bl_qn vcc 0 bleed

* Input-pair bases fed as the hybrid feeds them
rfeed_ip vbin i_p 2.5k
rfeed_in vbin i_n 2.5k
rfeed_qp vbin q_p 2.5k
rfeed_qn vbin q_n 2.5k
.ends

xblock i_p i_n out_p out_n iref vcc i_sign i_mag2 i_mag1 i_mag0 q_sign q_mag2 q_mag1 q_mag0 vga_block
