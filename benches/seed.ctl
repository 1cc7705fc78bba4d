* Start state k's operating point from its own solution at this corner
.include $ROOT/build/benches/seed_corner.ctl
set seed = "$&k"
alterparam seed_state = $seed
reset
