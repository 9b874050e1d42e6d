ccii_pos characterisation: step response, phase lag and x capacitance at the filter positions
.param vcm=1.5 r1=13.26k r3=13.26k rterm=13.26k cwire=0.3p vstep=0.05

* x2 (integrator ccii2) drives r1, x4 (follower ccii4) drives r3 and the termination of x4, each
* with its wiring behind a zero-volt source that reads the load current
vdd vdd 0 {vdd}
ib2 vdd ib2 10u
ib4 vdd ib4 10u
vy y 0 dc {vcm} ac 1 pulse({vcm} {vcm+vstep} 0.2u 1n 1n 2u 4u)
vr r 0 {vcm}
vl2 x2 l2 0
rl2 l2 r {r1}
cl2 l2 0 {cwire}
vz2 z2 0 {vcm}
x2 y x2 z2 ib2 vdd 0 ccii_pos
vl4 x4 l4 0
rl4 l4 r {r3}
rt4 l4 r {rterm}
cl4 l4 0 {cwire}
vz4 z4 0 {vcm}
x4 y x4 z4 ib4 vdd 0 ccii_pos

* k at 1 MHz: unit current forced into x, y still
ibk vdd ibk 10u
vyk yk 0 {vcm}
ixk 0 xk dc 0 ac 1
vzk zk 0 {vcm}
xk yk xk zk ibk vdd 0 ccii_pos

.control
set numdgt=8
option reltol=1e-6 abstol=1e-14 vntol=1e-9

* a response still ringing 1.5 us after the step counts its late swing as overshoot
tran 2n 2.2u
foreach x x2 x4
  meas tran vstart find v($x) at=0.19u
  meas tran vpeak max v($x) from=0.2u to=2.2u
  meas tran vfinal avg v($x) from=1.7u to=2.1u
  meas tran vlate_max max v($x) from=1.7u to=2.1u
  meas tran vlate_min min v($x) from=1.7u to=2.1u
  let overshoot = 100 * max(vpeak - vfinal, vlate_max - vlate_min) / (vfinal - vstart)
  set overshoot_$x = "$&overshoot"
end
let overshoot_x2 = $overshoot_x2
let overshoot_x4 = $overshoot_x4
let overshoot_pct = max(overshoot_x2, overshoot_x4)
print overshoot_x2
print overshoot_x4
print overshoot_pct

ac lin 1 1meg 1meg
let lag_x2 = -180 / pi * ph(v(x2))
let lag_x4 = -180 / pi * ph(v(x4))
let lag_deg = max(lag_x2, lag_x4)
print lag_x2
print lag_x4
print lag_deg

* conveyed x capacitance: the z current that the load current does not account for, over k vx
let kac = -i(vzk)
let cx_x2 = imag((i(vz2) - kac * i(vl2)) / (kac * v(x2))) / (2 * pi * 1meg) * 1e12
let cx_x4 = imag((i(vz4) - kac * i(vl4)) / (kac * v(x4))) / (2 * pi * 1meg) * 1e12
let cx_pf = max(cx_x2, cx_x4)
print cx_x2
print cx_x4
print cx_pf

.endc
.end
