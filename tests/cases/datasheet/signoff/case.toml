include = "signoff/case.limits.toml"

[[spec]]
name = "trip_code_low"
figure = "threshold.trip_code_low"
min = 1
samples = 3

[[spec]]
name = "trip_code_high"
figure = "threshold.trip_code_high"
max = 23
samples = 3

[[spec]]
name = "cascode_margin"
figure = "frontend.cascode_margin_mv"
min = 100
unit = "mV"
