ccii_pos dc characterisation
.param vcm=1.5 vlo=0.75 vhi=2.25 iprobe=1u ifull=55u

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ib 10u
vy y 0 {vcm}
ix 0 x 0
vz z 0 {vcm}
xdut y x z ib vdd vss ccii_pos

.control
set numdgt=8
option reltol=1e-6 abstol=1e-14 vntol=1e-9

* quiescent current of the cell alone
op
let iq_ua = (-i(vdd) - 10u) * 1e6
print iq_ua

* b as the slope over +/-10 mV at vcm and at both window ends
dc vy 1.49 1.51 0.01
let b = (v(x)[2] - v(x)[0]) / 0.02
print b
dc vy 0.74 0.76 0.01
let b_low = (v(x)[2] - v(x)[0]) / 0.02
print b_low
dc vy 2.24 2.26 0.01
let b_high = (v(x)[2] - v(x)[0]) / 0.02
print b_high

* rx and k with +/-1 uA into x
dc ix -1u 1u 1u
let rx = (v(x)[2] - v(x)[0]) / 2u
let k = -(i(vz)[2] - i(vz)[0]) / 2u
print rx
print k
.endc
.end
