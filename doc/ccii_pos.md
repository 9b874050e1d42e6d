# ccii_pos

ccii_pos is the non-inverting second-generation current conveyor (K = +1) of the biquad. A complementary folded-cascode input stage drives a push-pull output whose class-AB bias is set by two floating sources (MPAB and MNAB) and their replicas. X is the follower's output and Z carries a cascoded copy of the output current. No capacitor is connected to X. The follower is compensated at the two output gate nodes, by a 48 um by 48 um MIM capacitor from PG to VDD and a 26 um by 26 um one from NG to VSS, so that no compensation current flows through the output devices that the Z copies mirror (section Compensation off X). A slew boost drives both gates while the follower's tracking error exceeds a dead zone (section Slew boost).

The netlist `cells/ccii_pos.spice` is written by `python3 -m samplechain.conveyor specs/biquad_class1a.toml ccii_pos OUT` and the layout by `python3 -m samplechain.layout.cell cells/ccii_pos.spice ccii_pos OUT.gds`. The sizer reads the saturation voltage of the output devices from the gm/ID table of the kit transistors at ss_cold_low (`samplechain/tables/gmid.csv`, measured at a drain-source voltage of 1 V) and takes the least number of 10 um fingers whose saturation voltage at the full-scale current plus the output quiescent current stays within 55 % of the headroom per device. This gives 30 um for the NMOS and 90 um for the PMOS output, copy and mirror devices. The PMOS needs 80.9 um by the table, one finger more than the 80 um that the earlier direct ngspice runs gave, because their diode-connected device sat at a larger drain-source voltage. It then measures the Z output resistance at ff_hot_high and refuses a design under 5 MOhm. Last, it runs the three conveyor testbenches on the schematic at every corner and refuses a design that misses the overshoot, conveyed X capacitance, Z noise or quiescent-current row. The lag row is open (section Compensation off X), so its worst value is written into the netlist header instead of being refused.

## Ports

| port | direction | use |
|---|---|---|
| Y | input | high-impedance voltage input |
| X | input/output | follower output and current input |
| Z | output | current output, K = +1 |
| IB | input | 10 uA bias current, drawn from VDD into the cell |
| VDD | supply | 3.0 V to 3.6 V |
| VSS | supply | ground and substrate |

## Testbenches

Every bench feeds IB with 10 uA and holds VCM at 1.5 V. ccii_pos takes two positions in the filter, the integrator CCII2, whose X drives R1, and the follower CCII4, whose X drives R3 and the termination RT4 to VCM (Biquad sizing, section Terminations and lead capacitor). The resistors are 13.26 kOhm at C = 12 pF, and where the speed is measured each position has 0.3 pF of wiring at X. The sample-and-hold is driven by a buffer of its own from the lowpass node, so no 1 pF switch load sits on an X node.

| bench | figures |
|---|---|
| `benches/ccii_pos_dc.sp` | quiescent current; B at VCM and at VCM +/- 0.75 V, Rx and K from the small-signal transfer at 1 Hz; Rz at both ends of the Z window; K at +/-55 uA over the Z window |
| `benches/ccii_pos_step.sp` | overshoot of a 50 mV step at Y, phase lag of Vx/Vy at 1 MHz and conveyed X capacitance at X2 and at X4 with its termination, and the worst of each |
| `benches/ccii_pos_noise.sp` | Z output noise current from 1 kHz to 1 MHz with Z held at VCM and read through a zero-volt source, and its spot densities at 1 kHz, 10 kHz, 100 kHz and 1 MHz |

Each position's load sits behind a zero-volt source that reads the load current Iload. The conveyed X capacitance is Cx = Im((Iz - K Iload) / (K Vx)) / omega at 1 MHz, where K is the conveyed transfer that a unit current forced into X gives at the same frequency. It is the capacitance whose current the output stage delivers beside the load current, so that the Z copies convey it. The wiring capacitance of the position is part of the load and stays out of Cx.

