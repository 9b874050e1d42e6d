[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 3.0
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot_high"
process = "ff"
vdd = 3.6
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "f0_tt"
figure = "ac.f0_hz"
min = 0.95e6
max = 1.05e6
unit = "Hz"
cell = "biquad_class1a"
