v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=sign}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=mag2}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=mag1}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=mag0}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=out_p}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=out_n}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=vbn}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=vref_sign}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=vref_mag}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=gnd}
T {Half-unit sinks, 50 uA, one instance each so every unit draws its own mismatch} -200 -640 0 0 0.2 0.2 {}
T {The symbol passes only w, l, ng and m, so the kit's subcircuit derives as, ad, ps and pd from w and ng} -200 -620 0 0 0.2 0.2 {}
T {4 um by 1 um, a small vbn gate load for power-on settling with the lowest drain-voltage ratio error} -200 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -400 0 0 {name=MU2A[3:0] l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -430 0 0 {name=l1 sig_type=std_logic lab=n2a}
C {lab_pin.sym} -120 -400 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -80 -370 0 0 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -80 -400 0 0 {name=l4 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -400 0 0 {name=MU2B[3:0] l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -430 0 0 {name=l5 sig_type=std_logic lab=n2b}
C {lab_pin.sym} 40 -400 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 80 -370 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 80 -400 0 0 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -400 0 0 {name=MU1A[1:0] l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -430 0 0 {name=l9 sig_type=std_logic lab=n1a}
C {lab_pin.sym} 200 -400 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 240 -370 0 0 {name=l11 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 240 -400 0 0 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -400 0 0 {name=MU1B[1:0] l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -430 0 0 {name=l13 sig_type=std_logic lab=n1b}
C {lab_pin.sym} 360 -400 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 400 -370 0 0 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 400 -400 0 0 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -400 0 0 {name=MU0A l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -430 0 0 {name=l17 sig_type=std_logic lab=n0a}
C {lab_pin.sym} 520 -400 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 560 -370 0 0 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 560 -400 0 0 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -400 0 0 {name=MU0B l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l21 sig_type=std_logic lab=n0b}
C {lab_pin.sym} 680 -400 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 -370 0 0 {name=l23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 720 -400 0 0 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -400 0 0 {name=MUFP l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -430 0 0 {name=l25 sig_type=std_logic lab=signed}
C {lab_pin.sym} 840 -400 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 880 -370 0 0 {name=l27 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 880 -400 0 0 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -400 0 0 {name=MUFN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -430 0 0 {name=l29 sig_type=std_logic lab=nfn}
C {lab_pin.sym} 1000 -400 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1040 -370 0 0 {name=l31 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1040 -400 0 0 {name=l32 sig_type=std_logic lab=gnd}
T {Magnitude pairs. The reference side has 4 um per 50 uA, the density of the vref_mag replica. The pin side works in triode at 2 um per 50 uA, which halves the gate charge it pushes into the signed node on a rising edge} -200 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -200 0 0 {name=MS2A l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=l33 sig_type=std_logic lab=signed}
C {lab_pin.sym} -120 -200 0 0 {name=l34 sig_type=std_logic lab=mag2}
C {lab_pin.sym} -80 -170 0 0 {name=l35 sig_type=std_logic lab=n2a}
C {lab_pin.sym} -80 -200 0 0 {name=l36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -200 0 0 {name=MR2A l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l37 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -40 -200 0 0 {name=l38 sig_type=std_logic lab=vref_mag}
C {lab_pin.sym} 0 -170 0 0 {name=l39 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 0 -200 0 0 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -200 0 0 {name=MS2B l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l41 sig_type=std_logic lab=signed}
C {lab_pin.sym} 80 -200 0 0 {name=l42 sig_type=std_logic lab=mag2}
C {lab_pin.sym} 120 -170 0 0 {name=l43 sig_type=std_logic lab=n2b}
C {lab_pin.sym} 120 -200 0 0 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -200 0 0 {name=MR2B l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l45 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 160 -200 0 0 {name=l46 sig_type=std_logic lab=vref_mag}
C {lab_pin.sym} 200 -170 0 0 {name=l47 sig_type=std_logic lab=n2b}
C {lab_pin.sym} 200 -200 0 0 {name=l48 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=MS1A l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l49 sig_type=std_logic lab=signed}
C {lab_pin.sym} 280 -200 0 0 {name=l50 sig_type=std_logic lab=mag1}
C {lab_pin.sym} 320 -170 0 0 {name=l51 sig_type=std_logic lab=n1a}
C {lab_pin.sym} 320 -200 0 0 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -200 0 0 {name=MR1A l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l53 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 360 -200 0 0 {name=l54 sig_type=std_logic lab=vref_mag}
C {lab_pin.sym} 400 -170 0 0 {name=l55 sig_type=std_logic lab=n1a}
C {lab_pin.sym} 400 -200 0 0 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=MS1B l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l57 sig_type=std_logic lab=signed}
C {lab_pin.sym} 480 -200 0 0 {name=l58 sig_type=std_logic lab=mag1}
C {lab_pin.sym} 520 -170 0 0 {name=l59 sig_type=std_logic lab=n1b}
C {lab_pin.sym} 520 -200 0 0 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -200 0 0 {name=MR1B l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l61 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 560 -200 0 0 {name=l62 sig_type=std_logic lab=vref_mag}
C {lab_pin.sym} 600 -170 0 0 {name=l63 sig_type=std_logic lab=n1b}
C {lab_pin.sym} 600 -200 0 0 {name=l64 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -200 0 0 {name=MS0A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l65 sig_type=std_logic lab=signed}
C {lab_pin.sym} 680 -200 0 0 {name=l66 sig_type=std_logic lab=mag0}
C {lab_pin.sym} 720 -170 0 0 {name=l67 sig_type=std_logic lab=n0a}
C {lab_pin.sym} 720 -200 0 0 {name=l68 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -200 0 0 {name=MR0A l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -230 0 0 {name=l69 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 760 -200 0 0 {name=l70 sig_type=std_logic lab=vref_mag}
C {lab_pin.sym} 800 -170 0 0 {name=l71 sig_type=std_logic lab=n0a}
C {lab_pin.sym} 800 -200 0 0 {name=l72 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -200 0 0 {name=MS0B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l73 sig_type=std_logic lab=signed}
C {lab_pin.sym} 880 -200 0 0 {name=l74 sig_type=std_logic lab=mag0}
C {lab_pin.sym} 920 -170 0 0 {name=l75 sig_type=std_logic lab=n0b}
C {lab_pin.sym} 920 -200 0 0 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -200 0 0 {name=MR0B l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l77 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 960 -200 0 0 {name=l78 sig_type=std_logic lab=vref_mag}
C {lab_pin.sym} 1000 -170 0 0 {name=l79 sig_type=std_logic lab=n0b}
C {lab_pin.sym} 1000 -200 0 0 {name=l80 sig_type=std_logic lab=gnd}
T {Fixed unit. MUFP runs through the sign pair and MUFN through its complement, so each output still gets one half} -200 -40 0 0 0.2 0.2 {}
T {and the sign path never starves at code 0, which would leave its nodes to recharge for 0.4 ns on the next code} -200 -20 0 0 0.2 0.2 {}
T {The fixed units are 1 um by 1 um, about 12.5 uA, so full scale is 28/29 and not 7/8. That is worth 0.2 dB of mean gain at slow_hot, which the bleed's array capacitance takes back} -200 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 60 0 0 {name=MXC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 30 0 0 {name=l81 sig_type=std_logic lab=busx}
C {lab_pin.sym} -120 60 0 0 {name=l82 sig_type=std_logic lab=vref_sign}
C {lab_pin.sym} -80 90 0 0 {name=l83 sig_type=std_logic lab=nfn}
C {lab_pin.sym} -80 60 0 0 {name=l84 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 0 0 0 {name=MXN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -30 0 0 {name=l85 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 0 0 0 0 {name=l86 sig_type=std_logic lab=sign}
C {lab_pin.sym} 40 30 0 0 {name=l87 sig_type=std_logic lab=busx}
C {lab_pin.sym} 40 0 0 0 {name=l88 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 0 0 0 {name=MXP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l101 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 120 0 0 0 {name=l102 sig_type=std_logic lab=vref_sign}
C {lab_pin.sym} 160 30 0 0 {name=l103 sig_type=std_logic lab=busx}
C {lab_pin.sym} 160 0 0 0 {name=l104 sig_type=std_logic lab=gnd}
T {Sign pair and clamp, 750 uA at the magnitude density} 300 -40 0 0 0.2 0.2 {}
T {Clamp at vref_sign holds the signed node for either sign, so the on units see one drain voltage} 300 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MSC l=0.45u w=56u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l89 sig_type=std_logic lab=bus}
C {lab_pin.sym} 780 0 0 0 {name=l90 sig_type=std_logic lab=vref_sign}
C {lab_pin.sym} 820 30 0 0 {name=l91 sig_type=std_logic lab=signed}
C {lab_pin.sym} 820 0 0 0 {name=l92 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MSN l=0.45u w=56u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l93 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 380 0 0 0 {name=l94 sig_type=std_logic lab=sign}
C {lab_pin.sym} 420 30 0 0 {name=l95 sig_type=std_logic lab=bus}
C {lab_pin.sym} 420 0 0 0 {name=l96 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MSP l=0.45u w=56u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l97 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 580 0 0 0 {name=l98 sig_type=std_logic lab=vref_sign}
C {lab_pin.sym} 620 30 0 0 {name=l99 sig_type=std_logic lab=bus}
C {lab_pin.sym} 620 0 0 0 {name=l100 sig_type=std_logic lab=gnd}
