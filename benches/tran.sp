biquad_class1a lowpass distortion at 1 Vpp and 100 kHz
* the sensor and the reference as in the ac bench; the sine's amplitude is set in the control block
vdd vdd 0 {vdd}
vref ref 0 1.5
rref ref vcm 100
iin vcm iin dc 0 ac 1 sin(0 1u 100k)
csensor iin vcm 1p
rsensor iin vcm 10meg
xdut iin vcm hp bp lp vdd 0 biquad_class1a

* the filter has other dc solutions, with lp, bp and hp far from vcm, which klu reaches on the extracted
* conveyors. These nodesets and the longer iteration limit make it converge to the normal state instead.
.nodeset v(lp)=1.5 v(bp)=1.5 v(hp)=1.5 v(xdut.x0)=1.5 v(xdut.x1)=1.5 v(xdut.x2)=1.5 v(xdut.x3)=1.5 v(xdut.x4)=1.5
.option itl1=1000

.control
* ac computes its own operating point with the same options and nodesets, so this op is the one it
* starts from; each tran starts from its first sample
op
echo analysis lp bp hp vcm > dc_state.dat
echo ac $&v(lp) $&v(bp) $&v(hp) $&v(vcm) >> dc_state.dat

* input peak for 0.5 V at the lowpass node, from this corner's own transimpedance
ac lin 1 100k 100k
let iin_peak = 0.5 / abs(v(lp))
let iin_peak_ua = iin_peak * 1e6
print iin_peak_ua
set peak = "$&iin_peak"

* one period to settle, then two periods for tran_post.py; 1000 steps a period
alter @iin[sin] = [ 0 $peak 100k ]
tran 10n 30u 0 10n
wrdata tran.dat v(lp) v(hp) v(bp)
let dc_lp = v(lp)[0]
let dc_bp = v(bp)[0]
let dc_hp = v(hp)[0]
let dc_vcm = v(vcm)[0]
echo tran $&dc_lp $&dc_bp $&dc_hp $&dc_vcm >> dc_state.dat
.endc
.end
