biquad_class1a lowpass distortion at 1 Vpp and 100 kHz
* the sensor and the reference as in the ac bench; the sine's amplitude is set in the control block
vdd vdd 0 {vdd}
vref ref 0 1.5
rref ref vcm 100
iin vcm iin dc 0 ac 1 sin(0 1u 100k)
csensor iin vcm 1p
rsensor iin vcm 10meg
xdut iin vcm hp bp lp vdd 0 biquad_class1a

.control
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
.endc
.end
