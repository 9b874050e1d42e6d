ccii_neg characterisation: z output noise current at the filter positions
.param vcm=1.5 r2=18.76k r3=13.26k riso=10k csensor=1p rsensor=10meg

* x0 reaches the sensor through the isolation resistor, x1 drives r3 and x3 drives r2;
* each z is held at vcm and its current read through its own source
vdd vdd 0 {vdd}
ib0 vdd ib0 10u
ib1 vdd ib1 10u
ib3 vdd ib3 10u
vy y 0 dc {vcm} ac 1
vr r 0 {vcm}
ri0 x0 s0 {riso}
cs0 s0 0 {csensor}
rs0 s0 r {rsensor}
vz0 z0 0 {vcm}
hz0 znx0 0 vz0 1
x0 y x0 z0 ib0 vdd 0 ccii_neg
rl1 x1 r {r3}
vz1 z1 0 {vcm}
hz1 znx1 0 vz1 1
x1 y x1 z1 ib1 vdd 0 ccii_neg
rl3 x3 r {r2}
vz3 z3 0 {vcm}
hz3 znx3 0 vz3 1
x3 y x3 z3 ib3 vdd 0 ccii_neg

.control
set numdgt=8
option reltol=1e-6 abstol=1e-14 vntol=1e-9

* klu has no noise analysis, so this bench goes back to the sparse solver
option sparse
foreach x x0 x3 x1
  noise v(zn$x) vy dec 20 1k 1meg
  set noise_$x = "$&onoise_total"
end
let z_noise_x0 = $noise_x0 * 1e9
let z_noise_x1 = $noise_x1 * 1e9
let z_noise_x3 = $noise_x3 * 1e9
let z_noise_narms = max(z_noise_x0, max(z_noise_x1, z_noise_x3))
print z_noise_x0
print z_noise_x1
print z_noise_x3
print z_noise_narms

* x1 runs last: its densities, at the lowest x resistance, in pA/rtHz at 1k, 10k, 100k and 1 MHz
setplot previous
let density = onoise_spectrum * 1e12
let z_noise_1k = density[0]
let z_noise_10k = density[20]
let z_noise_100k = density[40]
let z_noise_1meg = density[60]
print z_noise_1k
print z_noise_10k
print z_noise_100k
print z_noise_1meg
.endc
.end
