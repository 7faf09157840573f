[[spec]]
name = "dc_gain"
figure = "openloop.gain_min_db"
min = 70
unit = "dB"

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
name = "startup"
figure = "startup.settle_us"
max = 5.0
unit = "us"

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 500
corners = ["tt"]
unit = "uA"
