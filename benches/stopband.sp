biquad_class1a stopband swing of the highpass and bandpass nodes at full-scale input, and the silence after a burst
* the sensor and the reference as in the ac bench; the sine's amplitude is set in the control block
vdd vdd 0 {vdd}
vref ref 0 1.5
rref ref vcm 100
iin vcm iin dc 0 ac 1 sin(0 1u 1.9meg)
* the opposite sine, zero until the burst runs, where its delay ends the input at a zero crossing
istop iin vcm dc 0 sin(0 0 1.9meg)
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

* full-scale input, 0.5 V over this corner's lowpass transimpedance at 1 kHz
ac lin 1 1k 1k
let iin_full_scale = 0.5 / abs(v(lp))
let iin_full_scale_ua = iin_full_scale * 1e6
print iin_full_scale_ua
set full_scale = "$&iin_full_scale"

* 5 us to settle, then 19 periods at 1.9 MHz and 25 periods at 5 MHz for stopband_post.py
alter @iin[sin] = [ 0 $full_scale 1.9meg ]
tran 2n 15u 0 2n
wrdata stopband_1m9.dat v(hp) v(bp) v(vcm)
let dc_lp = v(lp)[0]
let dc_bp = v(bp)[0]
let dc_hp = v(hp)[0]
let dc_vcm = v(vcm)[0]
echo tran_1m9 $&dc_lp $&dc_bp $&dc_hp $&dc_vcm >> dc_state.dat

alter @iin[sin] = [ 0 $full_scale 5meg ]
tran 2n 10u 0 2n
wrdata stopband_5m.dat v(hp) v(bp) v(vcm)
let dc_lp = v(lp)[0]
let dc_bp = v(bp)[0]
let dc_hp = v(hp)[0]
let dc_vcm = v(vcm)[0]
echo tran_5m $&dc_lp $&dc_bp $&dc_hp $&dc_vcm >> dc_state.dat

* 10 us bursts (19 and 50 periods), then 25 us of silence, of which stopband_post.py judges the last 20 us
alter @iin[sin] = [ 0 $full_scale 1.9meg ]
alter @istop[sin] = [ 0 $full_scale 1.9meg 10u ]
tran 2n 35u 0 2n
wrdata stopband_1m9_silence.dat v(hp) v(bp) v(lp) v(vcm)
let dc_lp = v(lp)[0]
let dc_bp = v(bp)[0]
let dc_hp = v(hp)[0]
let dc_vcm = v(vcm)[0]
echo tran_1m9_silence $&dc_lp $&dc_bp $&dc_hp $&dc_vcm >> dc_state.dat

alter @iin[sin] = [ 0 $full_scale 5meg ]
alter @istop[sin] = [ 0 $full_scale 5meg 10u ]
tran 2n 35u 0 2n
wrdata stopband_5m_silence.dat v(hp) v(bp) v(lp) v(vcm)
let dc_lp = v(lp)[0]
let dc_bp = v(bp)[0]
let dc_hp = v(hp)[0]
let dc_vcm = v(vcm)[0]
echo tran_5m_silence $&dc_lp $&dc_bp $&dc_hp $&dc_vcm >> dc_state.dat
.endc
.end