The overshoot is the peak over the final value, or the swing left between 2.5 us and 2.9 us if that is larger, so a follower that still rings 1.5 us after the step cannot pass on a lucky final value. The noise bench returns to the sparse solver for its noise analysis, because the KLU solver that the configuration selects for the extracted netlists has none.

## Figures

The figures of both conveyors after extraction at every corner are in the conveyor datasheet (`doc/conveyors.md`), generated from the sign-off run. The least Z output resistance in the schematic is 351 MOhm at ff_hot_high (sizer run, written in the netlist header).

## Miller compensation of step 2

The cell of step 2 was Miller-compensated by two 25 um by 25 um MIM capacitors from the output gates to X, each in series with a triode transistor (MRP and MRN) that moved the right-half-plane zero into the left half-plane. It is superseded by the compensation off X (next section), and this section is its record.

The lag row asks for a closed-loop bandwidth of about 30 MHz, because the lag of a follower whose loop crosses unity at fu is close to f/fu radians. The output and copy devices are sized for the full-scale current of 55 uA at 0.2 V of saturation voltage and L = 2 um, so each output gate carries 0.3 pF to 0.5 pF, while the output quiescent current, which sets their transconductance, is held near 5 uA by the Z noise row. The second pole of the loop therefore stays near 20 MHz, and a unity-gain crossover above about 7 MHz leaves too little phase margin for the overshoot row at some corner.

Four compensations were simulated on the schematic with the three testbenches (`python3 -m samplechain.conveyor --characterise NETLIST`, netlists in `cells/attempts/`). The figures below are the least and greatest over tt, ss_cold_low and ff_hot_high.

| compensation | overshoot | lag at 1 MHz | Z noise | quiescent current at tt |
|---|---|---|---|---|
| step 1 cell, 16 um by 16 um Miller capacitors at the output gates | 28 % to 39 % | 8.7 to 11.1 degrees | 3.45 to 4.50 nArms | 34.2 uA |
| 8 um by 8 um capacitors from X into the folded-cascode sources (`ccii_pos_indirect`) | oscillates near 20 MHz, over 100 % | 2.1 to 3.5 degrees | 3.27 to 3.82 nArms | 30.6 uA |
| input tails at 12 uA, 12 um by 12 um Miller capacitors with triode resistors (`ccii_pos_wide_input`) | oscillates, 99 % to 120 % | 1.7 to 3.1 degrees | 3.51 to 4.08 nArms | 44.0 uA |
| input tails at 6 uA, 25 um by 25 um Miller capacitors with triode resistors (the cell) | 0 % to 2.0 % | 11.6 to 16.9 degrees | 3.30 to 3.84 nArms | 30.6 uA |

The cell keeps the overshoot, noise and current rows and gives up the lag. Compensation into the folded-cascode sources removes the right-half-plane zero, but the cascodes carry only about 1.7 uA, so their source impedance in series with the capacitor forms a complex pole pair near 20 MHz. Doubling the input tails halves the lag and the first-stage noise, but the quiescent current exceeds its row and the loop still oscillates at every corner. The crossover frequency also moves widely over the corners, because the input pairs run in weak inversion, where gm falls with temperature, so the lag is worst at ff_hot_high and the overshoot at ss_cold_low.

The output cascodes are short (PMOS L = 1 um, NMOS L = 2 um) to keep their poles above the crossover. K at +/-55 uA stays within its limits after extraction with the NMOS cascode at 2 um. The triode resistors were set from runs of the step testbench on the extracted netlist of the drawn cell with their widths varied. The NMOS side (W = 1 um, L = 2 um) sets the overshoot at ff_hot_high and the PMOS side (W = 1.3 um, L = 1 um) the overshoot at ss_cold_low.

## Compensation off X

Every capacitance on X draws its current through the output devices, so the Z copies convey it and each integrator of the biquad becomes 1/(s R C) + Cx/C (design review, finding R19). The Miller capacitors of the step 2 cell made Cx 2.3 pF to 2.9 pF, against the row ccii_pos_cx of 0.12 pF. The cell is therefore compensated at internal nodes only. Each output gate returns to its own rail through a MIM capacitor, 48 um by 48 um from PG to VDD and 26 um by 26 um from NG to VSS. The floating sources and their replicas are 1 um long, with the replica widths set for about 4.6 uA of output quiescent current at tt, and the folded cascodes are 1 um long. Cx is left with the drain junctions of the output cascodes, the gates of the X-side input pair and the wiring of the X net.

