# ccii_neg

ccii_neg is the inverting second-generation current conveyor (K = -1) of the biquad. It takes three positions in the filter: the input buffer CCII0, the summer CCII1 and the integrator CCII3. Its follower, its class-AB output stage, its slew boost and its Z copies are those of ccii_pos (see the ccii_pos datasheet), with larger compensation capacitors from the output gates to the rails: 64 um by 64 um from PG to VDD and 36 um by 36 um from NG to VSS (section Compensation off X). Both copies are then turned round by one more cascoded mirror pair. The PMOS copy MPZ feeds the NMOS mirror MNM and MNZM, and the NMOS copy MNZ feeds the PMOS mirror MPM and MPZM. Only the two mirror outputs reach Z, each through its cascode (MNZMC and MPZMC). The mirrors are of the wide-swing kind, with the bottom gates taken from the drain of the input cascode, and every mirror device has the width, length and finger count of the copy that feeds it, so the Z window is the same as that of ccii_pos.

The netlist `cells/ccii_neg.spice` is written by `python3 -m samplechain.conveyor specs/biquad_class1a.toml ccii_neg OUT` and the layout by `python3 -m samplechain.layout.cell cells/ccii_neg.spice ccii_neg OUT.gds`. The sizer takes the output, copy and mirror widths from the gm/ID table of the kit transistors at ss_cold_low (the least whole number of 10 um fingers whose saturation voltage at the full-scale current plus the quiescent current stays within 55 % of the headroom per device). It refuses a design whose Z output resistance at ff_hot_high is under 5 MOhm, runs the three ccii_neg testbenches on the schematic at every corner and refuses a design that misses the conveyed X capacitance or quiescent-current row. The overshoot row (for the input buffer position), the lag row and the Z noise row are open, and their worst values are written into the netlist header.

## Ports

| port | direction | use |
|---|---|---|
| Y | input | high-impedance voltage input |
| X | input/output | follower output and current input |
| Z | output | current output, K = -1 |
| IB | input | 10 uA bias current, drawn from VDD into the cell |
| VDD | supply | 3.0 V to 3.6 V |
| VSS | supply | ground and substrate |

## Testbenches

Every bench feeds IB with 10 uA and holds VCM at 1.5 V. Each position loads X as it is loaded in the filter at C = 12 pF, and the row of the cell is taken at the worst of its positions.

| position | load at X |
|---|---|
| X0, input buffer | 10 kOhm isolation resistor to the sensor, 1 pF in parallel with 10 MOhm to VCM, and the termination RT0 of 26.52 kOhm to VCM |
| X1, summer | R3 = 13.26 kOhm to VCM and 0.3 pF |
| X3, integrator | R2 = 18.76 kOhm to VCM and 0.3 pF |

| bench | figures |
|---|---|
| `benches/ccii_neg_dc.sp` | quiescent current; B at VCM and at VCM +/- 0.75 V with R3 at X; Rx and the magnitude of K from the small-signal transfer at 1 Hz; Rz at both ends of the Z window; K at +/-55 uA over the Z window |
| `benches/ccii_neg_step.sp` | overshoot of a 50 mV step at Y, phase lag of Vx/Vy at 1 MHz and conveyed X capacitance at each position (`overshoot_x0`, `lag_x1`, `cx_x3` and so on) and the worst of each |
| `benches/ccii_neg_noise.sp` | Z noise current from 1 kHz to 1 MHz at each position and its worst; spot densities at 1 kHz, 10 kHz, 100 kHz and 1 MHz at X1 |

B is measured with R3 alone, the least resistance of the three positions, because the largest load current gives the largest departure from 1. K is printed as a magnitude, so a conveyor of the wrong sign reads -1 and fails its row. Cx is read at every position as in ccii_pos, Im((Iz - K Iload) / (K Vx)) / omega at 1 MHz with the load current read behind a zero-volt source, so the wiring and the sensor stay out of it. It contains the Miller capacitors, the drain capacitance of the output cascodes and the gates of the X-side input pair, all of whose currents the output stage delivers and the copies convey. The noise bench switches the load of one instance between the positions with `alterparam`, because three instances of the extracted cell made the sparse solver's noise analysis about three times slower.

## Figures

The figures of both conveyors after extraction at every corner are in the conveyor datasheet (`doc/conveyors.md`), generated from the sign-off run. In the schematic (`cells/ccii_neg.figures.toml`, written by the sizer), the quiescent current at tt is 39.5 uA against 43.0 uA predicted from the mirror ratios, and the least Z output resistance at ff_hot_high is 351 MOhm (sizer run, netlist header).

## Miller compensation of step 2

The cell of step 2 was Miller-compensated from the output gates to X (ccii_pos datasheet, section Miller compensation of step 2). It is superseded by the compensation off X (next section), and this section is its record.

