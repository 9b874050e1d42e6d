biquad_class1a ac response: bandpass peak and width, lowpass and highpass gains
* the sensor: 1 pF and 10 MOhm beside the input current source, at vcm
vdd vdd 0 {vdd}
vref ref 0 1.5
rref ref vcm 100
iin vcm iin dc 0 ac 1
csensor iin vcm 1p
rsensor iin vcm 10meg
xdut iin vcm hp bp lp vdd 0 biquad_class1a

.control
ac dec 200 10k 100meg
wrdata ac.dat v(bp) v(lp) v(hp)
.endc
.end
