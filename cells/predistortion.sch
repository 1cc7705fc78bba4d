v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=pd_p}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=pd_n}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=gnd}
T {8 separate diode units a bank to average mismatch} 0 -120 0 0 0.2 0.2 {}
T {Each leg is rsil and rhigh in series, 527 ohm at 25 C (363 ohm rsil, 164 ohm rhigh), set by vga_law at all five corners with the bleed on} 0 260 0 0 0.2 0.2 {}
T {rsil (+3100 ppm/K) and rhigh (-2300 ppm/K) nearly cancel, as the quad's 12.5 ohm rsil and its ohmic re (falling with temperature) do} 0 280 0 0 0.2 0.2 {}
T {An all-rsil leg rose 38 % from -20 to 85 C against that flat quad resistance and bowed the law (0.47 LSB at slow_hot, 0.34 at slow_cold)} 0 300 0 0 0.2 0.2 {}
T {The bled quads run on less current at the low codes and need less correction, so the legs are 0.74 of the 711 ohm used without the bleed. Their rsil share is raised so that the leg rises 15 % from -20 to 85 C at wcs, which keeps slow_cold from bowing compressive and lifts the slow_hot mean gain} 0 320 0 0 0.2 0.2 {}
T {The mix spreads 1.4 times from bcs to wcs. rhigh is 9.1 um by 0.96 um, since its PCell takes no shorter body} 0 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QDP[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=dp[7:0]}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 20 90 0 0 {name=RLEGP[7:0] w=0.5u l=25.83u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 60 0 1 {name=l5 sig_type=std_logic lab=dp[7:0]}
C {lab_pin.sym} 20 120 0 1 {name=l6 sig_type=std_logic lab=mp[7:0]}
C {sg13g2_pr/rhigh.sym} 20 190 0 0 {name=RHIP[7:0] w=9.1u l=0.96u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 160 0 1 {name=l13 sig_type=std_logic lab=mp[7:0]}
C {lab_pin.sym} 20 220 0 1 {name=l14 sig_type=std_logic lab=pd_p}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QDN[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 320 30 0 1 {name=l9 sig_type=std_logic lab=dn[7:0]}
C {lab_pin.sym} 320 0 0 1 {name=l10 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 320 90 0 0 {name=RLEGN[7:0] w=0.5u l=25.83u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 60 0 1 {name=l11 sig_type=std_logic lab=dn[7:0]}
C {lab_pin.sym} 320 120 0 1 {name=l12 sig_type=std_logic lab=mn[7:0]}
C {sg13g2_pr/rhigh.sym} 320 190 0 0 {name=RHIN[7:0] w=9.1u l=0.96u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 160 0 1 {name=l15 sig_type=std_logic lab=mn[7:0]}
C {lab_pin.sym} 320 220 0 1 {name=l16 sig_type=std_logic lab=pd_n}
