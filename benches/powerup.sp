biquad_class1a power-up from 0 V: the operating point in the normal state, then four supply ramps
* the sensor and the reference as in the ac bench, with 0.2 pF more on LP
.param tramp = 1u
.param track = 1

* the dc values serve the op only, and the transient starts from the pwl values at t = 0
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
* the reference follows the supply to 1.5 V (track = 1) or stands at 1.5 V before it (track = 0)
vref ref 0 dc 1.5 pwl(0 {1.5 * (1 - track)} {tramp} 1.5)
rref ref vcm 100
iin vcm iin dc 0
csensor iin vcm 1p
rsensor iin vcm 10meg
xdut iin vcm hp bp lp vdd 0 biquad_class1a
cload lp vcm 0.2p

* the nodesets reach the transient's operating point too, which at ff_hot_high they leave as it is without them
.nodeset v(lp)=1.5 v(bp)=1.5 v(hp)=1.5
.nodeset v(xdut.x0)=1.5 v(xdut.x1)=1.5 v(xdut.x2)=1.5 v(xdut.x3)=1.5 v(xdut.x4)=1.5
.option itl1=1000

.control
set numdgt=8

* normal state at the full supply
op
wrdata powerup_op.dat v(lp) v(bp) v(hp) v(vcm) i(vdd) v(vdd)

* each run is the ramp and 60 us, of which powerup_post.py judges the last 20 us
tran 20n 61u 0 20n
wrdata powerup_1u_tracking.dat v(lp) v(bp) v(hp) v(vcm) i(vdd) v(vdd) v(ref)

alterparam track = 0
reset
tran 20n 61u 0 20n
wrdata powerup_1u_first.dat v(lp) v(bp) v(hp) v(vcm) i(vdd) v(vdd) v(ref)

alterparam tramp = 100u
alterparam track = 1
reset
tran 20n 160u 0 20n
wrdata powerup_100u_tracking.dat v(lp) v(bp) v(hp) v(vcm) i(vdd) v(vdd) v(ref)

alterparam track = 0
reset
tran 20n 160u 0 20n
wrdata powerup_100u_first.dat v(lp) v(bp) v(hp) v(vcm) i(vdd) v(vdd) v(ref)
.endc
.end
