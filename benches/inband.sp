biquad_class1a in-band burst: half the full-scale input current at 0.99 MHz for ten periods, then silence
* the sensor and the reference as in the ac bench, with 0.2 pF more from LP to ground
vdd vdd 0 {vdd}
vref ref 0 1.5
rref ref vcm 100
* the burst starts 1 us into the run; the opposite sine starts ten periods later and ends it at a zero crossing
iin vcm iin dc 0 ac 1 sin(0 1u 0.99meg 1u)
istop iin vcm dc 0 sin(0 0 0.99meg)
csensor iin vcm 1p
rsensor iin vcm 10meg
xdut iin vcm hp bp lp vdd 0 biquad_class1a
cload lp 0 0.2p

* the filter has other dc solutions, with lp, bp and hp far from vcm, which klu reaches on the extracted
* conveyors. These nodesets and the longer iteration limit make it converge to the normal state instead.
.nodeset v(lp)=1.5 v(bp)=1.5 v(hp)=1.5 v(xdut.x0)=1.5 v(xdut.x1)=1.5 v(xdut.x2)=1.5 v(xdut.x3)=1.5 v(xdut.x4)=1.5
.option itl1=1000

.control
* each ac computes its own operating point with the same options and nodesets, so this op is the one
* they start from; the tran starts from its first sample
op
echo analysis lp bp hp vcm > dc_state.dat
echo ac $&v(lp) $&v(bp) $&v(hp) $&v(vcm) >> dc_state.dat

* half of full scale, 0.25 V over this corner's lowpass transimpedance at 1 kHz
ac lin 1 1k 1k
let iin_burst = 0.25 / abs(v(lp))
let iin_burst_ua = iin_burst * 1e6
print iin_burst_ua
set burst = "$&iin_burst"

* the peak-to-peak swing of each node against VCM that the ac response at the tone's frequency predicts
ac lin 1 0.99meg 0.99meg
let linear_lp = 2 * $burst * abs(v(lp) - v(vcm))
let linear_bp = 2 * $burst * abs(v(bp) - v(vcm))
let linear_hp = 2 * $burst * abs(v(hp) - v(vcm))
wrdata linear.dat linear_lp linear_bp linear_hp

* the burst from 1 us to 1 us + 10 / 0.99 MHz, then 30 us, of which inband_post.py judges the last 10 us
alter @iin[sin] = [ 0 $burst 0.99meg 1u ]
alter @istop[sin] = [ 0 $burst 0.99meg 11.1010101u ]
tran 2n 41.2u 0 2n
wrdata inband.dat v(lp) v(bp) v(hp) v(vcm)
let dc_lp = v(lp)[0]
let dc_bp = v(bp)[0]
let dc_hp = v(hp)[0]
let dc_vcm = v(vcm)[0]
echo tran $&dc_lp $&dc_bp $&dc_hp $&dc_vcm >> dc_state.dat
.endc
.end
