* Start state k's operating point from its own typical solution
set seed = "$&k"
alterparam seed_state = $seed
reset
