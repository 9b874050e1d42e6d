biquad_class1a ac response: bandpass peak and width, lowpass and highpass gains
* the sensor: 1 pF and 10 MOhm beside the input current source, at vcm
vdd vdd 0 {vdd}
vref ref 0 1.5
rref ref vcm 100
iin vcm iin dc 0 ac 1
csensor iin vcm 1p
rsensor iin vcm 10meg
ib0 vdd ib0 10u
ib1 vdd ib1 10u
ib2 vdd ib2 10u
ib3 vdd ib3 10u
ib4 vdd ib4 10u
xdut iin vcm hp bp lp ib0 ib1 ib2 ib3 ib4 vdd 0 biquad_class1a

.control
ac dec 200 10k 100meg
wrdata ac.dat v(bp) v(lp) v(hp)
.endc
.end
