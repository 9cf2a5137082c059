kind = "models"

[[corner]]
name = "tt"
process = "tt"

# ROWS
[[spec]]
name = "gain"
figure = "ac.gain_min_db"
min = 14
unit = "dB"
about = "gain, lowest over the band"

[[spec]]
name = "nf"
figure = "noise.nf_max_db"
max = 4.5
unit = "dB"
corners = ["tt"]
reason = "stated at the typical corner"

[[spec]]
name = "balance"
figure = "balance.phase_error_deg"
max = 10
unit = "deg"
samples = 2
corners = ["tt", "ff_hot"]

[[spec]]
name = "startup"
figure = "startup.bias_ratio"
min = 0.95
max = 1.05

[[spec]]
name = "iip2"
figure = "model.iip2_dbm"
min = 25
unit = "dBm"
samples = 2
stretch = true
