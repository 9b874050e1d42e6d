* attempt: the cell with the slew boost of the ccii_pos datasheet, section Slew boost, written by
* samplechain.conveyor with cells/attempts/slew_boost.patch applied
* predicted quiescent current at tt: 27*I_B/10 + 2*I_out = 37.0 uA
* least z output resistance at ff_hot_high: 349 MOhm
* open row ccii_pos_lag: lag_deg 21.75 at ff_hot_high, limit 2
.subckt ccii_pos Y X Z IB VDD VSS
* bias
XMNB IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2
XMNT TN IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=1
XMNS1 PB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
XMPB PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1
XMPT TP PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 nf=2
XMNS2 VCP IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
XMPCP VCP VCP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1
XMPS2 VCN PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1
XMNCN VCN VCN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 nf=1
XMNS3 VABP IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
XMPA2 VABP VABP PA VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.93 l=1 nf=1
XMPA1 PA PA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=2 nf=4
XMPS3 VABN PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1
XMNA2 VABN VABN NA VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.83 l=1 nf=1
XMNA1 NA NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 nf=2
* input pairs
XMN1 FP1 X TN VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2
XMN2 FP2 Y TN VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2
XMP1 FN1 X TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4
XMP2 FN2 Y TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4
* folded cascodes
XMP3 FP1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=11 l=2 nf=1
XMP4 FP2 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=11 l=2 nf=1
XMP5 A1 VCP FP1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1
XMP6 PG VCP FP2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1
XMN3 FN1 B1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3 nf=1
XMN4 FN2 B1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3 nf=1
XMN5 B1 VCN FN1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
XMN6 NG VCN FN2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
* floating sources
XMPF B1 VABP A1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.78 l=1 nf=1
XMNF A1 VABN B1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.04 l=1 nf=1
XMPAB NG VABP PG VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.78 l=1 nf=1
XMNAB PG VABN NG VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.04 l=1 nf=1
* output and z copies
XMPO XP PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=90 l=2 nf=9
XMPOC X VCP XP VDD sky130_fd_pr__pfet_g5v0d10v5 w=45 l=1 nf=9
XMNO XN NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 nf=3
XMNOC X VCN XN VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 nf=3
XMPZ ZP PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=90 l=2 nf=9
XMPZC Z VCP ZP VDD sky130_fd_pr__pfet_g5v0d10v5 w=45 l=1 nf=9
XMNZ ZN NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 nf=3
XMNZC Z VCN ZN VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 nf=3
* slew boost
XMSN1 RX X TNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
XMSN2 VDD Y TNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
XMNTS TNS IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
XMPTH RX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.6 l=2 nf=1
XMPD RX RX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 nf=1
XMPBP PG RX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
XMPBN NG RX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
XMSP1 RPX X TPS VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMSP2 VSS Y TPS VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMPTS TPS PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1
XMNTH RPX IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=2 nf=1
XMND RPX RPX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1
XMNBP PG RPX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1
XMNBN NG RPX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1
* compensation
XCP PG VDD sky130_fd_pr__cap_mim_m3_1 w=48 l=48
XCN NG VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
* match MN1 MN2
* match MP1 MP2
* match MP3 MP4
* match MP5 MP6
* match MN3 MN4
* match MN5 MN6
* match MPO MPZ
* match MPOC MPZC
* match MNO MNZ
* match MNOC MNZC
* match MPF MPAB
* match MNF MNAB
* match MSN1 MSN2
* match MSP1 MSP2
.ends ccii_pos
