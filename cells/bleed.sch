v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=mag2}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=mag1}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=mag0}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=vbp}
C {opin.sym} -400 -440 0 0 {name=p5 lab=bl_p}
C {opin.sym} -400 -400 0 0 {name=p6 lab=bl_n}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vcc}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=gnd}
T {The symbol passes only w, l, ng and m, so the kit's subcircuit derives as, ad, ps and pd from w and ng} -200 -700 0 0 0.2 0.2 {}
T {Each source feeds its node through a switch whose gate is the magnitude pin: a low pin turns its weight on, so the array gives 7 - m units} -200 -680 0 0 0.2 0.2 {}
T {The switch sits below its source, so an off source only pulls its drain up to vcc and no node floats in DC} -200 -660 0 0 0.2 0.2 {}
T {A unit is 1.5 um by 0.5 um at 50 uA (VSG 1.66 V at typical). Bits 0, 1 and 2 weigh 7, 17 and 25 units, 49 at code 0} -200 -640 0 0 0.2 0.2 {}
T {The vga_law bench at slow_cold moves up about 0.02 LSB for every unit that a code carries, so codes 4 and 5 get the least that the law allows and code 3 the rest} -200 -620 0 0 0.2 0.2 {}
T {Switches of 2 um a unit at the 0.4 um minimum length drop 0.25 V at slow_hot (code 0), which leaves every source 90 mV in saturation. At 1 um a unit they were in triode there} -200 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -500 0 0 {name=MSW2P l=0.4u w=50u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -470 0 0 {name=l1 sig_type=std_logic lab=bl_p}
C {lab_pin.sym} -220 -500 0 0 {name=l2 sig_type=std_logic lab=mag2}
C {lab_pin.sym} -180 -530 0 0 {name=l3 sig_type=std_logic lab=m2p}
C {lab_pin.sym} -180 -500 0 0 {name=l4 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -380 0 0 {name=MCS2P l=0.5u w=37.5u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -350 0 0 {name=l5 sig_type=std_logic lab=m2p}
C {lab_pin.sym} -220 -380 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -180 -410 0 0 {name=l7 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -180 -380 0 0 {name=l8 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 -500 0 0 {name=MSW1P l=0.4u w=34u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -470 0 0 {name=l9 sig_type=std_logic lab=bl_p}
C {lab_pin.sym} -60 -500 0 0 {name=l10 sig_type=std_logic lab=mag1}
C {lab_pin.sym} -20 -530 0 0 {name=l11 sig_type=std_logic lab=m1p}
C {lab_pin.sym} -20 -500 0 0 {name=l12 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 -380 0 0 {name=MCS1P l=0.5u w=25.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -350 0 0 {name=l13 sig_type=std_logic lab=m1p}
C {lab_pin.sym} -60 -380 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 -410 0 0 {name=l15 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 -380 0 0 {name=l16 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -500 0 0 {name=MSW0P l=0.4u w=14u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -470 0 0 {name=l17 sig_type=std_logic lab=bl_p}
C {lab_pin.sym} 100 -500 0 0 {name=l18 sig_type=std_logic lab=mag0}
C {lab_pin.sym} 140 -530 0 0 {name=l19 sig_type=std_logic lab=m0p}
C {lab_pin.sym} 140 -500 0 0 {name=l20 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -380 0 0 {name=MCS0P l=0.5u w=10.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -350 0 0 {name=l21 sig_type=std_logic lab=m0p}
C {lab_pin.sym} 100 -380 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 140 -410 0 0 {name=l23 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 140 -380 0 0 {name=l24 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -500 0 0 {name=MSW2N l=0.4u w=50u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -470 0 0 {name=l25 sig_type=std_logic lab=bl_n}
C {lab_pin.sym} 260 -500 0 0 {name=l26 sig_type=std_logic lab=mag2}
C {lab_pin.sym} 300 -530 0 0 {name=l27 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 300 -500 0 0 {name=l28 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -380 0 0 {name=MCS2N l=0.5u w=37.5u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -350 0 0 {name=l29 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 260 -380 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 -410 0 0 {name=l31 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 300 -380 0 0 {name=l32 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -500 0 0 {name=MSW1N l=0.4u w=34u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -470 0 0 {name=l33 sig_type=std_logic lab=bl_n}
C {lab_pin.sym} 420 -500 0 0 {name=l34 sig_type=std_logic lab=mag1}
C {lab_pin.sym} 460 -530 0 0 {name=l35 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 460 -500 0 0 {name=l36 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -380 0 0 {name=MCS1N l=0.5u w=25.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -350 0 0 {name=l37 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 420 -380 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 460 -410 0 0 {name=l39 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 460 -380 0 0 {name=l40 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -500 0 0 {name=MSW0N l=0.4u w=14u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -470 0 0 {name=l41 sig_type=std_logic lab=bl_n}
C {lab_pin.sym} 580 -500 0 0 {name=l42 sig_type=std_logic lab=mag0}
C {lab_pin.sym} 620 -530 0 0 {name=l43 sig_type=std_logic lab=m0n}
C {lab_pin.sym} 620 -500 0 0 {name=l44 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -380 0 0 {name=MCS0N l=0.5u w=10.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -350 0 0 {name=l45 sig_type=std_logic lab=m0n}
C {lab_pin.sym} 580 -380 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 -410 0 0 {name=l47 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 -380 0 0 {name=l48 sig_type=std_logic lab=vcc}