The first cell of this kind, `cells/attempts/ccii_pos_rail.spice`, had 36 um and 20 um capacitors. Three more attempts without a capacitor on X were simulated on the schematic beside it (`python3 -m samplechain.conveyor --characterise` on each netlist). The figures are those of tt, ss_cold_low and ff_hot_high.

| netlist | change | overshoot | lag at 1 MHz | Cx | Z noise | quiescent current at tt |
|---|---|---|---|---|---|---|
| `ccii_pos_half_output` | 24 um capacitors through triode lead resistors, output devices and replicas at half width, 8 uA folding branch | 0.5 %, 10.6 %, 1.9 % | 12.0, 9.4, 15.7 degrees | 0.063 to 0.067 pF | 2.63 to 3.45 nArms | 28.7 uA |
| `ccii_pos_rail_lead` | 24 um capacitors through triode lead resistors, floating sources and folded cascodes of the Miller cell | 11.8 %, 48.9 %, 1.5 % | 5.5, 3.9, 7.6 degrees | 0.074 to 0.078 pF | 3.27 to 3.82 nArms | 30.6 uA |
| `ccii_pos_rail_small` | `ccii_pos_rail` with 28 um (PG) and 14 um (NG) capacitors | 15.7 %, 21.8 %, 8.9 % | 5.0, 4.3, 6.1 degrees | 0.074 to 0.079 pF | 3.15 to 3.87 nArms | 30.3 uA |
| `ccii_pos_rail` | 36 um (PG) and 20 um (NG) capacitors | 2.5 %, 6.2 %, 0 % | 7.0, 5.9, 8.6 degrees | 0.075 to 0.079 pF | 3.16 to 3.87 nArms | 30.3 uA |

Half-width output devices also take K at +/-55 uA out of its row (0.9731 at ss_cold_low), because the copies leave saturation at the ends of the Z window. A lead resistor in series with each capacitor raises the overshoot, because the gate capacitance of the output devices (about 0.7 pF at PG) forms a pole with it just above its zero.

With the gate nodes returned to the rails, the output stage runs open inside the loop, and its gain is the output transconductance times the load. Loop-gain runs on `ccii_pos_rail` (feedback broken at the X-side input gates by a 1 GH choke and a 1 F coupling capacitor, 13.26 kOhm and 0.3 pF at X) give the crossover at 11.8 MHz, 14.4 MHz and 9.1 MHz with 57, 50 and 65 degrees of phase margin, and |L| of 8.0, 9.2 and 6.5 at 1 MHz, at tt, ss_cold_low and ff_hot_high. The lag of a follower whose loop gain is close to -90 degrees at 1 MHz is about 1/|L| radians, so 2 degrees needs |L| of about 29 and a crossover near 29 MHz. At ss_cold_low the loop phase is -150 degrees at 20 MHz and about -178 degrees at 30 MHz. The load pole (13.26 kOhm with 0.3 pF of wiring and about 0.08 pF of the cell, near 31 MHz) takes about 45 degrees of that, and the floating sources, folded cascodes and output cascodes most of the rest (-123 degrees at 20 MHz with the wiring removed). The lag row is therefore out of reach with the compensation at internal nodes alone.

After extraction (rail-capacitor sign-off) `ccii_pos_rail` gives an overshoot of 12.0 %, 19.5 % and 4.9 %, a lag of 7.0, 5.8 and 8.8 degrees, Cx of 0.135, 0.139 and 0.132 pF and B of 1.00001 at VCM + 0.75 V at tt. The X net carries about 54 fF of wiring, and the wiring resistance in series with the capacitors adds to the overshoot (lumped wiring capacitances alone give 8.4 % at ss_cold_low in the schematic). With the capacitors of the extracted netlist set to 42 um and 26 um the overshoot is 2.8 %, 8.2 % and 0 % and the lag 8.8, 7.2 and 11.2 degrees, and with 48 um and 26 um 0 %, 3.2 % and 0 % with 9.5, 7.7 and 12.0 degrees. The bounding box is 133.3 um by 38.7 um (5,163 um2), because the capacitors need 3.4 pF against the 2.5 pF of the Miller pair.

