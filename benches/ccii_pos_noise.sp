ccii_pos characterisation: z output noise current at the filter positions
.param vcm=1.5 r1=13.26k

* x2 and x4 both drive 13.26 kOhm (r1 = r3), so one instance holds both positions;
* z is held at vcm and its current read through vz
vdd vdd 0 {vdd}
ib vdd ib 10u
vy y 0 dc {vcm} ac 1
vr r 0 {vcm}
rl x r {r1}
vz z 0 {vcm}
hz zn 0 vz 1
x y x z ib vdd 0 ccii_pos

.control
set numdgt=8
option reltol=1e-6 abstol=1e-14 vntol=1e-9

* klu has no noise analysis, so this bench goes back to the sparse solver
option sparse
noise v(zn) vy dec 20 1k 1meg
let z_noise_narms = onoise_total * 1e9
print z_noise_narms

* densities in pA/rtHz at the 0th, 20th, 40th and 60th points: 1k, 10k, 100k and 1 MHz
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
