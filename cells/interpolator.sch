v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=i_p}
C {ipin.sym} -200 -370 0 0 {name=p2 lab=i_n}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=q_p}
C {ipin.sym} -200 -310 0 0 {name=p4 lab=q_n}
C {opin.sym} -200 -280 0 0 {name=p5 lab=out_p}
C {opin.sym} -200 -250 0 0 {name=p6 lab=out_n}
C {ipin.sym} -200 -220 0 0 {name=p7 lab=pd_ip}
C {ipin.sym} -200 -190 0 0 {name=p8 lab=pd_in}
C {ipin.sym} -200 -160 0 0 {name=p9 lab=pd_qp}
C {ipin.sym} -200 -130 0 0 {name=p10 lab=pd_qn}
C {ipin.sym} -200 -100 0 0 {name=p11 lab=tail_i}
C {ipin.sym} -200 -70 0 0 {name=p12 lab=tail_q}
C {ipin.sym} -320 -100 0 0 {name=p15 lab=tail_base_i}
C {ipin.sym} -320 -70 0 0 {name=p16 lab=tail_base_q}
C {ipin.sym} -200 -40 0 0 {name=p19 lab=bl_ip}
C {ipin.sym} -200 -10 0 0 {name=p20 lab=bl_in}
C {ipin.sym} -200 20 0 0 {name=p21 lab=bl_qp}
C {ipin.sym} -200 50 0 0 {name=p22 lab=bl_qn}
C {iopin.sym} -200 80 0 0 {name=p13 lab=vcc}
C {iopin.sym} -200 110 0 0 {name=p14 lab=gnd}
T {load, 100 ohm a side, narrow to keep the output capacitance low} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 40 -480 0 0 {name=RL1 w=2u l=27.4u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -510 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 40 -450 0 1 {name=l2 sig_type=std_logic lab=out_p}
C {sg13g2_pr/rsil.sym} 160 -480 0 0 {name=RL2 w=2u l=27.4u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -510 0 1 {name=l3 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 160 -450 0 1 {name=l4 sig_type=std_logic lab=out_n}
T {I quad, 4 separate units a transistor, each with its own 12.5 ohm emitter resistor. Kept small, since the quad emitter pole moves the insertion phase with code} 0 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -260 0 0 {name=QI1[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -290 0 1 {name=l5 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -20 -260 0 0 {name=l6 sig_type=std_logic lab=pd_ip}
C {lab_pin.sym} 20 -230 0 1 {name=l7 sig_type=std_logic lab=ei1[3:0]}
C {lab_pin.sym} 20 -260 0 1 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 20 -170 0 0 {name=RI1[3:0] w=1u l=0.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -200 0 1 {name=l9 sig_type=std_logic lab=ei1[3:0]}
C {lab_pin.sym} 20 -140 0 1 {name=l10 sig_type=std_logic lab=ci_p}
C {sg13g2_pr/npn13G2.sym} 300 -260 0 0 {name=QI2[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -290 0 1 {name=l11 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 280 -260 0 0 {name=l12 sig_type=std_logic lab=pd_in}
C {lab_pin.sym} 320 -230 0 1 {name=l13 sig_type=std_logic lab=ei2[3:0]}
C {lab_pin.sym} 320 -260 0 1 {name=l14 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 320 -170 0 0 {name=RI2[3:0] w=1u l=0.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -200 0 1 {name=l15 sig_type=std_logic lab=ei2[3:0]}
C {lab_pin.sym} 320 -140 0 1 {name=l16 sig_type=std_logic lab=ci_p}
C {sg13g2_pr/npn13G2.sym} 600 -260 0 0 {name=QI3[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -290 0 1 {name=l17 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 580 -260 0 0 {name=l18 sig_type=std_logic lab=pd_ip}
C {lab_pin.sym} 620 -230 0 1 {name=l19 sig_type=std_logic lab=ei3[3:0]}
C {lab_pin.sym} 620 -260 0 1 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 620 -170 0 0 {name=RI3[3:0] w=1u l=0.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -200 0 1 {name=l21 sig_type=std_logic lab=ei3[3:0]}
C {lab_pin.sym} 620 -140 0 1 {name=l22 sig_type=std_logic lab=ci_n}
C {sg13g2_pr/npn13G2.sym} 900 -260 0 0 {name=QI4[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -290 0 1 {name=l23 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 880 -260 0 0 {name=l24 sig_type=std_logic lab=pd_in}
C {lab_pin.sym} 920 -230 0 1 {name=l25 sig_type=std_logic lab=ei4[3:0]}
C {lab_pin.sym} 920 -260 0 1 {name=l26 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 920 -170 0 0 {name=RI4[3:0] w=1u l=0.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -200 0 1 {name=l27 sig_type=std_logic lab=ei4[3:0]}
C {lab_pin.sym} 920 -140 0 1 {name=l28 sig_type=std_logic lab=ci_n}
T {I input pair, 20 ohm degeneration a side, noise against gain. Eight Nx = 1 units a side at 375 uA, each with its own 160 ohm emitter resistor, because the kit draws every instance's area with its own 10 % spread} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 20 0 0 {name=QIIN1[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -10 0 1 {name=l29 sig_type=std_logic lab=ci_p}
C {lab_pin.sym} -20 20 0 0 {name=l30 sig_type=std_logic lab=i_p}
C {lab_pin.sym} 20 50 0 1 {name=l31 sig_type=std_logic lab=ei_p[7:0]}
C {lab_pin.sym} 20 20 0 1 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 20 110 0 0 {name=RIDEG1[7:0] w=1u l=21.8u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 80 0 1 {name=l33 sig_type=std_logic lab=ei_p[7:0]}
C {lab_pin.sym} 20 140 0 1 {name=l34 sig_type=std_logic lab=ti}
C {sg13g2_pr/npn13G2.sym} 300 20 0 0 {name=QIIN2[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -10 0 1 {name=l35 sig_type=std_logic lab=ci_n}
C {lab_pin.sym} 280 20 0 0 {name=l36 sig_type=std_logic lab=i_n}
C {lab_pin.sym} 320 50 0 1 {name=l37 sig_type=std_logic lab=ei_n[7:0]}
C {lab_pin.sym} 320 20 0 1 {name=l38 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 320 110 0 0 {name=RIDEG2[7:0] w=1u l=21.8u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 80 0 1 {name=l39 sig_type=std_logic lab=ei_n[7:0]}
C {lab_pin.sym} 320 140 0 1 {name=l40 sig_type=std_logic lab=ti}
T {I tail, 20 Nx = 1 units at 312 uA, each with its own 302 ohm emitter resistor, mirrored from the 150 uA reference on tail_i. Their bases are on tail_base_i, driven by a follower in the bias cell} 0 220 0 0 0.2 0.2 {}
T {At slow_cold the tail VCE is 0.36 V with 0.52 V forward on the base-collector junction. Its current there is 0.9 % below its value at 0.86 V, with the same output conductance down to 0.2 V} 0 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QITAIL[19:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 1 {name=l41 sig_type=std_logic lab=ti}
C {lab_pin.sym} -20 300 0 0 {name=l42 sig_type=std_logic lab=tail_base_i}
C {lab_pin.sym} 20 330 0 1 {name=l43 sig_type=std_logic lab=si[19:0]}
C {lab_pin.sym} 20 300 0 1 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 20 390 0 0 {name=RITAIL[19:0] w=0.5u l=20.7u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 360 0 1 {name=l45 sig_type=std_logic lab=si[19:0]}
C {lab_pin.sym} 20 420 0 1 {name=l46 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 300 0 0 {name=QIREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 270 0 1 {name=l47 sig_type=std_logic lab=tail_i}
C {lab_pin.sym} 280 300 0 0 {name=l48 sig_type=std_logic lab=tail_base_i}
C {lab_pin.sym} 320 330 0 1 {name=l49 sig_type=std_logic lab=ri}
C {lab_pin.sym} 320 300 0 1 {name=l50 sig_type=std_logic lab=gnd}
T {RIREF, 774 ohm, sets 312 uA a unit at typical from 150 uA} 280 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 320 390 0 0 {name=RIREF w=0.5u l=55.1u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 360 0 1 {name=l51 sig_type=std_logic lab=ri}
C {lab_pin.sym} 320 420 0 1 {name=l52 sig_type=std_logic lab=gnd}
T {quad base bypass, 486 fF} 900 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=CI1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 1 {name=l53 sig_type=std_logic lab=pd_ip}
C {lab_pin.sym} 900 330 0 1 {name=l54 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=CI2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l55 sig_type=std_logic lab=pd_in}
C {lab_pin.sym} 1000 330 0 1 {name=l56 sig_type=std_logic lab=gnd}
T {Q quad, 4 separate units a transistor, each with its own 12.5 ohm emitter resistor. Kept small, since the quad emitter pole moves the insertion phase with code} 1400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 -260 0 0 {name=QQ1[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -290 0 1 {name=l57 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1380 -260 0 0 {name=l58 sig_type=std_logic lab=pd_qp}
C {lab_pin.sym} 1420 -230 0 1 {name=l59 sig_type=std_logic lab=eq1[3:0]}
C {lab_pin.sym} 1420 -260 0 1 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 1420 -170 0 0 {name=RQ1[3:0] w=1u l=0.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 -200 0 1 {name=l61 sig_type=std_logic lab=eq1[3:0]}
C {lab_pin.sym} 1420 -140 0 1 {name=l62 sig_type=std_logic lab=cq_p}
C {sg13g2_pr/npn13G2.sym} 1700 -260 0 0 {name=QQ2[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 -290 0 1 {name=l63 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1680 -260 0 0 {name=l64 sig_type=std_logic lab=pd_qn}
C {lab_pin.sym} 1720 -230 0 1 {name=l65 sig_type=std_logic lab=eq2[3:0]}
C {lab_pin.sym} 1720 -260 0 1 {name=l66 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 1720 -170 0 0 {name=RQ2[3:0] w=1u l=0.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 -200 0 1 {name=l67 sig_type=std_logic lab=eq2[3:0]}
C {lab_pin.sym} 1720 -140 0 1 {name=l68 sig_type=std_logic lab=cq_p}
C {sg13g2_pr/npn13G2.sym} 2000 -260 0 0 {name=QQ3[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -290 0 1 {name=l69 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1980 -260 0 0 {name=l70 sig_type=std_logic lab=pd_qp}
C {lab_pin.sym} 2020 -230 0 1 {name=l71 sig_type=std_logic lab=eq3[3:0]}
C {lab_pin.sym} 2020 -260 0 1 {name=l72 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 2020 -170 0 0 {name=RQ3[3:0] w=1u l=0.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 -200 0 1 {name=l73 sig_type=std_logic lab=eq3[3:0]}
C {lab_pin.sym} 2020 -140 0 1 {name=l74 sig_type=std_logic lab=cq_n}
C {sg13g2_pr/npn13G2.sym} 2300 -260 0 0 {name=QQ4[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2320 -290 0 1 {name=l75 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2280 -260 0 0 {name=l76 sig_type=std_logic lab=pd_qn}
C {lab_pin.sym} 2320 -230 0 1 {name=l77 sig_type=std_logic lab=eq4[3:0]}
C {lab_pin.sym} 2320 -260 0 1 {name=l78 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 2320 -170 0 0 {name=RQ4[3:0] w=1u l=0.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2320 -200 0 1 {name=l79 sig_type=std_logic lab=eq4[3:0]}
C {lab_pin.sym} 2320 -140 0 1 {name=l80 sig_type=std_logic lab=cq_n}
T {Q input pair, 20 ohm degeneration a side, noise against gain. Eight Nx = 1 units a side at 375 uA, each with its own 160 ohm emitter resistor, because the kit draws every instance's area with its own 10 % spread} 1400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 20 0 0 {name=QQIN1[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -10 0 1 {name=l81 sig_type=std_logic lab=cq_p}
C {lab_pin.sym} 1380 20 0 0 {name=l82 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 1420 50 0 1 {name=l83 sig_type=std_logic lab=eq_p[7:0]}
C {lab_pin.sym} 1420 20 0 1 {name=l84 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 1420 110 0 0 {name=RQDEG1[7:0] w=1u l=21.8u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 80 0 1 {name=l85 sig_type=std_logic lab=eq_p[7:0]}
C {lab_pin.sym} 1420 140 0 1 {name=l86 sig_type=std_logic lab=tq}
C {sg13g2_pr/npn13G2.sym} 1700 20 0 0 {name=QQIN2[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 -10 0 1 {name=l87 sig_type=std_logic lab=cq_n}
C {lab_pin.sym} 1680 20 0 0 {name=l88 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1720 50 0 1 {name=l89 sig_type=std_logic lab=eq_n[7:0]}
C {lab_pin.sym} 1720 20 0 1 {name=l90 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 1720 110 0 0 {name=RQDEG2[7:0] w=1u l=21.8u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 80 0 1 {name=l91 sig_type=std_logic lab=eq_n[7:0]}
C {lab_pin.sym} 1720 140 0 1 {name=l92 sig_type=std_logic lab=tq}
T {Q tail, 20 Nx = 1 units at 312 uA, each with its own 302 ohm emitter resistor, mirrored from the 150 uA reference on tail_q. Their bases are on tail_base_q, driven by a follower in the bias cell} 1400 220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 300 0 0 {name=QQTAIL[19:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 270 0 1 {name=l93 sig_type=std_logic lab=tq}
C {lab_pin.sym} 1380 300 0 0 {name=l94 sig_type=std_logic lab=tail_base_q}
C {lab_pin.sym} 1420 330 0 1 {name=l95 sig_type=std_logic lab=sq[19:0]}
C {lab_pin.sym} 1420 300 0 1 {name=l96 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 1420 390 0 0 {name=RQTAIL[19:0] w=0.5u l=20.7u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 360 0 1 {name=l97 sig_type=std_logic lab=sq[19:0]}
C {lab_pin.sym} 1420 420 0 1 {name=l98 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1700 300 0 0 {name=QQREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 270 0 1 {name=l99 sig_type=std_logic lab=tail_q}
C {lab_pin.sym} 1680 300 0 0 {name=l100 sig_type=std_logic lab=tail_base_q}
C {lab_pin.sym} 1720 330 0 1 {name=l101 sig_type=std_logic lab=rq}
C {lab_pin.sym} 1720 300 0 1 {name=l102 sig_type=std_logic lab=gnd}
T {RQREF, 774 ohm, sets 312 uA a unit at typical from 150 uA} 1680 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1720 390 0 0 {name=RQREF w=0.5u l=55.1u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 360 0 1 {name=l103 sig_type=std_logic lab=rq}
C {lab_pin.sym} 1720 420 0 1 {name=l104 sig_type=std_logic lab=gnd}
T {quad base bypass, 486 fF} 2300 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 300 0 0 {name=CQ1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 270 0 1 {name=l105 sig_type=std_logic lab=pd_qp}
C {lab_pin.sym} 2300 330 0 1 {name=l106 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=CQ2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 1 {name=l107 sig_type=std_logic lab=pd_qn}
C {lab_pin.sym} 2400 330 0 1 {name=l108 sig_type=std_logic lab=gnd}
T {Bleed feeds, 150 ohm, which keep the bleed array's drain capacitance off the common-emitter nodes at 60 GHz} 0 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 -720 0 0 {name=RBIP w=1u l=20.4u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -750 0 1 {name=l400 sig_type=std_logic lab=bl_ip}
C {lab_pin.sym} 0 -690 0 1 {name=l401 sig_type=std_logic lab=ci_p}
C {sg13g2_pr/rsil.sym} 200 -720 0 0 {name=RBIN w=1u l=20.4u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -750 0 1 {name=l402 sig_type=std_logic lab=bl_in}
C {lab_pin.sym} 200 -690 0 1 {name=l403 sig_type=std_logic lab=ci_n}
C {sg13g2_pr/rsil.sym} 400 -720 0 0 {name=RBQP w=1u l=20.4u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -750 0 1 {name=l404 sig_type=std_logic lab=bl_qp}
C {lab_pin.sym} 400 -690 0 1 {name=l405 sig_type=std_logic lab=cq_p}
C {sg13g2_pr/rsil.sym} 600 -720 0 0 {name=RBQN w=1u l=20.4u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -750 0 1 {name=l406 sig_type=std_logic lab=bl_qn}
C {lab_pin.sym} 600 -690 0 1 {name=l407 sig_type=std_logic lab=cq_n}