An open output stage has a high output impedance above the loop's crossover, so a follower compensated this way is stable only into a load that is resistive at high frequency. In the biquad, X1 (CCII1) and X4 (CCII4) face each other through R3, and the biquad built from `ccii_pos_rail` and `ccii_neg_rail` falls into a rail-to-rail oscillation near 700 kHz at every input amplitude, grown to 1.6 V away from VCM at X1 and X4 within 0.5 us from a 1 nA input (rail-capacitor biquad runs). With 13.26 kOhm from X4 to VCM the oscillation stops and the lowpass THD at tt is -45.5 dB, and with a second 13.26 kOhm from X0 to VCM it is -50.4 dB. X4's current reaches no Z in use, so a termination there costs the filter only the extra output current of CCII4. The biquad therefore carries a termination at X4 (Biquad sizing, section Terminations and lead capacitor), and the step bench loads X4 with R3 and the termination.

The cell has the 48 um and 26 um capacitors at which the extracted netlist of `ccii_pos_rail` met the overshoot row (the same netlist as `cells/attempts/ccii_pos_rail_large.spice`). On the schematic, with the benches of the Miller cell (no termination at X4), it gives an overshoot of 0 %, 0.002 % and 0 %, a lag of 9.6, 8.0 and 11.9 degrees, Cx of 0.077 pF to 0.081 pF, Z noise of 3.17 to 3.87 nArms and 30.3 uA at tt. In the terminated-position runs, the drawing before the tail joint of section Layout gave, after extraction and with 13.26 kOhm from X4 to VCM:

- Cx of 0.164 pF, 0.168 pF and 0.161 pF, of which the X net's wiring is 63 fF (9.5 fF of it to Z);
- an overshoot of 0 %, 2.67 % and 0 %;
- a lag of 9.9, 8.1 and 12.6 degrees at X2, and 18.4, 15.1 and 23.0 degrees at the terminated X4;
- Z noise of 3.46, 3.20 and 3.89 nArms;
- B of 1.0000007 at VCM + 0.75 V at tt, over the B row, as with `ccii_pos_rail`. The tail joint of section Layout brings it to 0.9999877.

The termination halves the load at X4, and with it the gain of the open output stage and the loop gain at 1 MHz, so the lag at X4 doubles.

`cells/attempts/ccii_pos_rail_feedforward.spice` adds a 22 um by 22 um MIM capacitor (0.98 pF) from Y to FP1, the X-side folding node of the NMOS pair. Its current reaches both output gates through the folded mirror, with the sign of the Y-side input, so it feeds Y forward past the gate-node pole. On the schematic, with the benches of the Miller cell, it gives an overshoot of 3.5 %, 6.0 % and 1.0 %, a lag of 6.6, 5.0 and 8.8 degrees, Cx of 0.076 pF to 0.080 pF and Z noise of 3.19 to 3.91 nArms. The capacitor loads Y with about 1 pF. At CCII2, Y is the highpass node V1, whose other load is R4 alone (18.76 kOhm), so it puts a pole near 8.5 MHz on V1, about 6.7 degrees at 1 MHz, as much lag as it removes from the follower. Probes with an ideal capacitor from Y to FN1, the X-side folding node of the PMOS pair, ring instead (42 % to 45 % overshoot with 0.6 pF at tt and ss_cold_low).

Across these attempts the lag at 1 MHz stays at 5 degrees or more at the worst corner, for the reason given above: the load pole near 31 MHz bounds the crossover of an open output stage. What this lag does to the filter is described in Biquad sizing, section Terminations and lead capacitor. The figures of the cell after extraction at every corner are in the conveyor datasheet.

## Slew boost

