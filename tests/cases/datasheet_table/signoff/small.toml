include = "signoff/small.limits.toml"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[spec]]
name   = "mode_ron"
figure = "mode.ron_max_ohm"
max    = 1e6
unit   = "Ohm"
about  = "Mode gate on-resistance"
