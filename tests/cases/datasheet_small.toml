include = "tests/cases/datasheet_small.limits.toml"

[[bench]]
name = "ccii_pos_step"
deck = "benches/ccii_pos_step.sp"

[[bench]]
name = "ccii_pos_noise"
deck = "benches/ccii_pos_noise.sp"

[[spec]]
name = "ccii_pos_overshoot"
figure = "ccii_pos_step.overshoot_pct"
max = 10
unit = "%"
about = "overshoot of a 50 mV step at Y"
cell = "ccii_pos"

[[spec]]
name = "ccii_pos_z_noise"
figure = "ccii_pos_noise.z_noise_narms"
max = 4.0
unit = "nArms"
cell = "ccii_pos"
corners = ["tt"]
reason = "a row held at the typical corner only"
