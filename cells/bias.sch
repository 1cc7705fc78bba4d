v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=iref}
C {opin.sym} -400 -560 0 0 {name=p2 lab=vbn}
C {opin.sym} -400 -520 0 0 {name=p3 lab=tail_i}
C {opin.sym} -400 -480 0 0 {name=p4 lab=tail_q}
C {opin.sym} -520 -520 0 0 {name=p10 lab=tail_base_i}
C {opin.sym} -520 -480 0 0 {name=p11 lab=tail_base_q}
C {opin.sym} -400 -440 0 0 {name=p5 lab=vbin}
C {opin.sym} -400 -400 0 0 {name=p6 lab=vref_sign}
C {opin.sym} -400 -360 0 0 {name=p7 lab=vref_mag}
C {opin.sym} -400 -320 0 0 {name=p12 lab=vbp}
C {iopin.sym} -400 -280 0 0 {name=p8 lab=vcc}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=gnd}
T {The symbol passes only w, l, ng and m, so the kit's subcircuit derives as, ad, ps and pd from w and ng} -200 -660 0 0 0.2 0.2 {}
T {iref diode, short units for a light pin load. MREFC sets their drain equal to the MSP drains} -200 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 -560 0 0 {name=MREFC l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -240 -590 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -280 -560 0 0 {name=l2 sig_type=std_logic lab=ncas}
C {lab_pin.sym} -240 -530 0 0 {name=l3 sig_type=std_logic lab=rdrain}
C {lab_pin.sym} -240 -560 0 0 {name=l4 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -560 0 0 {name=MREF[1:0] l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -590 0 0 {name=l5 sig_type=std_logic lab=rdrain}
C {lab_pin.sym} -120 -560 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} -80 -530 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -80 -560 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {200 uA sink into the PMOS diode, so its gate settles fast} -200 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -560 0 0 {name=MSP[3:0] l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -590 0 0 {name=l9 sig_type=std_logic lab=psink}
C {lab_pin.sym} 40 -560 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 80 -530 0 0 {name=l11 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 80 -560 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {MSPC holds the MSP drains near 0.5 V over supply and corner. RNT feeds its gate stack from vcc, not from the mirror, to avoid a self-biased loop} 220 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -560 0 0 {name=MSPC l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -590 0 0 {name=l13 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 200 -560 0 0 {name=l14 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 240 -530 0 0 {name=l15 sig_type=std_logic lab=psink}
C {lab_pin.sym} 240 -560 0 0 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 380 -640 0 0 {name=RNT w=1u l=131u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 -670 0 0 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 380 -610 0 0 {name=l18 sig_type=std_logic lab=ncas}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -560 0 0 {name=MNC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -590 0 0 {name=l19 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 360 -560 0 0 {name=l20 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 400 -530 0 0 {name=l21 sig_type=std_logic lab=nbot}
C {lab_pin.sym} 400 -560 0 0 {name=l22 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 380 -480 0 0 {name=RNL w=1u l=38.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 -510 0 0 {name=l23 sig_type=std_logic lab=nbot}
C {lab_pin.sym} 380 -450 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {PMOS mirror, 50 uA units, short and wide for headroom under mbase at slow_cold} -200 -320 0 0 0.2 0.2 {}
T {MPI and MPQ give each tail reference 150 uA. At 100 uA its VT ln 3 offset against the emitter drops moved the mirror ratio 4 % with the rsil corner} -200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -260 0 0 {name=MPD[3:0] l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=l25 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -120 -260 0 0 {name=l26 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -80 -290 0 0 {name=l27 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -80 -260 0 0 {name=l28 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -260 0 0 {name=MPI[2:0] l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -230 0 0 {name=l29 sig_type=std_logic lab=helper_i}
C {lab_pin.sym} 40 -260 0 0 {name=l30 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 80 -290 0 0 {name=l31 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 80 -260 0 0 {name=l32 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -260 0 0 {name=MPQ[2:0] l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -230 0 0 {name=l33 sig_type=std_logic lab=helper_q}
C {lab_pin.sym} 200 -260 0 0 {name=l34 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 240 -290 0 0 {name=l35 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 240 -260 0 0 {name=l36 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -260 0 0 {name=MPN[7:0] l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l37 sig_type=std_logic lab=nfeed}
C {lab_pin.sym} 360 -260 0 0 {name=l38 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 400 -290 0 0 {name=l39 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 400 -260 0 0 {name=l40 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -260 0 0 {name=MPV[3:0] l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -230 0 0 {name=l41 sig_type=std_logic lab=mbase}
C {lab_pin.sym} 520 -260 0 0 {name=l42 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 560 -290 0 0 {name=l43 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 560 -260 0 0 {name=l44 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -260 0 0 {name=MPS[11:0] l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l45 sig_type=std_logic lab=vref_sign}
C {lab_pin.sym} 680 -260 0 0 {name=l46 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 720 -290 0 0 {name=l47 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 720 -260 0 0 {name=l48 sig_type=std_logic lab=vcc}
T {vbn reference, 8 copies of the DAC half-unit at 50 uA, fed hard so vbn settles in a few ns} 300 -420 0 0 0.2 0.2 {}
T {MPNC holds the MPN drains at the diode voltage, biased by the MPB1 and MPB2 stack at the same densities} 300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -440 0 0 {name=MPNC l=0.5u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -410 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 680 -440 0 0 {name=l50 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 720 -470 0 0 {name=l51 sig_type=std_logic lab=nfeed}
C {lab_pin.sym} 720 -440 0 0 {name=l52 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -260 0 0 {name=MPB1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -230 0 0 {name=l53 sig_type=std_logic lab=pstack}
C {lab_pin.sym} 840 -260 0 0 {name=l54 sig_type=std_logic lab=pstack}
C {lab_pin.sym} 880 -290 0 0 {name=l55 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 880 -260 0 0 {name=l56 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -160 0 0 {name=MPB2 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -130 0 0 {name=l57 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 840 -160 0 0 {name=l58 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 880 -190 0 0 {name=l59 sig_type=std_logic lab=pstack}
C {lab_pin.sym} 880 -160 0 0 {name=l60 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -160 0 0 {name=MSX l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 0 {name=l61 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 980 -160 0 0 {name=l62 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1020 -130 0 0 {name=l63 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 -160 0 0 {name=l64 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -440 0 0 {name=MBN[7:0] l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -470 0 0 {name=l65 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 -440 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 560 -410 0 0 {name=l67 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 560 -440 0 0 {name=l68 sig_type=std_logic lab=gnd}
T {Magnitude reference stack, 200 uA. MVM is a magnitude switch at its own density over the 0.6 V idle node} -200 -140 0 0 0.2 0.2 {}
T {QDM cancels the follower's VBE} -200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -100 -60 0 0 {name=QDM model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 -90 0 0 {name=l69 sig_type=std_logic lab=mbase}
C {lab_pin.sym} -120 -60 0 0 {name=l70 sig_type=std_logic lab=mbase}
C {lab_pin.sym} -80 -30 0 0 {name=l71 sig_type=std_logic lab=mstack}
C {lab_pin.sym} -80 -60 0 0 {name=l72 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -60 0 0 {name=MVM l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -90 0 0 {name=l73 sig_type=std_logic lab=mstack}
C {lab_pin.sym} 40 -60 0 0 {name=l74 sig_type=std_logic lab=mstack}
C {lab_pin.sym} 80 -30 0 0 {name=l75 sig_type=std_logic lab=vnrep}
C {lab_pin.sym} 80 -60 0 0 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 220 -60 0 0 {name=RNB w=2u l=22.9u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -90 0 0 {name=l77 sig_type=std_logic lab=vnrep}
C {lab_pin.sym} 220 -30 0 0 {name=l78 sig_type=std_logic lab=gnd}
T {Follower drives vref_mag at the density of QDM, 200 uA. RPD also returns the vref_sign current} 300 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -60 0 0 {name=QFM model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -90 0 0 {name=l79 sig_type=std_logic lab=fmcol}
C {lab_pin.sym} 380 -60 0 0 {name=l80 sig_type=std_logic lab=mbase}
C {lab_pin.sym} 420 -30 0 0 {name=l81 sig_type=std_logic lab=vref_mag}
C {lab_pin.sym} 420 -60 0 0 {name=l82 sig_type=std_logic lab=gnd}
T {Collector diode holds the follower's VCE to 0.54 to 1.21 V over the corners instead of vcc - vref_mag} 400 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -180 0 0 {name=QFMC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -210 0 0 {name=l200 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 380 -180 0 0 {name=l201 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 420 -150 0 0 {name=l202 sig_type=std_logic lab=fmcol}
C {lab_pin.sym} 420 -180 0 0 {name=l203 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 540 -60 0 0 {name=RPD w=2u l=15.7u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 -90 0 0 {name=l83 sig_type=std_logic lab=vref_mag}
C {lab_pin.sym} 540 -30 0 0 {name=l84 sig_type=std_logic lab=gnd}
T {RSM with 600 uA sets vref_sign 0.7 V above vref_mag, which keeps the far side of every on pair off} 300 20 0 0 0.2 0.2 {}
T {and still lets a 3.135 V sign pin win with an output at 2.0 V} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=RSM w=2u l=9u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 0 {name=l85 sig_type=std_logic lab=vref_sign}
C {lab_pin.sym} 400 130 0 0 {name=l86 sig_type=std_logic lab=vref_mag}
T {Bypasses against code-edge kickback. CVS is small because RSM charges it, and a larger one holds vref_sign past 8 ns at power-on} 300 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 540 100 0 0 {name=CVS model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 540 70 0 0 {name=l87 sig_type=std_logic lab=vref_sign}
C {lab_pin.sym} 540 130 0 0 {name=l88 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 640 100 0 0 {name=CVM model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l89 sig_type=std_logic lab=vref_mag}
C {lab_pin.sym} 640 130 0 0 {name=l90 sig_type=std_logic lab=gnd}
T {Replica, one diode unit at 50 uA with the predistortion leg (rsil and rhigh) and the quad emitter drop (12.5 ohm at 375 uA) scaled to 50 uA} -200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -100 300 0 0 {name=QPD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 270 0 0 {name=l91 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -120 300 0 0 {name=l92 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -80 330 0 0 {name=l93 sig_type=std_logic lab=leg}
C {lab_pin.sym} -80 300 0 0 {name=l94 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} -100 400 0 0 {name=RLEG w=0.5u l=24.6u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 370 0 0 {name=l95 sig_type=std_logic lab=leg}
C {lab_pin.sym} -100 430 0 0 {name=l96 sig_type=std_logic lab=legm}
C {sg13g2_pr/rhigh.sym} -220 500 0 0 {name=RLEGH w=4u l=0.93u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 470 0 0 {name=l204 sig_type=std_logic lab=legm}
C {lab_pin.sym} -220 530 0 0 {name=l205 sig_type=std_logic lab=quad}
C {sg13g2_pr/rsil.sym} -100 500 0 0 {name=RQE w=0.5u l=6.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 470 0 0 {name=l97 sig_type=std_logic lab=quad}
C {lab_pin.sym} -100 530 0 0 {name=l98 sig_type=std_logic lab=rep}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 500 0 0 {name=MSR l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 470 0 0 {name=l99 sig_type=std_logic lab=rep}
C {lab_pin.sym} 40 500 0 0 {name=l100 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 80 530 0 0 {name=l101 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 80 500 0 0 {name=l102 sig_type=std_logic lab=gnd}
T {Follower VBE sets the input-pair VCE, the collector diode holds its own VCE below 0.9 V} 200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 300 0 0 {name=QFC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 270 0 0 {name=l103 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 240 300 0 0 {name=l104 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 280 330 0 0 {name=l105 sig_type=std_logic lab=fcol}
C {lab_pin.sym} 280 300 0 0 {name=l106 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 260 400 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 370 0 0 {name=l107 sig_type=std_logic lab=fcol}
C {lab_pin.sym} 240 400 0 0 {name=l108 sig_type=std_logic lab=rep}
C {lab_pin.sym} 280 430 0 0 {name=l109 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 280 400 0 0 {name=l110 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 500 0 0 {name=MSF[1:0] l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 470 0 0 {name=l111 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 400 500 0 0 {name=l112 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 530 0 0 {name=l113 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 500 0 0 {name=l114 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 560 500 0 0 {name=CVB model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 560 470 0 0 {name=l115 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 560 530 0 0 {name=l116 sig_type=std_logic lab=gnd}
T {Bleed gate driver. MBD is 3 bleed units at 3 DAC half-units (150 uA), so vbp gives each bleed unit 50 uA. Its drain sits one VBE above vbp, near the bleed sources' drains} 1200 -800 0 0 0.2 0.2 {}
T {QBF pulls vbp up and MBP pulls it down, about 60 uA standing, so a code step's gate kick recovers in a few hundred ps instead of MBD's 2 ns} 1200 -780 0 0 0.2 0.2 {}
T {QBD and MBL, wide for a low VSG, shift bref down to MBP's gate. MBP at a third of MBL's width sets the standing current. QBC holds QBF's VCE near 1 V} 1200 -760 0 0 0.2 0.2 {}
T {RBF and CBF delay the reference by about 0.8 ns, so that vbp comes down after the tails at power-on} 1200 -740 0 0 0.2 0.2 {}
T {RBX and CBX compensate the loop at bref. CBY holds bref against the kick that MBD and QBF couple in. Both go to vcc, so bref starts at the supply and the bleed starts off} 1200 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -560 0 0 {name=MBD l=0.5u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -530 0 0 {name=l301 sig_type=std_logic lab=bref}
C {lab_pin.sym} 1280 -560 0 0 {name=l302 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1320 -590 0 0 {name=l303 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1320 -560 0 0 {name=l304 sig_type=std_logic lab=vcc}
C {sg13g2_pr/npn13G2.sym} 1460 -560 0 0 {name=QBD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1480 -590 0 0 {name=l305 sig_type=std_logic lab=bref}
C {lab_pin.sym} 1440 -560 0 0 {name=l306 sig_type=std_logic lab=bref}
C {lab_pin.sym} 1480 -530 0 0 {name=l307 sig_type=std_logic lab=bshift}
C {lab_pin.sym} 1480 -560 0 0 {name=l308 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -560 0 0 {name=MBL l=0.5u w=72u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -530 0 0 {name=l309 sig_type=std_logic lab=blow}
C {lab_pin.sym} 1600 -560 0 0 {name=l310 sig_type=std_logic lab=blow}
C {lab_pin.sym} 1640 -590 0 0 {name=l311 sig_type=std_logic lab=bshift}
C {lab_pin.sym} 1640 -560 0 0 {name=l312 sig_type=std_logic lab=bshift}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -560 0 0 {name=MBS[2:0] l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -590 0 0 {name=l313 sig_type=std_logic lab=blow}
C {lab_pin.sym} 1760 -560 0 0 {name=l314 sig_type=std_logic lab=bfilt}
C {lab_pin.sym} 1800 -530 0 0 {name=l315 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1800 -560 0 0 {name=l316 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1300 -400 0 0 {name=QBC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -430 0 0 {name=l317 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1280 -400 0 0 {name=l318 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1320 -370 0 0 {name=l319 sig_type=std_logic lab=bcol}
C {lab_pin.sym} 1320 -400 0 0 {name=l320 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1460 -400 0 0 {name=QBF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1480 -430 0 0 {name=l321 sig_type=std_logic lab=bcol}
C {lab_pin.sym} 1440 -400 0 0 {name=l322 sig_type=std_logic lab=bref}
C {lab_pin.sym} 1480 -370 0 0 {name=l323 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1480 -400 0 0 {name=l324 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -400 0 0 {name=MBP l=0.5u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -370 0 0 {name=l325 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1600 -400 0 0 {name=l326 sig_type=std_logic lab=blow}
C {lab_pin.sym} 1640 -430 0 0 {name=l327 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1640 -400 0 0 {name=l328 sig_type=std_logic lab=vbp}
C {sg13g2_pr/rppd.sym} 1300 -240 0 0 {name=RBF w=1u l=19u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -270 0 0 {name=l329 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 -210 0 0 {name=l330 sig_type=std_logic lab=bfilt}
C {sg13g2_pr/cap_cmim.sym} 1460 -240 0 0 {name=CBF model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 -270 0 0 {name=l331 sig_type=std_logic lab=bfilt}
C {lab_pin.sym} 1460 -210 0 0 {name=l332 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1620 -240 0 0 {name=RBX w=1u l=19u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 -270 0 0 {name=l333 sig_type=std_logic lab=bref}
C {lab_pin.sym} 1620 -210 0 0 {name=l334 sig_type=std_logic lab=bcomp}
C {sg13g2_pr/cap_cmim.sym} 1780 -240 0 0 {name=CBX model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1780 -270 0 0 {name=l335 sig_type=std_logic lab=bcomp}
C {lab_pin.sym} 1780 -210 0 0 {name=l336 sig_type=std_logic lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 1940 -240 0 0 {name=CBY model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1940 -270 0 0 {name=l337 sig_type=std_logic lab=bref}
C {lab_pin.sym} 1940 -210 0 0 {name=l338 sig_type=std_logic lab=vcc}
T {Tail base followers. QHI and QHQ feed the 21 bases of each tail mirror, so that the reference HBT gets all of the PMOS current but a follower's base current. The bases took 18 % of it at slow_hot} 1100 -380 0 0 0.2 0.2 {}
T {QCI and QCQ hold the reference collector at vbin less a VBE, as the input pairs hold the tail collectors, so the reference sees a tail unit's VCE over supply and temperature and heats with it} 1100 -360 0 0 0.2 0.2 {}
T {RHI and RHQ, 23 kohm, keep about 40 uA in each follower. CHI and CHQ, 0.2 pF, make the follower base the loop's dominant pole, with no peaking at any corner} 1100 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1060 -120 0 0 {name=QCI model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1040 -120 0 0 {name=l240 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 1080 -120 0 0 {name=l241 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1080 -150 0 0 {name=l219 sig_type=std_logic lab=helper_i}
C {lab_pin.sym} 1080 -90 0 0 {name=l220 sig_type=std_logic lab=tail_i}
C {sg13g2_pr/npn13G2.sym} 1160 -220 0 0 {name=QHI model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1180 -250 0 0 {name=l206 sig_type=std_logic lab=helper_c}
C {lab_pin.sym} 1140 -220 0 0 {name=l207 sig_type=std_logic lab=helper_i}
C {lab_pin.sym} 1180 -190 0 0 {name=l208 sig_type=std_logic lab=tail_base_i}
C {lab_pin.sym} 1180 -220 0 0 {name=l209 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1180 -120 0 0 {name=RHI w=1u l=88u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 -150 0 0 {name=l210 sig_type=std_logic lab=tail_base_i}
C {lab_pin.sym} 1180 -90 0 0 {name=l211 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1220 -120 0 0 {name=QCQ model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1200 -120 0 0 {name=l242 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 1240 -120 0 0 {name=l243 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1240 -150 0 0 {name=l222 sig_type=std_logic lab=helper_q}
C {lab_pin.sym} 1240 -90 0 0 {name=l223 sig_type=std_logic lab=tail_q}
C {sg13g2_pr/npn13G2.sym} 1320 -220 0 0 {name=QHQ model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 -250 0 0 {name=l212 sig_type=std_logic lab=helper_c}
C {lab_pin.sym} 1300 -220 0 0 {name=l213 sig_type=std_logic lab=helper_q}
C {lab_pin.sym} 1340 -190 0 0 {name=l214 sig_type=std_logic lab=tail_base_q}
C {lab_pin.sym} 1340 -220 0 0 {name=l215 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1340 -120 0 0 {name=RHQ w=1u l=88u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 -150 0 0 {name=l216 sig_type=std_logic lab=tail_base_q}
C {lab_pin.sym} 1340 -90 0 0 {name=l217 sig_type=std_logic lab=gnd}
T {Two collector diodes, shared by both followers, hold their VCE to about 0.4 to 1.2 V over the corners instead of vcc - tail_base} 1100 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 -420 0 0 {name=QHC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 -450 0 0 {name=l224 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1220 -420 0 0 {name=l225 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1260 -390 0 0 {name=l226 sig_type=std_logic lab=helper_d}
C {lab_pin.sym} 1260 -420 0 0 {name=l227 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 -420 0 0 {name=QHC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -450 0 0 {name=l228 sig_type=std_logic lab=helper_d}
C {lab_pin.sym} 1380 -420 0 0 {name=l229 sig_type=std_logic lab=helper_d}
C {lab_pin.sym} 1420 -390 0 0 {name=l230 sig_type=std_logic lab=helper_c}
C {lab_pin.sym} 1420 -420 0 0 {name=l231 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1080 -20 0 0 {name=CHI model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -50 0 0 {name=l236 sig_type=std_logic lab=helper_i}
C {lab_pin.sym} 1080 10 0 0 {name=l237 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1240 -20 0 0 {name=CHQ model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 -50 0 0 {name=l238 sig_type=std_logic lab=helper_q}
C {lab_pin.sym} 1240 10 0 0 {name=l239 sig_type=std_logic lab=gnd}
