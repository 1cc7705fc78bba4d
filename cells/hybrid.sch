v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=in_p}
C {ipin.sym} -200 -260 0 0 {name=p2 lab=in_n}
C {opin.sym} -200 -220 0 0 {name=p3 lab=i_p}
C {opin.sym} -200 -180 0 0 {name=p4 lab=i_n}
C {opin.sym} -200 -140 0 0 {name=p5 lab=q_p}
C {opin.sym} -200 -100 0 0 {name=p6 lab=q_n}
C {ipin.sym} -200 -60 0 0 {name=p7 lab=vbias}
C {iopin.sym} -200 -20 0 0 {name=p8 lab=gnd}
T {branch-line hybrids, 19.5 ohm ports near the 20 ohm matched VGA input. The arms send about 1 dB more to the through ports (Q). With the shorter match that leaves Q about 0.4 to 0.7 dB stronger at the output} -40 -420 0 0 0.2 0.2 {}
T {through ports feed Q, coupled ports feed I} -40 -400 0 0 0.2 0.2 {}
C {ind_q13.sym} 0 -300 0 0 {name=L1 l=39.0p spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=p9 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 0 -270 0 0 {name=p10 sig_type=std_logic lab=through_p}
C {ind_q13.sym} 120 -300 0 0 {name=L2 l=39.0p spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=p11 sig_type=std_logic lab=isolated_p}
C {lab_pin.sym} 120 -270 0 0 {name=p12 sig_type=std_logic lab=coupled_p}
C {ind_q13.sym} 240 -300 0 0 {name=L3 l=56.5p spiceprefix=X}
C {lab_pin.sym} 240 -330 0 0 {name=p13 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 240 -270 0 0 {name=p14 sig_type=std_logic lab=isolated_p}
C {ind_q13.sym} 360 -300 0 0 {name=L4 l=56.5p spiceprefix=X}
C {lab_pin.sym} 360 -330 0 0 {name=p15 sig_type=std_logic lab=through_p}
C {lab_pin.sym} 360 -270 0 0 {name=p16 sig_type=std_logic lab=coupled_p}
C {sg13g2_pr/cap_cmim.sym} 480 -300 0 0 {name=C1 model=cap_cmim w=13.9e-6 l=13.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -330 0 0 {name=p17 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 480 -270 0 0 {name=p18 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=C2 model=cap_cmim w=14.25e-6 l=14.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=p19 sig_type=std_logic lab=isolated_p}
C {lab_pin.sym} 600 -270 0 0 {name=p20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 720 -300 0 0 {name=C3 model=cap_cmim w=14.55e-6 l=14.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=p21 sig_type=std_logic lab=through_p}
C {lab_pin.sym} 720 -270 0 0 {name=p22 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 840 -300 0 0 {name=C4 model=cap_cmim w=14.55e-6 l=14.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -330 0 0 {name=p23 sig_type=std_logic lab=coupled_p}
C {lab_pin.sym} 840 -270 0 0 {name=p24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 960 -300 0 0 {name=R1 w=20e-6 l=1.577e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -330 0 0 {name=p25 sig_type=std_logic lab=isolated_p}
C {lab_pin.sym} 960 -270 0 0 {name=p26 sig_type=std_logic lab=gnd}
C {ind_q13.sym} 0 -100 0 0 {name=L5 l=39.0p spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=p27 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 0 -70 0 0 {name=p28 sig_type=std_logic lab=through_n}
C {ind_q13.sym} 120 -100 0 0 {name=L6 l=39.0p spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=p29 sig_type=std_logic lab=isolated_n}
C {lab_pin.sym} 120 -70 0 0 {name=p30 sig_type=std_logic lab=coupled_n}
C {ind_q13.sym} 240 -100 0 0 {name=L7 l=56.5p spiceprefix=X}
C {lab_pin.sym} 240 -130 0 0 {name=p31 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 240 -70 0 0 {name=p32 sig_type=std_logic lab=isolated_n}
C {ind_q13.sym} 360 -100 0 0 {name=L8 l=56.5p spiceprefix=X}
C {lab_pin.sym} 360 -130 0 0 {name=p33 sig_type=std_logic lab=through_n}
C {lab_pin.sym} 360 -70 0 0 {name=p34 sig_type=std_logic lab=coupled_n}
C {sg13g2_pr/cap_cmim.sym} 480 -100 0 0 {name=C5 model=cap_cmim w=13.9e-6 l=13.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -130 0 0 {name=p35 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 480 -70 0 0 {name=p36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=C6 model=cap_cmim w=14.25e-6 l=14.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=p37 sig_type=std_logic lab=isolated_n}
C {lab_pin.sym} 600 -70 0 0 {name=p38 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 720 -100 0 0 {name=C7 model=cap_cmim w=14.55e-6 l=14.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=p39 sig_type=std_logic lab=through_n}
C {lab_pin.sym} 720 -70 0 0 {name=p40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 840 -100 0 0 {name=C8 model=cap_cmim w=14.55e-6 l=14.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -130 0 0 {name=p41 sig_type=std_logic lab=coupled_n}
C {lab_pin.sym} 840 -70 0 0 {name=p42 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 960 -100 0 0 {name=R2 w=20e-6 l=1.577e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -130 0 0 {name=p43 sig_type=std_logic lab=isolated_n}
C {lab_pin.sym} 960 -70 0 0 {name=p44 sig_type=std_logic lab=gnd}
T {node shunts, output ones carry 24 fF of the match. Input, isolated and shunt-arm values are set for the least quadrature error over the five corners} 440 -420 0 0 0.2 0.2 {}
T {isolated-port loads, 24 ohm in rppd. The quadrature follows this load at about 1 deg an ohm, but above 24 ohm it bows over the band, and rsil would move it by -26 % at fast_cold and +35 % at slow_hot} 920 -420 0 0 0.2 0.2 {}
T {AC coupling, 1 pF} -40 20 0 0 0.2 0.2 {}
T {series match into the VGA input with its drawn wiring, 145 pH for I and 146 pH for Q. The extracted core puts about 15 fF on each base net, which lowers the input resistance, so the match is shorter than the first 249 pH. Any difference between them moves the quadrature about 6 deg per 10 pH} -40 180 0 0 0.2 0.2 {}
T {Shortening both from 183 and 172 pH raised the slow_hot mean gain by about 0.6 dB for about 0.3 deg more phase error at typical. The I side lost 11 pH more, which cut the Q excess by 0.3 dB, and the isolated-port loads took back the quadrature} -40 200 0 0 0.2 0.2 {}
T {base bias feed, 2.5 kohm. With the 1 pF coupling capacitor it sets the time constant, 3 ns, in which the input-pair bases come up at power-on.} 480 -20 0 0 0.2 0.2 {}
T {The tails follow the bases' level through their VCE and heating, and come within 1 % of their current by 9 ns at every corner (12 to 16 ns with 5 kohm)} 480 0 0 0 0.2 0.2 {}
T {The lower value costs 0.06 dB of gain and 0.05 dB of noise figure at slow_hot} 480 20 0 0 0.2 0.2 {}
T {Fed ahead of the match inductor, where the port is near 20 ohm, so the} 480 40 0 0 0.2 0.2 {}
T {feed resistors take under 0.1 dB of the signal.} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 120 0 0 {name=C9 model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 90 0 0 {name=p45 sig_type=std_logic lab=through_p}
C {lab_pin.sym} 0 150 0 0 {name=p46 sig_type=std_logic lab=feed_q_p}
C {ind_q13.sym} 0 280 0 0 {name=L9 l=146p spiceprefix=X}
C {lab_pin.sym} 0 250 0 0 {name=p47 sig_type=std_logic lab=feed_q_p}
C {lab_pin.sym} 0 310 0 0 {name=p48 sig_type=std_logic lab=q_p}
C {sg13g2_pr/rppd.sym} 480 120 0 0 {name=R3 w=0.5e-6 l=4.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 90 0 0 {name=p49 sig_type=std_logic lab=feed_q_p}
C {lab_pin.sym} 480 150 0 0 {name=p50 sig_type=std_logic lab=vbias}
C {sg13g2_pr/cap_cmim.sym} 120 120 0 0 {name=C10 model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 90 0 0 {name=p51 sig_type=std_logic lab=coupled_p}
C {lab_pin.sym} 120 150 0 0 {name=p52 sig_type=std_logic lab=feed_i_p}
C {ind_q13.sym} 120 280 0 0 {name=L10 l=145p spiceprefix=X}
C {lab_pin.sym} 120 250 0 0 {name=p53 sig_type=std_logic lab=feed_i_p}
C {lab_pin.sym} 120 310 0 0 {name=p54 sig_type=std_logic lab=i_p}
C {sg13g2_pr/rppd.sym} 600 120 0 0 {name=R4 w=0.5e-6 l=4.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 90 0 0 {name=p55 sig_type=std_logic lab=feed_i_p}
C {lab_pin.sym} 600 150 0 0 {name=p56 sig_type=std_logic lab=vbias}
C {sg13g2_pr/cap_cmim.sym} 240 120 0 0 {name=C11 model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 90 0 0 {name=p57 sig_type=std_logic lab=through_n}
C {lab_pin.sym} 240 150 0 0 {name=p58 sig_type=std_logic lab=feed_q_n}
C {ind_q13.sym} 240 280 0 0 {name=L11 l=146p spiceprefix=X}
C {lab_pin.sym} 240 250 0 0 {name=p59 sig_type=std_logic lab=feed_q_n}
C {lab_pin.sym} 240 310 0 0 {name=p60 sig_type=std_logic lab=q_n}
C {sg13g2_pr/rppd.sym} 720 120 0 0 {name=R5 w=0.5e-6 l=4.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 90 0 0 {name=p61 sig_type=std_logic lab=feed_q_n}
C {lab_pin.sym} 720 150 0 0 {name=p62 sig_type=std_logic lab=vbias}
C {sg13g2_pr/cap_cmim.sym} 360 120 0 0 {name=C12 model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 90 0 0 {name=p63 sig_type=std_logic lab=coupled_n}
C {lab_pin.sym} 360 150 0 0 {name=p64 sig_type=std_logic lab=feed_i_n}
C {ind_q13.sym} 360 280 0 0 {name=L12 l=145p spiceprefix=X}
C {lab_pin.sym} 360 250 0 0 {name=p65 sig_type=std_logic lab=feed_i_n}
C {lab_pin.sym} 360 310 0 0 {name=p66 sig_type=std_logic lab=i_n}
C {sg13g2_pr/rppd.sym} 840 120 0 0 {name=R6 w=0.5e-6 l=4.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 90 0 0 {name=p67 sig_type=std_logic lab=feed_i_n}
C {lab_pin.sym} 840 150 0 0 {name=p68 sig_type=std_logic lab=vbias}
