biquad_class1a fed by bias_gen: supply current at the operating point
vdd vdd 0 {vdd}
vref ref 0 1.5
rref ref vcm 100
iin vcm iin dc 0
csensor iin vcm 1p
rsensor iin vcm 10meg
xdut iin vcm hp bp lp vdd 0 biquad_biased

* the five bias inputs joined to the generator's outputs
.subckt biquad_biased IIN VCM HP BP LP VDD VSS
xfilter IIN VCM HP BP LP IB0 IB1 IB2 IB3 IB4 VDD VSS biquad_class1a
xbias IB0 IB1 IB2 IB3 IB4 VDD VSS bias_gen
.ends biquad_biased

.control
op
let idd_ua = -i(vdd) * 1e6
print idd_ua
let ib0_v = v(xdut.ib0)
print ib0_v
.endc
.end
