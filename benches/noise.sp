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

* the filter has other dc solutions, with lp, bp and hp far from vcm, which klu reaches on the extracted
* conveyors. These nodesets and the longer iteration limit make it converge to the normal state instead.
.nodeset v(lp)=1.5 v(bp)=1.5 v(hp)=1.5 v(xdut.x0)=1.5 v(xdut.x1)=1.5 v(xdut.x2)=1.5 v(xdut.x3)=1.5 v(xdut.x4)=1.5
.option itl1=1000

.control
set numdgt=8

* klu has no noise analysis, so this bench goes back to the sparse solver
option sparse

* noise computes its own operating point with the same solver and nodesets, so this op is the one it
* starts from
op
echo analysis lp bp hp vcm > dc_state.dat
echo noise $&v(lp) $&v(bp) $&v(hp) $&v(vcm) >> dc_state.dat

* the summary step of 1 keeps each source's share, which the bench elements' figures are read from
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
