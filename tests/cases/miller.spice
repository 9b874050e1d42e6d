* test input: a two-stage amplifier with matched pairs and a Miller capacitor, for the cell drawer
.subckt miller INP INN OUT BIAS VDD VSS
XM1 D1 INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=2
XM2 D2 INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=2
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=2
XM4 D2 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=2
XM5 TAIL BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=2
XM6 OUT D2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=4
XM7 OUT BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=2
XM8 BIAS BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
XC1 D2 OUT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* match M1 M2
* match M3 M4
.ends miller
