[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 24

[[spec]]
name = "strobe_delay_fast_hot"
figure = "growth.strobe_delay_ns"
min = 5
max = 12

[[spec]]
name = "offset_sigma_tt"
figure = "offset.offset_mv"
samples = 30
statistic = "sigma"
stretch = true
