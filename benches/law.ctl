* Set I code k - 7 and Q code 0, from the block's own typical solution of that code
let code_i = k - 7
let code_q = 0
set seed = "$&k"
alterparam seed_state = $seed
reset
.include $ROOT/benches/code.ctl
