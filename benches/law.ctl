* Set I code k - 7 and Q code 0, from the block's own solution of that code at this corner
let code_i = k - 7
let code_q = 0
.include $ROOT/build/benches/seed_corner.ctl
set seed = "$&k"
alterparam seed_state = $seed
reset
.include $ROOT/benches/code.ctl
