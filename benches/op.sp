biquad_class1a supply current at the operating point
* bias inputs fed from vdd until the bias generator exists
vdd vdd 0 {vdd}
vref ref 0 1.5
rref ref vcm 100
iin vcm iin dc 0
csensor iin vcm 1p
rsensor iin vcm 10meg
ib0 vdd ib0 10u
ib1 vdd ib1 10u
ib2 vdd ib2 10u
ib3 vdd ib3 10u
ib4 vdd ib4 10u
xdut iin vcm hp bp lp ib0 ib1 ib2 ib3 ib4 vdd 0 biquad_class1a

.control
op
let idd_ua = -i(vdd) * 1e6
print idd_ua
.endc
.end