The output gates are slow nodes. The folded stage moves them with at most about 12 uA, while PG carries 6 pF to 11 pF (the compensation capacitor and the output and copy gates). At f0 the follower's tracking error is its swing times its lag, and near 0.3 V of swing it leaves the linear range of the weak-inversion input pairs. The effective transconductance then falls with amplitude and the lag grows. In the biquad, whose Q takes up part of the followers' lag, the damping then turns negative, and without the boost the filter falls into a rail-to-rail oscillation near 0.8 MHz after power-up or a large input (Biquad sizing, sections Power-up and In-band burst).

A second, small complementary pair on X and Y (MSN1 and MSN2 on a 2 uA tail MNTS, MSP1 and MSP2 on a 2 uA tail MPTS) drives both gates while the follower slews. The X-side device of each pair draws its current from a rectifier node, and the Y-side device returns to the opposite rail. At RX a PMOS source MPTH of 1.15 uA supplies MSN1, so the diode MPD conducts only while MSN1 takes more than 57 % of its tail, which happens when X stands above Y by the dead zone. MPD is mirrored thirty times into PG and into NG (MPBP and MPBN), which lifts both gates and pulls X down. RPX does the same for X below Y, with the NMOS sink MNTH, the diode MND and the outputs MNBP and MNBN, which pull both gates down. Both gates are driven together, because the floating sources hold them a fixed voltage apart. The boost devices are 0.5 um long, because the rectifier nodes must swing several hundred millivolts with a fraction of a microampere before the mirrors conduct.

At rest MNTH holds RPX in triode, about 0.19 V above VSS, where 0.5 um NMOS devices conduct at 125 °C. With their sources on VSS and 10 um wide, MNBP and MNBN leak about 30 nA into the gates at ff_hot_high, and the leakage follows RPX, which moves with Y; B at VCM + 0.75 V is then 1.000155 on the schematic, over the B row (slew-boost cell runs). MND, MNBP and MNBN therefore return to VSN, which the diode MNVS (80 um by 0.5 um, eight fingers) holds above RPX on the current of MPVI at rest, and which rises with the boost current. The diode's voltage falls with temperature, so at -40 °C it holds VSN at 0.70 V, and RPX must rise that much further before the pull side conducts. The PMOS side returns to VDD, because its outputs leak less than 1 nA at rest.

The dead zone does not hold against the offsets of the boost's own devices and of the follower in every die. Over 30 fixed-seed mismatch samples of the cell at tt the edges of the dead zone have a standard deviation of 12.9 mV (pull) and 21.9 mV (push), and the least edges are 6.3 mV and 20.4 mV (boost mismatch runs). The sense pairs set most of that spread, and the current ratio of each threshold source to its tail the rest. Where the offsets exceed the dead zone, the rectifier of that side conducts at rest, and the boost's gain, thirty times the sense pair's transconductance at each gate, changes the follower's gain and phase at f0 and moves the filter's poles. The own row boost_rest, a stretch row because the locked pending list holds no row for a new biquad row while the biquad has no layout, holds the gate drive of every rectifier diode in the biquad at rest, RPX - VSN for MND and VDD - RX for MPD, at 0.6 V or less in the 30 mismatch samples at tt, where without mismatch the diodes conduct 4 nA at 0.55 V (MND) and 0.67 V (MPD). On the conveyor schematics the greatest drive is 0.584 V, MND of XCCII1 in sample 1 (boost-rest sign-off). With the extracted conveyors two samples miss the row (extracted mismatch runs). In sample 1 MND of XCCII2 has 0.662 V, and the bandpass gives Q 0.398 at 1.050 MHz. In sample 25 MND of XCCII3 has 0.606 V, with Q 0.728 at 1.035 MHz. The boost can therefore conduct at rest in a mismatched die and move Q and f0, and the row q_mismatch stays open.

