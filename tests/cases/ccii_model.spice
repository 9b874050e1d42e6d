* test input: a behavioural stand-in for ccii_pos with known figures, for the ccii bench
* rx = 50 ohm, k = 1 + kslope * (v(z) - 1.5) / 0.75, and a second-order follower with
* zeta = 0.5 and fn = 20 MHz, whose step overshoot is exp(-pi zeta / sqrt(1 - zeta^2)) = 16.3 %
* and whose lag at 1 MHz is atan(0.05 / 0.9975) = 2.87 degrees; rs is noiseless, so rx and the
* bench's load resistor are the only noise sources
.param kslope=0.004
.subckt ccii_pos Y X Z IB VDD VSS
ein n1 VSS Y VSS 1
rs n1 n2 {2 * 0.5 * sqrt(lf / cf)} noisy=0
lf1 n2 n3 {lf}
cf1 n3 VSS {cf}
eout n4 VSS n3 VSS 1
rx n4 xi 50
vsense X xi 0
bz Z VSS i = (1 + kslope * (v(Z) - 1.5) / 0.75) * i(vsense)
rib IB VSS 1k
.param cf=1p lf={1 / ((2 * 3.14159265 * 20e6) ** 2 * cf)}
.ends ccii_pos
