ccii_neg characterisation: z output noise current at the filter positions
.param vcm=1.5 r2=18.76k r3=13.26k riso=10k csensor=1p rsensor=10meg
.param rseries=1m rshunt={r3} cshunt=1e-18 rterm0=26.52k rterm=1e12

* one instance, its x load switched between the positions: x0 reaches the sensor through the
* isolation resistor and drives its termination, x1 drives r3 and x3 drives r2; z is held at vcm and its current read through vz
vdd vdd 0 {vdd}
ib vdd ib 10u
vy y 0 dc {vcm} ac 1
vr r 0 {vcm}
rser x s {rseries}
rsh s r {rshunt}
csh s 0 {cshunt}
rt x r {rterm}
vz z 0 {vcm}
hz zn 0 vz 1
x y x z ib vdd 0 ccii_neg

.control
set numdgt=8
option reltol=1e-6 abstol=1e-14 vntol=1e-9

* klu has no noise analysis, so this bench goes back to the sparse solver
option sparse
alterparam rseries = {riso}
alterparam rshunt = {rsensor}
alterparam cshunt = {csensor}
alterparam rterm = {rterm0}
reset
option sparse
noise v(zn) vy dec 20 1k 1meg
set noise_x0 = "$&onoise_total"
alterparam rseries = 1m
alterparam rshunt = {r2}
alterparam cshunt = 1e-18
alterparam rterm = 1e12
reset
option sparse
noise v(zn) vy dec 20 1k 1meg
set noise_x3 = "$&onoise_total"
alterparam rshunt = {r3}
reset
option sparse
noise v(zn) vy dec 20 1k 1meg
set noise_x1 = "$&onoise_total"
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