| quantity | value |
|---|---|
| dead zone, X below Y (pull) and X above Y (push), where the diode current reaches 4 nA | 28 mV and 59 mV at tt, 27 mV and 55 mV at ss_cold_low, 28 mV and 59 mV at ff_hot_high |
| rectified current at 150 mV of error, tt | 0.72 uA (pull) and 0.43 uA (push) in the diode, thirty times that at each gate |
| greatest boost current at each gate, from the mirror ratios | 25.5 uA (2 uA less 1.15 uA, times 30) |
| RPX and VSN at rest | 0.188 V and 0.503 V at tt, 0.186 V and 0.700 V at ss_cold_low, 0.197 V and 0.243 V at ff_hot_high |
| MPVI at rest | 0.165 uA, 0.180 uA and 0.147 uA |
| boost output current at rest, ff_hot_high | 0.50 nA and 0.16 nA (MNBP, MNBN), 0.39 nA and 0.88 nA (MPBP, MPBN) |

The figures are those of the schematic with X driven by a voltage source and Y at 1.5 V (dead zone and rectified current) and with X loaded by 13.26 kOhm to VCM (rest), from the threshold cell runs. After extraction B at VCM + 0.75 V is 0.999988 to 0.999991 in ccii_pos and 0.999991 to 0.999997 in ccii_neg over the corners (threshold sign-off, conveyor datasheet). With the boost the biquad reaches its normal state after every power-up ramp and after the in-band burst on the schematic at the three corners, and with the extracted conveyors at every crossing run (Biquad sizing, section Crossings). It does not keep the filter linear while a half-scale tone at 0.99 MHz plays (Biquad sizing, section In-band burst).

## Conveyed X capacitance and area

After extraction Cx has two parts: the devices on X (the drain junctions of the output cascodes and the gates of the X-side input pair, with their contacts and strips) and the metal of the X net. With every extracted capacitance at X removed, the extracted cells give 0.092, 0.096 and 0.089 pF (ccii_pos) and 0.092, 0.096 and 0.090 pF (ccii_neg) at tt, ss_cold_low and ff_hot_high (X capacitance strip). The devices alone therefore meet the 0.12 pF row, and the wiring capacitance of the X net, 56 fF in ccii_pos and 63 fF in ccii_neg, is conveyed almost whole. X joins devices of both regions, the X-side output cascodes and the X-side input pair in the NMOS region and in the PMOS region, and in ccii_neg its pins span about 60 um by 65 um. The row would need the X wiring cut to about 22 fF. Three drawings were tried on both cells (X wiring runs). The figures are Cx at tt, ss_cold_low and ff_hot_high, the worst over each cell's biquad positions, after extraction. The first row is the R19 repair sign-off.

| drawing | ccii_pos Cx (pF) | ccii_neg Cx (pF) | ccii_pos area | ccii_neg area |
|---|---|---|---|---|
| the R19 repair drawing, X widened like the supplies | 0.164, 0.168, 0.161 | 0.169, 0.172, 0.167 | 6,818 um2 | 11,622 um2 |
| only the supplies widened (the drawing before the slew boost, supplies-widened sign-off) | 0.155, 0.159, 0.153 | 0.158, 0.162, 0.156 | 6,818 um2 | 11,622 um2 |
| the same, and X routed ahead of every other net | 0.154, 0.158, 0.151 | 0.156, 0.160, 0.154 | 6,818 um2 | 11,622 um2 |
| the same, and the chains with an X device placed at the facing edges of the two regions | 0.145, 0.149, 0.142 | 0.144, 0.147, 0.142 | 7,215 um2 | 11,824 um2 |
| the committed drawing, with the slew boost (slew-boost sign-off) | 0.143, 0.147, 0.140 | 0.163, 0.166, 0.161 | 7,234 um2 | 11,931 um2 |

The drawer's changes for the last two are `cells/attempts/layout_x_first.patch` and `cells/attempts/layout_x_facing.patch`. Routing X first leaves its length as it was, because the length is set by where its pins stand and not by detours. Placing the X chains at the facing edges cuts about 13 fF but leaves the X-side and Z-side devices of each matched chain far apart in x, and it costs 397 um2 in ccii_pos and 202 um2 in ccii_neg, while it raises the overshoot of ccii_neg at X0 from 24.7 % to 25.7 % at ss_cold_low. Neither reaches 0.12 pF, and the facing placement is not committed.

