* Two-level deck for the HBT terminal reader
.subckt pair c1 c2 b e gnd
xq1 c1 b e gnd npn13G2 Nx=1
xq2 c2 b
+ e gnd npn13G2 Nx=2
rtail e gnd 100
.ends pair
.subckt stage out bias vcc gnd
xp out inner bias tail gnd pair
rload vcc out 100
xq3 vcc bias inner gnd npn13G2 Nx=1
.ends stage
vcc vcc 0 3.3
xdut out bias vcc 0 stage
.control
* instances in a control block are not circuit lines
xfake a b c d npn13G2
.endc
.end
