[[spec]]
name = "min_detect_current"
figure = "mdc.min_detect_ua"
max = 40
unit = "uA"

[[spec]]
name = "threshold_sigma_b"
figure = "threshold.thresh_b_mv"
max = 6
unit = "mV"
samples = 3
statistic = "sigma"

[[spec]]
name = "power"
figure = "channel.power_uw"
max = 80
unit = "uW"
corners = ["tt"]

[[spec]]
name = "picosecond_pulse"
figure = "picosecond.min_detect_pc"
max = 0.3
unit = "pC"
stretch = true

[[spec]]
name = "model_agreement"
figure = "model.error_pct"
max = 15
unit = "%"