The bounding box is set by the compensation capacitors. Without them the devices and their rings took 2,832 um2 in ccii_pos and 4,306 um2 in ccii_neg before the slew boost, and the capacitor plates add 2,980 um2 and 5,392 um2, so neither cell fits its row (4,500 um2 and 5,500 um2) however the two are packed. Three ways out were tried:

| attempt | ccii_pos area | ccii_neg area | what fails |
|---|---|---|---|
| smaller capacitors, `ccii_pos_rail_small` and `ccii_neg_rail_small` (28 um and 14 um, 24 um and 14 um) | 4,325 um2 | 5,327 um2 | overshoot 15.7 % to 21.8 % and 85.7 % to 317 % on the schematic |
| capacitors through triode lead resistors, `ccii_pos_rail_lead` and `ccii_neg_rail_lead` | 4,909 um2 | 9,986 um2 | overshoot 1.5 % to 48.9 % and 28.2 % to 38.6 % on the schematic |
| the committed capacitors over the cell's own devices (`cells/attempts/layout_caps_over.patch`) | 3,836 um2 | 6,792 um2 | metal 3 over the transistors, which the MIM array of the biquad needs |

The areas of the first two are the drawer's plan of those netlists. The third is drawn, DRC and LVS clean after extraction, with Cx of 0.158, 0.161 and 0.155 pF (ccii_pos) and 0.151, 0.155 and 0.149 pF (ccii_neg) with the supplies alone widened (X wiring runs). It breaks the layout rule of samplechain-sizer architecture, section Conveyor cell, that metal 3 and above stay free over the transistors so that the capacitor array of C1 and C2 can lie over the conveyors. The MIM of the whole biquad shows why the rule cannot simply be dropped: the array of 140 um by 140 um (19,600 um2) and the compensation capacitors of two ccii_pos and three ccii_neg (22,136 um2) need about 41,700 um2 of plate, more than the biquad's area row of 40,000 um2. The area rows are therefore out of reach while the compensation holds the overshoot row with this much capacitance.

## Layout

All PMOS share one N-well inside one N-tap ring, and all NMOS sit in one P-tap ring, with the devices abutted at the diffusion and poly spacing rules. Matched groups (the input pairs, the folded sources and cascodes, the floating sources, the output and copy pairs and their cascodes) are interdigitated with a dummy finger at each end, whose gate and diffusions are tied to one net. Routing uses local interconnect, metal 1 and metal 2 only, so metal 3 and above stay free over the transistors. The two compensation capacitors stand at one end of the cell, and the ports are labelled on metal 1 or metal 2 at the cell edge. The gates of the input pair on the X side are joined to the X port by a wire of their own, so that the output current does not flow through the path that the follower senses. No via or contact may join that wire to the rest of X away from the port, and the drawer refuses a layout in which one does, because such a joint made B exceed 1 after extraction. For the same reason the supplies are drawn as a star. The sources of the output and copy devices (and of the mirrors in ccii_neg) reach the VDD and VSS ports on a strap of their own, and the tap rings, which carry the bodies of every device, join the port apart from that strap together with the sources of the input, tail, folded and bias devices. The load current therefore never flows through metal that a quiet device shares. Only the supplies are widened past their drawn wires. X and Z stay at the routing width, because the metal that widening adds to X is capacitance that the Z copies convey. The tail device of each input pair joins the pair at its middle source strip, by a wire of its own, so that its current reaches the X-side and the Y-side fingers through equal resistance. Joined at an outer strip, as the router first drew it, the tail fed the Y fingers through less metal, and the change of the tail current with Y split unevenly between the halves: B reached 1.0000007 at VCM + 0.75 V at tt after extraction in ccii_pos and 1.0000015 in ccii_neg.

The bounding box is 7,234 um2 with the slew boost, and was 6,818 um2 without it, against 5,171 um2 for the Miller cell, because the compensation capacitors need 6.0 pF of MIM against the 2.5 pF of its Miller pair. DRC (Magic and KLayout), LVS and extraction pass (threshold sign-off).
