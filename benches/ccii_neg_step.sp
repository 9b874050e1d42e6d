ccii_neg characterisation: step response, phase lag and x capacitance at the filter positions
.param vcm=1.5 r2=18.76k r3=13.26k rterm=26.52k riso=10k csensor=1p rsensor=10meg cwire=0.3p vstep=0.05

* x0 (input buffer ccii0) reaches the sensor through the isolation resistor and drives its termination,
* x1 (summer ccii1) drives r3 and x3 (integrator ccii3) drives r2, each with its wiring; every load
* sits behind a zero-volt source that reads its current
vdd vdd 0 {vdd}
ib0 vdd ib0 10u
ib1 vdd ib1 10u
ib3 vdd ib3 10u
vy y 0 dc {vcm} ac 1 pulse({vcm} {vcm+vstep} 0.2u 1n 1n 2u 4u)
vr r 0 {vcm}
vl0 x0 l0 0
ri0 l0 s0 {riso}
cs0 s0 0 {csensor}
rs0 s0 r {rsensor}
rt0 l0 r {rterm}
vz0 z0 0 {vcm}
x0 y x0 z0 ib0 vdd 0 ccii_neg
vl1 x1 l1 0
rl1 l1 r {r3}
cl1 l1 0 {cwire}
vz1 z1 0 {vcm}
x1 y x1 z1 ib1 vdd 0 ccii_neg
vl3 x3 l3 0
rl3 l3 r {r2}
cl3 l3 0 {cwire}
vz3 z3 0 {vcm}
x3 y x3 z3 ib3 vdd 0 ccii_neg

* k at 1 MHz: unit current forced into x, y still
ibk vdd ibk 10u
vyk yk 0 {vcm}
ixk 0 xk dc 0 ac 1
vzk zk 0 {vcm}
xk yk xk zk ibk vdd 0 ccii_neg

.control
set numdgt=8
option reltol=1e-6 abstol=1e-14 vntol=1e-9

* a response still ringing 1.5 us after the step counts its late swing as overshoot
tran 2n 2.2u
foreach x x0 x1 x3
  meas tran vstart find v($x) at=0.19u
  meas tran vpeak max v($x) from=0.2u to=2.2u
  meas tran vfinal avg v($x) from=1.7u to=2.1u
  meas tran vlate_max max v($x) from=1.7u to=2.1u
  meas tran vlate_min min v($x) from=1.7u to=2.1u
  let overshoot = 100 * max(vpeak - vfinal, vlate_max - vlate_min) / (vfinal - vstart)
  set overshoot_$x = "$&overshoot"
end
let overshoot_x0 = $overshoot_x0
let overshoot_x1 = $overshoot_x1
let overshoot_x3 = $overshoot_x3
let overshoot_pct = max(overshoot_x0, max(overshoot_x1, overshoot_x3))
print overshoot_x0
print overshoot_x1
print overshoot_x3
print overshoot_pct

ac lin 1 1meg 1meg
let lag_x0 = -180 / pi * ph(v(x0))
let lag_x1 = -180 / pi * ph(v(x1))
let lag_x3 = -180 / pi * ph(v(x3))
let lag_deg = max(lag_x0, max(lag_x1, lag_x3))
print lag_x0
print lag_x1
print lag_x3
print lag_deg

* conveyed x capacitance: the z current that the load current does not account for, over k vx
let kac = -i(vzk)
let cx_x0 = imag((i(vz0) - kac * i(vl0)) / (kac * v(x0))) / (2 * pi * 1meg) * 1e12
let cx_x1 = imag((i(vz1) - kac * i(vl1)) / (kac * v(x1))) / (2 * pi * 1meg) * 1e12
let cx_x3 = imag((i(vz3) - kac * i(vl3)) / (kac * v(x3))) / (2 * pi * 1meg) * 1e12
let cx_pf = max(cx_x0, max(cx_x1, cx_x3))
print cx_x0
print cx_x1
print cx_x3
print cx_pf

.endc
.end
