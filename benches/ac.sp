biquad_class1a ac response: bandpass peak and width, lowpass and highpass gains
* the sensor: 1 pF and 10 MOhm beside the input current source, at vcm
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
* ac computes its own operating point with the same options and nodesets, so this op is the one it
* starts from
op
echo analysis lp bp hp vcm > dc_state.dat
echo ac $&v(lp) $&v(bp) $&v(hp) $&v(vcm) >> dc_state.dat

ac dec 200 10k 100meg
wrdata ac.dat v(bp) v(lp) v(hp)
.endc
.end
