ccii_pos characterisation: step response and phase lag in the filter load
.param vcm=1.5 rload=13.3k cload=0.3p vstep=0.05

* step and phase lag with the load inside the filter loop
vdd vdd 0 {vdd}
ib vdd ib 10u
vy y 0 dc {vcm} ac 1 pulse({vcm} {vcm+vstep} 1u 1n 1n 2u 4u)
vr r 0 {vcm}
rl x r {rload}
cl x 0 {cload}
vz z 0 {vcm}
x y x z ib vdd 0 ccii_pos

.control
set numdgt=8
option reltol=1e-6 abstol=1e-14 vntol=1e-9

* a response still ringing 1.5 us after the step counts its late swing as overshoot
tran 2n 3u
meas tran vstart find v(x) at=0.99u
meas tran vpeak max v(x) from=1u to=3u
meas tran vfinal avg v(x) from=2.5u to=2.9u
meas tran vlate_max max v(x) from=2.5u to=2.9u
meas tran vlate_min min v(x) from=2.5u to=2.9u
let overshoot_pct = 100 * max(vpeak - vfinal, vlate_max - vlate_min) / (vfinal - vstart)
print overshoot_pct

ac lin 1 1meg 1meg
let lag_deg = -180 / pi * ph(v(x))
print lag_deg

.endc
.end
