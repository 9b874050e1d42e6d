# class I, type A at 700 kHz and Q = 0.6, with C left to the sizer
[filter]
f0_hz = 7.0e5
q = 0.6
vdd = 3.3
vdd_min = 3.0
vdd_max = 3.6
# balanced z windows at the lowest supply
vcm = 1.5
swing_vpp = 1.0
noise_uvrms = 150.0
noise_low_hz = 1.0e3
noise_high_hz = 1.0e6
k1 = -1
k2 = 1
k3 = -1

[switch]
sample_rate_hz = 2.0e6
noise_uvrms = 100.0
boost_v = 3.0
terminal_max_v = 5.5

[devices]
nmos = "sky130_fd_pr__nfet_g5v0d10v5"
pmos = "sky130_fd_pr__pfet_g5v0d10v5"
resistor = "sky130_fd_pr__res_high_po"
capacitor = "sky130_fd_pr__cap_mim_m3_1"

[conveyor]
bias_current = 10e-6
window = 0.75
full_scale_current = 55e-6
output_quiescent_current = 5e-6
