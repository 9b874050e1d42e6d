biquad_class1a lowpass output noise from 1 kHz to 1 MHz and the dynamic range
* the figure counts every noise source of the deck: the biquad with its bias generator, the sensor's
* 10 MOhm, which belongs to the read-out's bench, and the 100 Ohm of the vcm reference
vdd vdd 0 {vdd}
vref ref 0 1.5
rref ref vcm 100
iin vcm iin dc 0 ac 1
csensor iin vcm 1p
rsensor iin vcm 10meg
xdut iin vcm hp bp lp vdd 0 biquad_class1a

.control
set numdgt=8

* klu has no noise analysis, so this bench goes back to the sparse solver; the summary
* step of 1 keeps each source's share, which the bench elements' figures are read from
option sparse
noise v(lp) iin dec 20 1k 1meg 1
let lp_noise_uvrms = onoise_total * 1e6
let dr_db = 20 * log10(0.5 / sqrt(2) / onoise_total)
let rsensor_noise_uvrms = onoise_total_rsensor * 1e6
let rref_noise_uvrms = onoise_total_rref * 1e6
print lp_noise_uvrms
print dr_db
print rsensor_noise_uvrms
print rref_noise_uvrms

* densities in nV/rtHz at the 0th, 20th, 40th and 60th points: 1k, 10k, 100k and 1 MHz
setplot previous
let density = onoise_spectrum * 1e9
let lp_noise_1k = density[0]
let lp_noise_10k = density[20]
let lp_noise_100k = density[40]
let lp_noise_1meg = density[60]
print lp_noise_1k
print lp_noise_10k
print lp_noise_100k
print lp_noise_1meg
.endc
.end
