[[spec]]
name = "range_high"
figure = "ring.f_high_ghz"
min = 1.2
unit = "GHz"

[[spec]]
name = "jitter"
figure = "jitter.rms_ps"
max = 12
unit = "ps"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 16
unit = "mW"

[[spec]]
name = "duty_cycle"
figure = "duty.duty_pct"
min = 48
max = 52
unit = "%"
stretch = true
