biquad_class1a supply current at the operating point
vdd vdd 0 {vdd}
vref ref 0 1.5
rref ref vcm 100
iin vcm iin dc 0
csensor iin vcm 1p
rsensor iin vcm 10meg
xdut iin vcm hp bp lp vdd 0 biquad_class1a

.control
op
let idd_ua = -i(vdd) * 1e6
print idd_ua
.endc
.end
