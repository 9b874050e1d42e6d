* test input: a source follower with a cascoded current sink, for the cell drawer
.subckt follower IN OUT BIAS VDD VSS
XM1 VDD IN OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=2
XM2 OUT BIAS MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
XM3 MID BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
XM4 BIAS BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1
.ends follower
