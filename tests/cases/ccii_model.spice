* test input: a behavioural stand-in for the conveyors with known figures, for the ccii benches
* rx = 50 ohm, k = ksign * (1 + kslope * (v(z) - 1.5) / 0.75), rz = 100 mohm, and a second-order
* follower with zeta = 0.5 and fn = 20 MHz, whose step overshoot is exp(-pi zeta / sqrt(1 - zeta^2))
* = 16.3 % and whose lag at 1 MHz is atan(0.05 / 0.9975) = 2.87 degrees; cx sits behind the sense
* source, so its current is conveyed to z like that of a real output stage; rs and rz are noiseless,
* so rx and the bench's load resistors are the only noise sources
.param kslope=0.004 ksign=1 cx=0
.subckt ccii_pos Y X Z IB VDD VSS
ein n1 VSS Y VSS 1
rs n1 n2 {2 * 0.5 * sqrt(lf / cf)} noisy=0
lf1 n2 n3 {lf}
cf1 n3 VSS {cf}
eout n4 VSS n3 VSS 1
vsense n4 n5 0
rx n5 X 50
cxi X VSS {max(cx, 1e-18)}
bz Z VSS i = -ksign * (1 + kslope * (v(Z) - 1.5) / 0.75) * i(vsense)
rz Z VSS 100meg noisy=0
rib IB VSS 1k
.param cf=1p lf={1 / ((2 * 3.14159265 * 20e6) ** 2 * cf)}
.ends ccii_pos
