* Nominal code of state k, nearest a circle of radius 7
* Negative values are bracketed, since compose reads '0 -3' as a difference.
compose table_i values 7 6 5 3 0 (-3) (-5) (-6) (-7) (-6) (-5) (-3) 0 3 5 6
compose table_q values 0 3 5 6 7 6 5 3 0 (-3) (-5) (-6) (-7) (-6) (-5) (-3)
let code_i = table_i[k]
let code_q = table_q[k]
.include $ROOT/benches/code.ctl
