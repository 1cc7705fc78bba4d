* Rubiqa phase shifter, top level

.subckt rubiqa rf_in out_p out_n vcc gnd iref i_sign i_mag2 i_mag1 i_mag0 q_sign q_mag2 q_mag1 q_mag0

* passive front end, outside the drawn core
xbalun rf_in bal_p bal_n gnd balun
xhybrid bal_p bal_n vga_ip vga_in vga_qp vga_qn vbin gnd hybrid

* drawn core: both VGAs and the shared load
xcore vga_ip vga_in vga_qp vga_qn out_p out_n pd_ip pd_in pd_qp pd_qn tail_i tail_q tail_base_i tail_base_q
+ bl_ip bl_in bl_qp bl_qn vcc gnd interpolator

* gain control of the I and Q VGAs
xpd_i vcc pd_ip pd_in gnd predistortion
xpd_q vcc pd_qp pd_qn gnd predistortion
xdac_i i_sign i_mag2 i_mag1 i_mag0 pd_ip pd_in vbn vref_sign vref_mag gnd dac
xdac_q q_sign q_mag2 q_mag1 q_mag0 pd_qp pd_qn vbn vref_sign vref_mag gnd dac

* code-following bleed around each quad
xbleed_i i_mag2 i_mag1 i_mag0 vbp bl_ip bl_in vcc gnd bleed
xbleed_q q_mag2 q_mag1 q_mag0 vbp bl_qp bl_qn vcc gnd bleed

xbias iref vbn tail_i tail_q tail_base_i tail_base_q vbin vref_sign vref_mag vbp vcc gnd bias

* Estimated wire loads between the blocks. The RF nets are short runs on the
* top metals; the DAC and bias nets cross to the blocks beside the core.
cw_bal_p bal_p gnd 8f
cw_bal_n bal_n gnd 8f
cw_vga_ip vga_ip gnd 1f
cw_vga_in vga_in gnd 1f
cw_vga_qp vga_qp gnd 1f
cw_vga_qn vga_qn gnd 1f
cw_out_p out_p gnd 4f
cw_out_n out_n gnd 4f
cw_pd_ip pd_ip gnd 6f
cw_pd_in pd_in gnd 6f
cw_pd_qp pd_qp gnd 6f
cw_pd_qn pd_qn gnd 6f
cw_tail_i tail_i gnd 3f
cw_tail_q tail_q gnd 3f
cw_tail_base_i tail_base_i gnd 3f
cw_tail_base_q tail_base_q gnd 3f
cw_vbin vbin gnd 10f
cw_vbn vbn gnd 20f
cw_vref_sign vref_sign gnd 10f
cw_vref_mag vref_mag gnd 10f
cw_vbp vbp gnd 20f
cw_bl_ip bl_ip gnd 5f
cw_bl_in bl_in gnd 5f
cw_bl_qp bl_qp gnd 5f
cw_bl_qn bl_qn gnd 5f

* Wiring inside the drawn core, as its extraction gives it. Scaled by
* core_wires: 1 with the core's schematic, 0 with its extracted layout,
* which holds it already.
cc_vga_ip vga_ip gnd {15e-15*core_wires}
cc_vga_in vga_in gnd {15e-15*core_wires}
cc_vga_qp vga_qp gnd {15e-15*core_wires}
cc_vga_qn vga_qn gnd {15e-15*core_wires}
cc_out_p out_p gnd {33e-15*core_wires}
cc_out_n out_n gnd {33e-15*core_wires}
cc_pd_ip pd_ip gnd {28e-15*core_wires}
cc_pd_in pd_in gnd {28e-15*core_wires}
cc_pd_qp pd_qp gnd {28e-15*core_wires}
cc_pd_qn pd_qn gnd {28e-15*core_wires}
cc_tail_i tail_i gnd {4e-15*core_wires}
cc_tail_q tail_q gnd {4e-15*core_wires}
cc_tail_base_i tail_base_i gnd {34e-15*core_wires}
cc_tail_base_q tail_base_q gnd {34e-15*core_wires}
.ends rubiqa
