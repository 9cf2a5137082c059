include = "limits.toml"

[[bench]]
name = "ac"
deck = "ac.sp"

[[spec]]
name = "mixer_load"
figure = "ac.switches_on_min"
min = 2
about = "switches conducting on each output"
