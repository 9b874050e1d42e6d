ccii_pos characterisation: follower and conveyor transfers at dc
.param vcm=1.5 rload=13.26k

* b: x loaded by r1 = r3, the resistor of both positions (x2 and x4)
vdd1 vdd1 0 {vdd}
ib1 vdd1 ib1 10u
vy1 y1 0 dc {vcm} ac 1
vr1 r1 0 {vcm}
rl1 x1 r1 {rload}
vz1 z1 0 {vcm}
x1 y1 x1 z1 ib1 vdd1 0 ccii_pos

* k, rx and rz: current forced into x, z held in its window
vdd2 vdd2 0 {vdd}
ib2 vdd2 ib2 10u
vy2 y2 0 {vcm}
ix2 0 x2 dc 0 ac 1
vz2 z2 0 dc {vcm} ac 0
x2 y2 x2 z2 ib2 vdd2 0 ccii_pos

.control
set numdgt=8
option reltol=1e-6 abstol=1e-14 vntol=1e-9

op
let iq_ua = (-i(vdd2) - 10u) * 1e6
print iq_ua

* small-signal transfers at 1 Hz: b, then k and rx at vcm
ac lin 1 1 1
let b = real(v(x1))
let rx = real(v(x2))
let k = -real(i(vz2))
print b
print rx
print k

* b and rz at both ends of the window, with z driven in place of x
alter ix2 acmag = 0
alter vz2 acmag = 1
alter vy1 dc = 0.75
alter vz2 dc = 0.75
ac lin 1 1 1
let b_low = real(v(x1))
let rz_low = 1 / abs(real(i(vz2)))
print b_low
set rz_low = "$&rz_low"
alter vy1 dc = 2.25
alter vz2 dc = 2.25
ac lin 1 1 1
let b_high = real(v(x1))
let rz_high = 1 / abs(real(i(vz2)))
let rz_mohm = min($rz_low, rz_high) / 1e6
print b_high
print rz_mohm

* k at full-scale current over the z window
alter vz2 dc = 1.5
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

.endc
.end
