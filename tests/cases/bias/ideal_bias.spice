* ideal stand-in for the bias generator: 10 uA from VDD into each bias input
.subckt bias_gen IB0 IB1 IB2 IB3 IB4 VDD VSS
i0 VDD IB0 10u
i1 VDD IB1 10u
i2 VDD IB2 10u
i3 VDD IB3 10u
i4 VDD IB4 10u
.ends bias_gen
