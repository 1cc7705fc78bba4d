* Inductor with Q = 13 at 60 GHz

* The kit has no inductor model. The series loss is fixed at the Q of 13 that the
* drawn spirals reach at 60 GHz, so Q rises slowly with frequency across the band.
.subckt ind_q13 p m l=100p
L1 p mid {l}
R1 mid m {2*3.14159265*60e9*l/13}
.ends ind_q13
