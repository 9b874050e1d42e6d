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

* gate drive of each slew-boost rectifier diode at rest, MND (rpx - vsn) and MPD (vdd - rx)
echo conveyor pull push > boost_rest.dat
let pull0 = v(xdut.xccii0.rpx) - v(xdut.xccii0.vsn)
let push0 = v(vdd) - v(xdut.xccii0.rx)
echo xccii0 $&pull0 $&push0 >> boost_rest.dat
let pull1 = v(xdut.xccii1.rpx) - v(xdut.xccii1.vsn)
let push1 = v(vdd) - v(xdut.xccii1.rx)
echo xccii1 $&pull1 $&push1 >> boost_rest.dat
let pull2 = v(xdut.xccii2.rpx) - v(xdut.xccii2.vsn)
let push2 = v(vdd) - v(xdut.xccii2.rx)
echo xccii2 $&pull2 $&push2 >> boost_rest.dat
let pull3 = v(xdut.xccii3.rpx) - v(xdut.xccii3.vsn)
let push3 = v(vdd) - v(xdut.xccii3.rx)
echo xccii3 $&pull3 $&push3 >> boost_rest.dat
let pull4 = v(xdut.xccii4.rpx) - v(xdut.xccii4.vsn)
let push4 = v(vdd) - v(xdut.xccii4.rx)
echo xccii4 $&pull4 $&push4 >> boost_rest.dat

ac dec 200 10k 100meg
wrdata ac.dat v(bp) v(lp) v(hp)
.endc
.end
