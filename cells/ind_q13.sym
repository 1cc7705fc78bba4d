v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=inductor
format="@spiceprefix@name @pinlist ind_q13 l=@l"
template="name=L1
l=100p
spiceprefix=X"}
V {}
S {}
E {}
L 4 0 22.5 0 30 {}
L 4 0 -30 0 -22.5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout propag=1}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout propag=0}
A 4 0 15 7.5 90 180 {}
A 4 0 0 7.5 90 180 {}
A 4 0 -15 7.5 90 180 {}
T {@name} 15 -18.75 0 0 0.2 0.2 {}
T {l=@l} 15 -6.25 0 0 0.2 0.2 {}
T {Q=13} 15 6.25 0 0 0.2 0.2 {}
