[[spec]]
name = "dc_gain"
figure = "openloop.gain_min_db"
min = 70
unit = "dB"

[[spec]]
name = "gbw"
figure = "openloop.gbw_min_mhz"
min = 2.0
unit = "MHz"

[[spec]]
name = "gbw_ratio"
figure = "openloop.gbw_ratio"
max = 1.30

[[spec]]
name = "gbw_ratio_stretch"
figure = "openloop.gbw_ratio"
max = 1.20
stretch = true

[[spec]]
name = "offset_tap1"
figure = "offset.tap1_mv"
max = 4.0
samples = 30
statistic = "sigma"
corners = ["tt"]
unit = "mV"

[[spec]]
name = "offset_tap2"
figure = "offset.tap2_mv"
max = 4.0
samples = 30
statistic = "sigma"
corners = ["tt"]
unit = "mV"

[[spec]]
name = "offset_tap3"
figure = "offset.tap3_mv"
max = 4.0
samples = 30
statistic = "sigma"
corners = ["tt"]
unit = "mV"

[[spec]]
name = "offset_tap4"
figure = "offset.tap4_mv"
max = 4.0
samples = 30
statistic = "sigma"
corners = ["tt"]
unit = "mV"
