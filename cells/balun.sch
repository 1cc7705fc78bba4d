v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=rf_in}
C {opin.sym} -200 -160 0 0 {name=p2 lab=out_p}
C {opin.sym} -200 -120 0 0 {name=p3 lab=out_n}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=gnd}
T {input DC block, 1 pF (-j2.6 ohm)} -40 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C1 model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=p5 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 0 -170 0 0 {name=p6 sig_type=std_logic lab=feed}
T {lattice arms, sqrt(50 x 39) = 44 ohm at 60.5 GHz} -40 -110 0 0 0.2 0.2 {}
C {ind_q13.sym} 0 0 0 0 {name=L1 l=116p spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=p7 sig_type=std_logic lab=feed}
C {lab_pin.sym} 0 30 0 0 {name=p8 sig_type=std_logic lab=out_p}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C2 model=cap_cmim w=6.25e-6 l=6.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=p9 sig_type=std_logic lab=feed}
C {lab_pin.sym} 120 30 0 0 {name=p10 sig_type=std_logic lab=out_n}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C3 model=cap_cmim w=6.25e-6 l=6.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=p11 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 240 30 0 0 {name=p12 sig_type=std_logic lab=gnd}
C {ind_q13.sym} 360 0 0 0 {name=L2 l=116p spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=p13 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 360 30 0 0 {name=p14 sig_type=std_logic lab=gnd}
