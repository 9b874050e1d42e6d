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

.control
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

alter @iin[sin] = [ 0 $full_scale 5meg ]
tran 2n 10u 0 2n
wrdata stopband_5m.dat v(hp) v(bp) v(vcm)

* 10 us bursts (19 and 50 periods), then 25 us of silence, of which stopband_post.py judges the last 20 us
alter @iin[sin] = [ 0 $full_scale 1.9meg ]
alter @istop[sin] = [ 0 $full_scale 1.9meg 10u ]
tran 2n 35u 0 2n
wrdata stopband_1m9_silence.dat v(hp) v(bp) v(lp) v(vcm)

alter @iin[sin] = [ 0 $full_scale 5meg ]
alter @istop[sin] = [ 0 $full_scale 5meg 10u ]
tran 2n 35u 0 2n
wrdata stopband_5m_silence.dat v(hp) v(bp) v(lp) v(vcm)
.endc
.end
