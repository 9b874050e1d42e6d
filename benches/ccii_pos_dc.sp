ccii_pos characterisation: follower and conveyor transfers at dc
.param vcm=1.5 rload=13.26k

* b: x loaded by r1 = r3, the resistor of both positions (x2 and x4)
vdd1 vdd1 0 {vdd}
ib1 vdd1 ib1 10u
vy1 y1 0 {vcm}
vr1 r1 0 {vcm}
rl1 x1 r1 {rload}
vz1 z1 0 {vcm}
x1 y1 x1 z1 ib1 vdd1 0 ccii_pos

* k and rx: current forced into x, z held in its window
vdd2 vdd2 0 {vdd}
ib2 vdd2 ib2 10u
vy2 y2 0 {vcm}
ix2 0 x2 0
vz2 z2 0 {vcm}
x2 y2 x2 z2 ib2 vdd2 0 ccii_pos

.control
set numdgt=8
option reltol=1e-6 abstol=1e-14 vntol=1e-9

op
let iq_ua = (-i(vdd2) - 10u) * 1e6
print iq_ua

dc vy1 1.49 1.51 0.01
let b = (v(x1)[2] - v(x1)[0]) / 0.02
print b
dc vy1 0.74 0.76 0.01
let b_low = (v(x1)[2] - v(x1)[0]) / 0.02
print b_low
dc vy1 2.24 2.26 0.01
let b_high = (v(x1)[2] - v(x1)[0]) / 0.02
print b_high

dc ix2 -1u 1u 1u
let rx = (v(x2)[2] - v(x2)[0]) / 2u
let k = -(i(vz2)[2] - i(vz2)[0]) / 2u
print rx
print k

* k at full-scale current over the z window
dc ix2 -55u 55u 55u vz2 0.75 2.25 0.75
let iz = -i(vz2)
let klo = vector(6)
let n = 0
while n < 3
  let klo[2*n] = (iz[3*n] - iz[3*n+1]) / -55u
  let klo[2*n+1] = (iz[3*n+2] - iz[3*n+1]) / 55u
  let n = n + 1
end
let k55_min = vecmin(klo)
let k55_max = vecmax(klo)
print k55_min
print k55_max

* z output resistance over each half of the z window
dc vz2 0.75 2.25 0.75
let rz_low = -0.75 / (i(vz2)[1] - i(vz2)[0])
let rz_high = -0.75 / (i(vz2)[2] - i(vz2)[1])
let rz_mohm = min(rz_low, rz_high) / 1e6
print rz_mohm

.endc
.end