The X0 position set the compensation. Its load carries almost no DC current, so the output stage's small-signal conductance is low and the second pole of the follower loop sits lower than with a resistive load, while the sensor's 1 pF through 10 kOhm adds load capacitance near the crossover. With the compensation of ccii_pos (25 um by 25 um Miller capacitors, triode resistors of 1 um and 2 um), the X0 step overshoots 14 % at tt and 32 % at ff_hot_high in the schematic, while X1 and X3 stay under 4 %. ccii_neg therefore has 30 um by 30 um Miller capacitors and longer triode resistors (PMOS 1.3 um, NMOS 2.6 um), which meet the overshoot row in the schematic at the price of about 5 degrees more lag.

After extraction the X0 overshoot rises at ss_cold_low and ff_hot_high. The step bench was run on the extracted netlist of an earlier drawing of the cell, and two settings again on the extracted netlist of the drawing that was signed off, with the capacitors and the triode lengths changed in the netlist. None of the settings met 10 % at both corners.

| Miller capacitors | triode lengths, PMOS and NMOS | X0 overshoot, ss_cold_low | X0 overshoot, ff_hot_high | lag at 1 MHz |
|---|---|---|---|---|
| 30 um | 1.3 um, 2.6 um (the cell's values) | 22.8 % | 16.6 % | 14.4 to 24.2 degrees |
| 34 um | 1.3 um, 2.6 um | 17.3 % | 5.6 % | 16.4 to 29.1 degrees |
| 34 um | 1.15 um, 2.6 um | 12.7 % | 8.2 % | 17.0 to 29.4 degrees |
| 34 um | 1.15 um, 2.3 um | 10.0 % | 11.2 % | 17.3 to 29.5 degrees |
| 32 um | 1.1 um, 2.6 um | 13.7 % | 14.1 % | 16.2 to 27.0 degrees |
| 30 um, signed-off drawing (the cell) | 1.3 um, 2.6 um | 22.7 % | 14.0 % | 13.9 to 23.6 degrees |
| 34 um, signed-off drawing | 1.15 um, 2.6 um | 13.0 % | 5.9 % | 16.5 to 28.6 degrees |
| 34 um, signed-off drawing | 1.15 um, 2.3 um | 10.01 % | 8.8 % | 16.7 to 28.7 degrees |

The ss_cold_low overshoot falls with a shorter PMOS resistor and the ff_hot_high overshoot with a longer NMOS one, as in ccii_pos, but the larger capacitors that both need add 5 degrees of lag at X1 and X3, which sit inside the filter loop. The input buffer sits outside the loop, and its ringing lies near the follower's crossover, far above f0, so the cell keeps the 30 um capacitors and the overshoot row stays open for the X0 position.

## Compensation off X

The Miller capacitors of step 2 made Cx 3.4 pF to 3.7 pF, against the row ccii_neg_cx of 0.12 pF. The first cell without a capacitor on X (`cells/attempts/ccii_neg_rail.spice`) took the compensation of `ccii_pos_rail` (ccii_pos datasheet, section Compensation off X) with 52 um by 52 um from PG to VDD and 30 um by 30 um from NG to VSS, because the position X3 drives 18.76 kOhm and so has the highest loop gain of the resistive positions. On the schematic it gives Cx of 0.078 pF to 0.082 pF, Z noise of 3.90 to 4.58 nArms, an overshoot of 0 % at X1 and 1.3 %, 4.7 % and 0 % at X3, and a lag at X1 of 11.0, 9.0 and 13.7 degrees at tt, ss_cold_low and ff_hot_high. The input buffer position X0 rings with 79 % to 100 % overshoot. Its load is the sensor's 1 pF behind 10 kOhm, which is capacitive from about 16 kHz to 16 MHz, so with the gate nodes returned to the rails the loop holds two integrations up to the crossover. Three attempts show that no capacitor size holds X0 and X3 together (figures at tt, ss_cold_low and ff_hot_high, worst position).

| netlist | change | overshoot | lag at 1 MHz | Cx |
|---|---|---|---|---|
| `ccii_neg_rail_pos_caps` | 36 um (PG) and 20 um (NG), the capacitors of ccii_pos_rail | 81.1 %, 88.5 %, 79.1 % | 7.0, 5.9, 8.6 degrees | 0.076 to 0.081 pF |
| `ccii_neg_rail_small` | 24 um and 14 um | 87.8 %, 317 %, 85.7 % | 4.3, 3.7, 5.4 degrees | 0.075 to 0.080 pF |
| `ccii_neg_rail_lead` | 56 um and 34 um, each through a triode lead resistor of 2 um by 1 um | 30.2 %, 28.2 %, 38.6 % | 10.0, 6.6, 13.3 degrees | 0.080 to 0.083 pF |

After extraction (rail-capacitor sign-off) X0 oscillates at tt and ss_cold_low, X3 overshoots 11.6 %, 18.4 % and 5.0 %, Cx is 0.149 pF to 0.155 pF, the Z noise 4.02 to 4.65 nArms, and the bounding box 134.1 um by 68.5 um (9,190 um2). With 13.26 kOhm from X0 to VCM, the termination that also stops the biquad's oscillation (ccii_pos datasheet, section Compensation off X), the schematic X0 overshoot falls to 1.3 %, 2.9 % and 0 %.

The cell takes the X0 termination into its step bench, and larger capacitors for X3. In the terminated-position runs, the extracted netlist of `ccii_neg_rail`, with 13.26 kOhm at X0 and the capacitors changed in the netlist, gave these overshoots at tt, ss_cold_low and ff_hot_high (KLU solver, as the sign-off configuration selects; the sparse solver took hours on the same decks):

| capacitors | X0 | X3 |
|---|---|---|
| 52 um and 30 um | 4.6 %, 7.7 %, 1.5 % | 11.6 %, 17.8 %, 4.9 % |
| 64 um and 36 um (the cell) | 0 %, 1.4 %, 0 % | 1.3 %, 6.1 %, 0 % |

The cell, drawn with 64 um and 36 um, overshoots 4.9 % at worst after extraction with 13.26 kOhm at X0. The biquad's noise row then sets the termination at twice that (Biquad sizing, section Terminations and lead capacitor), and with 26.52 kOhm the X0 step overshoots 16.7 % at ss_cold_low in the schematic. The overshoot row stays open for that position. On the schematic the cell's lag at 1 MHz is 7.6, 13.6 and 9.9 degrees at X0, X1 and X3 at tt (`cells/ccii_neg.figures.toml`) and reaches 17.0 degrees at ff_hot_high (netlist header). The figures after extraction at every corner are in the conveyor datasheet.

## Z noise

The Z noise is 4.01 to 4.63 nArms over the corners after extraction, against a limit of 4.0 nArms (conveyor datasheet). The study below was made on the Miller cell of step 2, whose output stage is the same. Each mirror device adds the drain noise of a device at the output quiescent current of about 5 uA, so the Z current carries the noise of four NMOS devices (MNO, MNZ, MNM, MNZM) and four PMOS devices where ccii_pos carries two of each. At tt each NMOS of the output path gives 1.5 nArms (1.2 nArms white and 0.9 nArms flicker) and each PMOS 0.8 nArms (ngspice noise contributions at X1, in the schematic as it was before the output widths were taken from the gm/ID table, with 80 um PMOS devices). The white part of these eight devices alone puts the 1 MHz density near 3.7 pA/rtHz at tt and 4.0 pA/rtHz at ff_hot_high. Four changes were simulated on the schematic (`cells/attempts/`), with the least and greatest figure over the three corners.

| netlist | overshoot | lag at 1 MHz | Z noise | quiescent current at tt |
|---|---|---|---|---|
| the cell | 0 % to 7.9 % | 13.8 to 22.5 degrees | 4.14 to 4.54 nArms | 40.2 uA |
| `ccii_neg_miller25`, the compensation of ccii_pos | 5.5 % to 32.4 % | 11.6 to 16.9 degrees | 4.13 to 4.53 nArms | 40.2 uA |
| `ccii_neg_long_mirror`, NMOS mirror at 60 um by 4 um | 0 % to 7.8 % | 13.8 to 22.5 degrees | 3.99 to 4.46 nArms | 40.2 uA |
| `ccii_neg_long_input`, also the NMOS input pair at 40 um by 2 um | 0 % to 12.2 % | 14.0 to 22.7 degrees | 3.83 to 4.29 nArms | 40.2 uA |
| `ccii_neg_low_current`, also the output quiescent current near 4 uA | 0.9 % to 20.5 % | 15.2 to 24.8 degrees | 3.51 to 4.02 nArms | 36.5 uA |

More gate area cuts only the flicker part. Only a lower output current cuts the white part, and it breaks the overshoot row, so the noise and overshoot rows do not fit together at this output current, as the design review foresaw for the mirror pairs (finding R15). The Z noise row stays open with the figure of the cell.

## Layout

The layout follows the rules of ccii_pos: one N-well with one N-tap ring for every PMOS, one P-tap ring for every NMOS, interdigitated matched groups with a shorted dummy finger at each end (the mirror pairs are matched groups too), local interconnect, metal 1 and metal 2 only, the compensation capacitors at one end and the ports on metal 1 or metal 2 at the edge. The X-side input gates sense X through a wire that meets the X net only at the port, the output, copy and mirror sources reach each supply port on a strap of their own, apart from the tap rings and the other sources, and each tail device joins its input pair at the pair's middle source strip, and only the supplies are widened (ccii_pos datasheet, section Layout). The bounding box is 11,622 um2, against 7,245 um2 for the Miller cell of step 2, because the two compensation capacitors hold 5,392 um2 of MIM (10.8 pF) against its 1,800 um2. Without the capacitors the devices and their rings take 4,306 um2, so the area row of 5,500 um2 is out of reach with capacitors of this size. The conveyed X capacitance after extraction, the area and the drawings tried for both are in the ccii_pos datasheet, section Conveyed X capacitance and area.
