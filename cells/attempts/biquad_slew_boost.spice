* attempt: the biquad that samplechain.biquad closes on ccii_pos_slew_boost.spice and ccii_neg_slew_boost.spice
* model for the design of eqs. (9) to (11): f0 0.9581 MHz, Q 1.5475
* model after its correction: f0 1.0000 MHz, Q 0.7096
* ac 0: R1 11 x 1316.58 Ohm, R2 21 units, bandpass f0 0.9900 MHz, Q 0.7066, lowpass fit f0 0.6891 MHz, Q 0.9155
* ac 1: R1 11 x 1303.91 Ohm, R2 21 units, bandpass f0 1.0008 MHz, Q 0.7137, lowpass fit f0 0.6944 MHz, Q 0.9181
* predicted supply current: tt 262.7 uA, ss_cold_low 241.1 uA, ff_hot_high 274.6 uA
* design: C1 = C2 = 12 x 22.21 um, R1 = R3 = 11 and R2 = R4 = 21 units of 1.41 um x 4.455 um
.subckt biquad_class1a IIN VCM HP BP LP VDD VSS
* conveyors
XCCII0 VCM X0 X1 IB0 VDD VSS ccii_neg
XCCII1 BP X1 HP IB1 VDD VSS ccii_neg
XCCII2 HP X2 BP IB2 VDD VSS ccii_pos
XCCII3 BP X3 LP IB3 VDD VSS ccii_neg
XCCII4 LP X4 VCM IB4 VDD VSS ccii_pos
* bias
XBIAS IB0 IB1 IB2 IB3 IB4 VDD VSS bias_gen
* resistors
XR1_1 X2 R1_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR1_2 R1_1 R1_2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR1_3 R1_2 R1_3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR1_4 R1_3 R1_4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR1_5 R1_4 R1_5 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR1_6 R1_5 R1_6 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR1_7 R1_6 R1_7 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR1_8 R1_7 R1_8 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR1_9 R1_8 R1_9 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR1_10 R1_9 R1_10 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR1_11 R1_10 VCM VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR2_1 X3 R2_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR2_2 R2_1 R2_2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR2_3 R2_2 R2_3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR2_4 R2_3 R2_4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR2_5 R2_4 R2_5 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR2_6 R2_5 R2_6 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR2_7 R2_6 R2_7 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR2_8 R2_7 R2_8 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR2_9 R2_8 R2_9 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR2_10 R2_9 R2_10 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR2_11 R2_10 R2_11 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR2_12 R2_11 R2_12 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR2_13 R2_12 R2_13 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR2_14 R2_13 R2_14 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR2_15 R2_14 R2_15 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR2_16 R2_15 R2_16 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR2_17 R2_16 R2_17 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR2_18 R2_17 R2_18 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR2_19 R2_18 R2_19 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR2_20 R2_19 R2_20 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR2_21 R2_20 VCM VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR3_1 X1 R3_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR3_2 R3_1 R3_2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR3_3 R3_2 R3_3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR3_4 R3_3 R3_4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR3_5 R3_4 R3_5 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR3_6 R3_5 R3_6 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR3_7 R3_6 R3_7 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR3_8 R3_7 R3_8 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR3_9 R3_8 R3_9 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR3_10 R3_9 R3_10 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR3_11 R3_10 X4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR4_1 HP R4_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR4_2 R4_1 R4_2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR4_3 R4_2 R4_3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR4_4 R4_3 R4_4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR4_5 R4_4 R4_5 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR4_6 R4_5 R4_6 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR4_7 R4_6 R4_7 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR4_8 R4_7 R4_8 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR4_9 R4_8 R4_9 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR4_10 R4_9 R4_10 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR4_11 R4_10 R4_11 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR4_12 R4_11 R4_12 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR4_13 R4_12 R4_13 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR4_14 R4_13 R4_14 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR4_15 R4_14 R4_15 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR4_16 R4_15 R4_16 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR4_17 R4_16 R4_17 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR4_18 R4_17 R4_18 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR4_19 R4_18 R4_19 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR4_20 R4_19 R4_20 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XR4_21 R4_20 VCM VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRISO_1 IIN RISO_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRISO_2 RISO_1 RISO_2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRISO_3 RISO_2 RISO_3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRISO_4 RISO_3 RISO_4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRISO_5 RISO_4 RISO_5 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRISO_6 RISO_5 RISO_6 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRISO_7 RISO_6 RISO_7 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRISO_8 RISO_7 X0 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
* terminations of x0 and x4, whose followers need a resistive load to be stable
XRT0_1 X0 RT0_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT0_2 RT0_1 RT0_2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT0_3 RT0_2 RT0_3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT0_4 RT0_3 RT0_4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT0_5 RT0_4 RT0_5 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT0_6 RT0_5 RT0_6 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT0_7 RT0_6 RT0_7 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT0_8 RT0_7 RT0_8 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT0_9 RT0_8 RT0_9 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT0_10 RT0_9 RT0_10 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT0_11 RT0_10 RT0_11 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT0_12 RT0_11 RT0_12 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT0_13 RT0_12 RT0_13 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT0_14 RT0_13 RT0_14 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT0_15 RT0_14 RT0_15 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT0_16 RT0_15 RT0_16 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT0_17 RT0_16 RT0_17 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT0_18 RT0_17 RT0_18 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT0_19 RT0_18 RT0_19 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT0_20 RT0_19 RT0_20 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT0_21 RT0_20 RT0_21 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT0_22 RT0_21 VCM VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT4_1 X4 RT4_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT4_2 RT4_1 RT4_2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT4_3 RT4_2 RT4_3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT4_4 RT4_3 RT4_4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT4_5 RT4_4 RT4_5 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT4_6 RT4_5 RT4_6 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT4_7 RT4_6 RT4_7 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT4_8 RT4_7 RT4_8 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT4_9 RT4_8 RT4_9 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT4_10 RT4_9 RT4_10 VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
XRT4_11 RT4_10 VCM VSS sky130_fd_pr__res_high_po w=1.41 l=4.455
* capacitors
XC1_1 BP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1_2 BP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1_3 BP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1_4 BP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1_5 BP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1_6 BP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1_7 BP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1_8 BP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1_9 BP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1_10 BP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1_11 BP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1_12 BP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC2_1 LP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC2_2 LP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC2_3 LP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC2_4 LP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC2_5 LP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC2_6 LP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC2_7 LP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC2_8 LP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC2_9 LP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC2_10 LP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC2_11 LP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC2_12 LP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* lead across r3, bottom plates on x4, whose current reaches no z
XC3_1 X1 X4 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC3_2 X1 X4 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends biquad_class1a
