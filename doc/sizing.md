# Biquad sizing

The filter is the class I, type A biquad of "Mixed-mode biquad circuits" (Soliman), section 2 and Fig. 2. `samplechain size SPEC` reads a specification, checks the conveyor signs against the loop-sign conditions, sizes C1, C2 and R1 to R4 from eqs. (9) to (11) with unit values taken from the kit's own model expressions, and predicts f0 and Q with ideal conveyors and with the conveyors' measured figures. Errors go to stderr as one line, with exit status 2.

## Specification

`specs/biquad_class1a.toml` holds the design point. Every key below must be present except capacitance, and an unknown key or table is refused. Without capacitance the closed-loop sizer chooses C (section Capacitance from the noise and area rows).

| table | key | design point | accepted |
|---|---|---|---|
| filter | f0_hz | 1e6 | above zero, 1 kHz to 10 MHz |
| filter | q | 0.707 | above zero, 0.3 to 3 |
| filter | vdd, vdd_min, vdd_max | 3.3, 3.0, 3.6 V | 1.8 V to 5.5 V, with vdd_min <= vdd <= vdd_max |
| filter | vcm | 1.5 V | window < vcm < vdd_min - window |
| filter | swing_vpp | 1.0 V | 0.01 V to 3 V, at most twice the window |
| filter | noise_uvrms | 150 uVrms | 1 uV to 10 mV |
| filter | noise_low_hz, noise_high_hz | 1 kHz, 1 MHz | 1 Hz to 100 MHz, low below high |
| filter | capacitance | 12 pF | 1 pF to 20 pF (C1 = C2), or left out |
| filter | k1, k2, k3 | -1, 1, -1 | the integer 1 or -1 |
| switch | sample_rate_hz | 2e6 | 1 kHz to 100 MHz |
| switch | noise_uvrms | 100 uVrms | 1 uV to 10 mV |
| switch | boost_v | 3.0 V | 0.5 V to 5.5 V |
| switch | terminal_max_v | 5.5 V | 1.8 V to 5.5 V, at least vdd_max |
| devices | nmos, pmos, resistor, capacitor | the four kit devices | exactly sky130_fd_pr__nfet_g5v0d10v5, sky130_fd_pr__pfet_g5v0d10v5, sky130_fd_pr__res_high_po and sky130_fd_pr__cap_mim_m3_1, each in its own role |
| conveyor | bias_current | 10 uA | 1 uA to 100 uA |
| conveyor | window | 0.75 V | 0.1 V to 1.5 V |
| conveyor | full_scale_current | 55 uA | 1 uA to 1 mA |
| conveyor | output_quiescent_current | 5 uA | 0.1 uA to 100 uA |

A number must be an integer or a float (not a boolean or a string). nan and inf are refused for every number, and f0 and Q at or below zero are refused before their range is read. The refusal names the file, the table, the key and the rule, for example `specs/x.toml: [filter] q: is nan`.

## Signs and design equations

The stability of eq. (6) needs K1 K2 K3 > 0 and K1 K2 < 0. A sign set that breaks either condition is refused before any netlist is written, by `samplechain size`, `samplechain write` and the conveyor writer, with a message that names the condition (`loop-sign condition K1 K2 K3 > 0 fails`). The two sets that pass are the class I rows of Table 1.

| type | K1 | K2 | K3 | HP | BP | LP |
|---|---|---|---|---|---|---|
| A | - | + | - | + | + | - |
| B | + | - | - | - | + | - |

With C1 = C2 = C (eq. (9)), R1 = R3 = 1/(w0 C) (eq. (10)) and R2 = R4 = 1/(Q w0 C) (eq. (11)), Q is the ratio R1/R2. Both resistors are strings of one res_high_po unit, and the sizer takes the least unit count of R1 (from 4 to 40) whose nearest R2 count gives Q within 0.2 %. At Q = 0.707 this is 12 and 17 units (Q = 0.7059). C is made of whole MIM units of at most 1 pF.

## Unit values

The value of one unit comes from the model expressions of the kit's continuous models at the corner, read from the kit's files (`kit.resistor_value`, `kit.capacitor_value`). For res_high_po these are the head resistance, the width offset, the length offset and the body's temperature coefficients. For cap_mim_m3_1 the model has a width offset on both sides and no separate perimeter term. A unit test holds each against an ngspice operating point (resistor) or ac run (capacitor) within 0.5 % at the three corners.

Sheet values alone are far off for the small resistor units of this filter. At tt the 1.41 um by 3.6 um unit is 1107.0 Ohm (a 221.0 Ohm head and an 886.0 Ohm body) against 829.8 Ohm from 325 Ohm/sq, which is +33 %. The 22.2 um by 22.2 um MIM unit is 0.9990 pF against 0.9857 pF, which is +1.4 % (unit tests of the kit's units).

## Sized design

`samplechain size specs/biquad_class1a.toml` at commit 294078e prints the first guess, before the closed loop of section Closed loop moves the unit counts:

| value | units | unit |
|---|---|---|
| C1 = C2 = 11.9993 pF | 12 | cap_mim_m3_1, 22.210 um x 22.210 um, 999.94 fF |
| R1 = R3 = 13.2701 kOhm | 12 | res_high_po, 1.410 um x 3.595 um, 1105.85 Ohm |
| R2 = R4 = 18.7994 kOhm | 17 | the same unit |

| prediction | f0 | Q |
|---|---|---|
| ideal conveyors, eqs. (7) and (8) | 0.9995 MHz | 0.7059 |
| conveyor figures at tt, input buffer | 1.0922 MHz | 0.9973 |
| conveyor figures at tt, no input buffer | 1.0002 MHz | 1.0170 |

The conveyor figures are the schematic figures at tt that the conveyor writer puts beside each netlist (`cells/ccii_pos.figures.toml`, `cells/ccii_neg.figures.toml`). Sign-off holds both equal to the rebuilt ones. Each conveyor of the model takes the figures of its cell at its own position (CCII0 at X0, CCII1 at X1 and so on). The follower lag at 1 MHz becomes one pole, fp = 1 MHz / tan(lag). Z capacitance and wiring are not measured and are left out. This one-pole model is the first guess of the closed loop only. The model with measured conveyor matrices follows the ac bench within 1.5 % at every corner (Prediction from measured conveyor matrices, section Accuracy).

## Symbolic model

`samplechain/symbolic.py` builds the biquad by nodal analysis from the CCII matrix of eq. (1), with every current taken into its terminal, and solves it with sympy. The equations of the reference are never typed into the model. The tests compare the derived V1/Ii, V2/Ii, V3/Ii and D(s) with eqs. (3) to (6), and w0 and Q with eqs. (7) and (8), for class I and class II.

The tests read Table 1, Table 2 and the passive sensitivity sentence of section 2 from the copy of the reference text in `tests/fixtures/` (`symbolic.read_reference`) and compare every entry with the model:

- Table 1, both classes and both types: the stable sign sets of the model and their HP, BP and LP signs,
- Table 2, both classes: the 28 sensitivities of w0 and Q to K1 to K3 and B1 to B4 at B = 1,
- the passive sensitivities of w0 and Q to R1 to R4, C1 and C2, each of magnitude 1/2 with the signs of eqs. (7) and (8).

Every entry matches, so no misprint of the reference was found. A missing, cut or garbled table in the text is refused.

For a sized design, `symbolic.predict` gives f0 and Q of the dominant complex pole pair of V3/Ii with, per conveyor, B, K, Rx (in series with X), Cx (from X to ground, conveyed to Z), Cz and Rz (from Z to ground) and one pole on the follower. It carries the sensor (Cs = 1 pF with Rs = 10 MOhm) either at X1 or behind the input buffer CCII0 and its 10 kOhm isolation resistor. At C = 5 pF without the buffer the sensor's 1 pF lowers f0 by the factor 1/sqrt(1 + R4 Cs/(C1 R1)) and raises Q by the same factor (-11.7 % and +13.3 %, +12.9 % in Q with Rs included), and behind the buffer it has no effect (symbolic model tests).

The model shows two effects that a first estimate misses:

- Cx does not simply add to C1 and C2. Cx at X1 acts as the sensor's capacitance does. Cx at X2 adds R4 Cx/(C1 R3) to the s^2 term (1.41 Cx at the design point) and lowers Q. Cx at X3 leaves f0 unchanged and lowers Q only.
- The direction of the shift from a follower pole depends on the conveyor. On the ideal design point, a 30 MHz pole at CCII1 raises f0 by 2.6 % and lowers Q by 2.4 %, at CCII2 it raises f0 by 2.5 % and leaves Q, and at CCII3 or CCII4 it raises Q by 2.5 % and leaves f0 (symbolic model, one pole at a time).

The model's pole sits on each follower only. The bandwidth of the current copy to Z is not modelled, so a pole of the input buffer's current path has no effect on the prediction.

## Closed loop

`python3 -m samplechain.biquad SPEC OUT` (run by make and by `samplechain write`) starts from the design of eqs. (9) to (11) and corrects it in two stages. The ratio R1/R2 and the unit value are changed, with R1 = R3 and R2 = R4 in whole units. The loop steers on the bandpass: f0 is its peak and Q its peak frequency over its -3 dB width, the figures that the rows f0_tt and q_corners read.

1. Each conveyor cell's terminal matrix is measured at tt with the bias generator's output current, and its K at 10 kHz must have the cell's sign and a magnitude from 0.99 to 1.01 (the rows ccii_pos_k and ccii_neg_k). A cell outside its row is refused with the row named, before any ac run.
1. The model with each conveyor's measured terminal matrix (Prediction from measured conveyor matrices) gives the shift of f0 and Q from the ideal response of the same design. The design is moved against that shift in half steps (the square root of each correction) until the model agrees within a quarter of the tolerances. A follower's lag grows as its load resistor falls, so a full step overshoots. On these cells, full steps wandered over R1 counts from 4 to 26 and did not settle within 20 iterations. The shift is taken from the ideal response of the design and never from the specification, so an error in a design equation is not corrected here.
2. The ac testbench runs at tt on the transistor netlist. A first result more than 10 % from the design point in f0 or Q is refused with the model's prediction in the message. Otherwise the design is corrected and the bench is run again, at most six times, until f0 is within 1 % and Q within 2 %. Q moves two to three times as fast as R1/R2 on these cells, so it too takes half steps. Once Q is within its tolerance, the unit counts are kept and only the unit value moves, because a new pair of counts moves f0 by more than its tolerance. A bandpass without a single -3 dB width is refused, because its Q cannot steer the loop.

Two faults of the sign-off configuration run this command on a patched copy and must see a refusal. In eq11_q_for_inverse_q, eq. (11) takes Q in place of 1/Q, which doubles the Q of the sized design. The model is corrected against the ideal response of that same design, so it finds nothing wrong, and the first ac run is refused by the 10 % bound. In k2_mirror_halved, the Z copies of ccii_pos (the cell of CCII2) are halved, so K2 falls to about 0.5 at 10 kHz and the K check refuses the cell (biquad tests). Without the check, the model would take in the halved mirror and move the resistors to make up for it.

For the specification the loop ends in two ac runs, with R1 = R3 = 10 and R2 = R4 = 19 units of 1.41 um by 5.02 um (1,434.03 Ohm), C1 = C2 = 12 units and two lead units across R3 (next section). The bandpass is then at 1.0010 MHz with Q = 0.7177 at tt (header of `cells/biquad_class1a.spice`, written by make). R1/R2 is 0.53, where the ideal response needs 0.707, because the conveyors' excess phase raises Q (section Terminations and lead capacitor).

| corner | bandpass f0 | bandpass Q | lowpass-fit f0 | lowpass-fit Q |
|---|---|---|---|---|
| tt | 1.001 MHz | 0.718 | 0.696 MHz | 0.923 |
| ss_cold_low | 0.749 MHz | 0.628 | 0.579 MHz | 0.873 |
| ff_hot_high | 1.246 MHz | 1.289 | 0.820 MHz | 1.069 |

These figures come from the ac testbench of `signoff run` on the schematic (threshold sign-off). f0_tt is met on the schematic, and the stretch row f0_corners too (0.749 MHz to 1.246 MHz against 0.7 MHz to 1.3 MHz). Q misses its rows at ss_cold_low and ff_hot_high and in 12 of the 30 mismatch samples (0.563 to 0.928). The kit draws each device's mismatch in netlist order, so a device added to the cells gives every device after it another draw. Over three other draws the biquad before the slew boost has 10, 8 and 11 of 30 samples outside the row and the biquad of the slew-boost commit 8, 11 and 7 (mismatch draw runs). With the extracted conveyors the bandpass Q at tt is under the row as well. At tt, the bandpass at 10 MHz is 33.3 dB under its peak (an ideal one falls about 17 dB). The lowpass at 5 MHz is 30.3 dB under its DC gain, against 27.96 dB for a second-order response. The highpass peaks 3.8 dB over its 1 MHz level, at 3.2 MHz. With the Miller cells the same figures were about 0 dB, 14.8 dB and 10.8 dB (design review, finding R19).

The lowpass fit, which the loop steered on while the conveyors carried their Miller capacitors on X, sits about 30 % under the bandpass peak on these cells (0.69 MHz at tt). The followers' lag shifts the lowpass phase, which the second-order fit reads as a lower f0. The bandpass has a single peak and a single -3 dB width at every corner, and it is what the rows read.

The row lp_reject holds the lowpass gain at five times the corner's own f0 at -26 dB or less, relative to the gain at 10 kHz. The ac post script interpolates the lowpass in dB against log frequency at five times the bandpass peak. The sweep's first sample at 10 kHz stands for the DC gain, and it lies within 0.001 dB of the gain at 1 Hz at the three corners (ac probe from 1 Hz). A sweep that starts less than a decade below f0 or ends below five times f0 gives no figure, and the run fails. On the schematic the row gives -30.3 dB at tt, -25.3 dB at ss_cold_low and -37.1 dB at ff_hot_high (threshold sign-off), so it is open at ss_cold_low. There five times f0 is 3.7 MHz. Before the slew boost the row gave the same figures to 0.1 dB, and the lowpass lay 2.7 dB above the second-order response of that corner's f0 and Q (0.740 MHz and 0.622), which alone would give -28.1 dB (lp_reject sign-off).

## Terminations and lead capacitor

The conveyors are compensated at their output gate nodes, with no capacitor on X (ccii_pos datasheet, section Compensation off X). Such a follower's output stage runs open inside its loop, so it needs a load that is resistive above its crossover, and its lag at 1 MHz is 8 to 18 degrees at tt in the schematic. Three elements of the filter answer this.

- **RT4, a string of R3's units from X4 to VCM.** Without it the biquad oscillates rail to rail, because X1 and X4 face each other through R3 and neither has a resistive load of its own (rail-capacitor biquad runs). X4's current reaches no Z in use, so RT4 leaves the response alone. It halves the load at X4, which doubles that follower's lag. Larger terminations keep less of the lag but raise the Q at ff_hot_high (1.59 with 26.7 kOhm), and 40 kOhm oscillates at tt. A snubber (13.26 kOhm with 1 pF or 2 pF) in its place raises the Q at ff_hot_high to 2.2 to 2.5 (terminated biquad probes).
- **RT0, a string of twice R3's units from X0 to VCM.** It holds the input buffer's step. The buffer's X0 otherwise drives only the sensor behind RISO, and it rings with 79 % to 100 % overshoot. RT0 also turns the buffer's voltage noise and its own thermal noise into current that the buffer conveys into X1. At R3's value, those terms put the lowpass noise at 151.7 uVrms at ff_hot_high, over the row of 150 uVrms, although the cell's overshoot is then 4.9 % at worst after extraction. Twice R3 gives 148.7 uVrms, with an X0 overshoot of 16.7 % at ss_cold_low in the schematic. The row ccii_neg_overshoot stays open for that position, as it was with the Miller cells. A snubber at X0 does not hold the step (38 % to 92 % overshoot).
- **C3, two capacitor units across R3, with their bottom plates on X4.** R3 carries both feedback terms, (V2 - V3)/R3 into X1, while the input current reaches V1 without passing R3. A capacitor across R3 therefore adds phase lead to both loops and leaves the forward path, and with it the lowpass asymptote, as it is. The closed loop can take the Q enhancement out by R1/R2 alone, but only with R2 = R4 near twice R1. CCII3's Z noise reaches the lowpass through R2, and with RT0 at R3's value the noise then is 151.6 uVrms at ff_hot_high (noise model). With two lead units the sized R1/R2 is 0.52, and with three 0.55, but three units raise the Q at ff_hot_high from 1.23 to 1.40 and the noise at ff_hot_high from 148.7 to 149.3 uVrms. Eight units bring a resonance of the X1 and X4 pair near 3 MHz.

The model with measured conveyors carries RT0, RT4 and C3 (symbolic model), the noise model carries the thermal noise of RT0 and RT4, and the noise model refuses a netlist whose strings or lead units differ from the generator's.

The excess phase is about 37 degrees around the loop at tt (9.6, 9.9 and 17.9 degrees at X2, X3 and X4 in the schematic). It grows at ff_hot_high, where the input pairs' transconductance falls with temperature and the resistors are low. The Q there is 1.29, and the row q_corners is open. The design review's finding R20 holds the analysis: the lag rows of the conveyors stay binding, and no compensation at internal nodes tried so far reaches them (ccii_pos datasheet, section Compensation off X).

## Q over the corners

The bandpass Q of the committed biquad is 0.718 at tt, 0.628 at ss_cold_low and 1.289 at ff_hot_high on the schematic (threshold sign-off), against the row q_corners of 0.6363 to 0.7777. The spread comes from the conveyors' lag at the filter's own f0, which is about 1/|L| radians for a follower whose loop gain L is near -90 degrees there. With the output stage compensated at its gate nodes, L at f0 is gm_in gm_out R_L / (omega0 Cc), where gm_in is the input pair's transconductance into the gate node, gm_out that of the open output stage, R_L the filter resistor at X and Cc the compensation capacitor. Since omega0 = 1/(R C) and Cc is MIM like C, the passive corners leave a factor R^2, and L at f0 follows gm_in gm_out R^2. With a fixed bias current of 10 uA both transconductances fall with temperature, and at ff_hot_high the low resistors take another 28 % off L. The lead of C3 is omega0 R3 C3 at f0, which the passive corners leave alone, so it cannot follow the lag. The excess phase around the loop, and with it 1/Q, therefore moves from corner to corner by far more than the 10 % of the row.

A bias current that holds gm R constant would hold L at f0. Three attempts were run on the biquad before the slew boost (Q attempt runs, bandpass Q from the -3 dB points at tt, ss_cold_low and ff_hot_high):

| attempt | netlist | bandpass Q | f0 at tt |
|---|---|---|---|
| the biquad before the slew boost | `cells/biquad_class1a.spice` of that commit | 0.709, 0.627, 1.232 | 0.991 MHz |
| three lead units, closed again (R1 = R3 = 11 and R2 = R4 = 20 units) | `cells/attempts/biquad_lead3.spice` | 0.720, 0.652, 1.396 | 1.003 MHz |
| RT4 of twice R3's units, closed again (R1 = R3 = 13 and R2 = R4 = 24 units) | `cells/attempts/biquad_rt4_double.spice` | 0.721, 0.642, 1.322 | 1.003 MHz |
| the constant-gm core in place of the bias generator | `cells/attempts/bias_gen_beta_multiplier.spice` with the committed biquad | 0.674, 0.688, 0.615 | 0.991 MHz |

More lead or a lighter termination at X4 raises the Q at ff_hot_high further, and RT4 of twice R3 leaves 4.3 mV peak to peak on the lowpass 7 us after the input pulse at ss_cold_low. The constant-gm core, whose current follows 1/(mobility R^2), shrinks the spread of Q from 0.61 to 0.07 without any change to the filter. The sign-off run of the same netlists (beta-multiplier spec run) gives Q of 0.621 to 0.667 and f0 of 0.985 MHz at tt, but the generator's output spreads from 7.4 uA to 16.0 uA against the 9 uA to 11 uA of bias_startup_ib, the supply current reaches 405 uA at ff_hot_high (limit 400 uA) and the lowpass noise 151.4 uVrms (limit 150 uVrms), and 15 of the 30 mismatch samples at tt fall outside the Q row (0.577 to 0.877). The bias rows hold the generator's output at 10 uA, so the constant-gm reference has to sit inside each conveyor, as a resistor-set current for its input pairs and output stage. The cell drawer cannot draw a resistor until the res_high_po primitive of step 5 exists, and q_corners, q_mismatch and thd_lp stay open with the committed figures. With the constant-gm core and the design that the sizer writes for 15 pF (section Capacitance from the noise and area rows), neither closed again, the bandpass Q is 0.665, 0.678 and 0.608 and the lowpass at five times f0 is -32.3, -32.0 and -32.1 dB under DC at tt, ss_cold_low and ff_hot_high (Q attempt runs). The spread of 0.608 to 0.678 is narrower than the Q row, so a closed loop that centres Q at tt could bring every corner inside it, which has not been run. The highpass peak grows to 6.9 dB at ff_hot_high in the same run.

## Power-up

The testbench `benches/powerup.sp` (bench `powerup`) places the biquad as the ac bench does, with 0.2 pF more from LP to VCM and no input current. It first finds the operating point at the full supply, with nodesets of LP, BP, HP and X0 to X4 at 1.5 V and the longer dc iteration limit of the other biquad benches, and writes its levels and supply current. Four transient runs follow, each from a supply of 0 V with no initial condition: ramps of 1 us and 100 us, each with VCM rising in proportion to the supply and with VCM held at 1.5 V before the supply ramps. Each run lasts the ramp and 60 us. The post script `benches/powerup_post.py` refuses a run whose operating point has LP, BP or HP more than 100 mV from VCM, whose record is short or does not start at t = 0, or whose supply or reference misses its ramp.

| figure | unit | meaning |
|---|---|---|
| settle_mv | mV | greatest departure of LP, BP and HP, each against VCM, from its operating-point level, 40 us to 60 us after the ramp, over the four runs |
| idd_pct | % | greatest difference of the supply current averaged over the same window from its operating-point value, over the four runs |
| settle_mv_RUN, idd_pct_RUN, idd_ua_RUN | | the same for each run (`1u_tracking`, `1u_first`, `100u_tracking`, `100u_first`) |

The own rows powerup_settle (at most 5 mV) and powerup_idd (at most 2 %) hold both at every corner. The committed biquad meets both on the schematic, with at most 0.0060 mV and 0.0003 % (threshold sign-off). Without the slew boost of the conveyors (ccii_pos datasheet, section Slew boost) the biquad fell into a lasting rail-to-rail oscillation near 0.8 MHz after some of these ramps. With the extracted conveyors the two ramps run at the crossings settle as well (section Crossings). The rows are in the pending list, because the biquad layout does not exist yet.

## In-band burst

The testbench `benches/inband.sp` (bench `inband`) places the biquad as the ac bench does, with 0.2 pF more from LP to ground. From the normal dc state, with the nodesets and the dc iteration limit of the other biquad benches, it sets the input to half of full scale, 0.25 V over the corner's lowpass transimpedance at 1 kHz, and runs a sine burst of ten whole periods at 0.99 MHz from 1 us, which an opposite sine ends at a zero crossing. The run lasts 30 us after the burst. The post script `benches/inband_post.py` refuses a run that did not start from the normal state, whose record is short, does not start at t = 0 or steps more than 2 ns in the window, or whose LP moves less than 10 mV peak to peak in the burst.

| figure | unit | meaning |
|---|---|---|
| settle_mv | mV | greatest departure of LP, BP and HP, each against VCM, from its level at t = 0, 20 us to 30 us after the burst |
| settle_mv_NODE | mV | the same for each node (`lp`, `bp`, `hp`) |
| NODE_vpp_burst | V | peak-to-peak swing of the node against VCM over the last five periods of the burst |
| NODE_vpp_linear | V | the swing that the ac response at 0.99 MHz predicts for the burst, from a second ac analysis of the same run |
| follow_NODE | | NODE_vpp_burst over NODE_vpp_linear |

The own row inband_settle (at most 5 mV) holds at every corner. The committed biquad meets it on the schematic, with at most 0.0016 mV (threshold sign-off). In the last five periods of the burst LP swings 0.38 V, 0.28 V and 0.50 V peak to peak at tt, ss_cold_low and ff_hot_high, where a linear filter gives about 0.35 V at tt. Without the slew boost the nodes swung 2.6 V to 3.2 V and the burst started the oscillation of section Power-up. With the extracted conveyors the filter returns to its normal state after the burst at every crossing run (section Crossings). The row is in the pending list, because the biquad layout does not exist yet.

The own rows inband_follow_lp, inband_follow_bp and inband_follow_hp hold each node's swing in the burst between 0.67 and 1.5 times its linear swing at every corner. On the schematic HP swings 1.73 and 1.78 times its linear swing at tt and ss_cold_low and 1.35 times at ff_hot_high, and LP and BP stay within 0.71 to 1.31 times (threshold sign-off). At tt the fundamental of HP is 1.04 times its linear value and its third harmonic half as large, which the highpass peak near 3.2 MHz passes. With the extracted conveyors the greatest ratio is 2.6 to 4.4 at the three corners (section Crossings). The follow rows are in the pending list.

## Crossings

The power-up and in-band benches were also run as own decks with both conveyors extracted by the sign-off configuration (Magic R+C), the bias generator and the biquad on the schematic, at the three corners, at ss, -40 °C, 3.0 V and ff, 125 °C, 3.0 V, both with low passives, and at tt, -40 °C, 3.0 V (extracted crossing runs). Each power-up deck holds one ramp, the 1 us ramp with VCM rising or the 100 us ramp with VCM present first, judged over the last 20 us of the run as the row is. The other two ramps were not run with the extracted conveyors. The figures are the greatest departure of LP, BP and HP in the window of each bench, and for the in-band burst also the greatest of the three follow ratios.

| crossing | 1 us ramp, VCM rising | 100 us ramp, VCM present first | in-band burst, departure | in-band burst, greatest follow ratio |
|---|---|---|---|---|
| tt | 0.0002 mV | under 0.0001 mV | 0.00005 mV | 3.00 (HP) |
| ss_cold_low | 0.0001 mV | under 0.0001 mV | 0.00016 mV | 4.42 (LP) |
| ff_hot_high | 0.0095 mV | under 0.0001 mV | 0.00005 mV | 2.63 (HP) |
| ss, -40 °C, 3.0 V, low passives | 0.0001 mV | 0.0026 mV | 0.00023 mV | 4.63 (HP) |
| ff, 125 °C, 3.0 V, low passives | 0.0015 mV | under 0.0001 mV | 0.00002 mV | 1.36 (HP) |
| tt, -40 °C, 3.0 V | 0.0011 mV | 0.0002 mV | 0.00007 mV | 5.32 (LP) |

Every run reaches the normal state, within the 5 mV of the power-up and in-band rows. The follow rows fail at every crossing but ff, 125 °C, 3.0 V. In the tone the followers' tracking error at tt reaches 0.87 V (X2 against HP) with the extracted conveyors and 0.26 V on the schematic, because their lag at 1 MHz, 11 to 23 degrees after extraction (conveyor datasheet), turns a half-scale swing into an error far beyond the linear range of the weak-inversion input pairs. The slew boost then drives the output gates. At tt the fundamental of each node rises to 1.34 to 1.40 times its linear value, HP carries a third harmonic about a quarter of its fundamental, and the swing alternates from one period to the next, a component below the tone that dies after the burst. The wiring resistance of the extracted cells has no part in it: with every wiring resistor of both cells set to 0.01 Ohm the ratios at tt are 1.96, 1.81 and 3.06 (LP, BP, HP), against 1.79, 1.94 and 3.00 with the extracted values.

The 1 us ramp with VCM rising was also run at each of the other crossings of ss and ff with 3.0 V and 3.6 V, -40 °C and 125 °C and low and high passives, and at tt with 3.0 V at -40 °C (high passives) and at 125 °C (low and high passives) and with 3.6 V at -40 °C and 125 °C (low passives), seventeen more runs. Every one settles, at most 0.047 mV from the levels (ff, 125 °C, 3.6 V, high passives), with the supply current at its operating-point value, at most 356.6 uA (ss, -40 °C, 3.6 V, low passives). The in-band burst was also run at ff, 125 °C, 3.6 V with high passives and at ss, 125 °C, 3.0 V, ff, -40 °C, 3.0 V, ss, -40 °C, 3.6 V and tt, 125 °C, 3.6 V with low passives. It settles at each, at most 0.00011 mV, and the greatest follow ratio is 1.84 to 4.80 (extracted crossing runs).

The 1 us ramp with VCM present first and the 100 us ramp with VCM rising are not run with the extracted conveyors. Neither are the other rows at the crossings, the 100 us ramp beyond the six crossings of the table, nor the in-band burst at the remaining crossings.

## Floorplan

The sizer predicts the bounding box of the biquad for its layout step. The MIM array is placed over the floor of conveyors, bias generator and resistors, so the box is the larger of the two. The conveyor areas are the bounding boxes of the drawn cells. The bias generator (1,500 um2) and the routing channels with the guard ring (4,500 um2) take their budgets from the architecture. The resistor units are counted with two dummies, with an assumed pitch of the unit width plus 1.3 um across and of its length plus 2 um for the two contact heads, until the resistor primitive exists. The MIM units of C1, C2 and the lead capacitor fill the smallest square with a ring of dummy units.

| part | area |
|---|---|
| two ccii_pos and three ccii_neg | 50,262 um2 |
| resistor units (10, 19, 10, 19 and 7 units, 30 of the terminations, two dummies) | 1,845 um2 |
| floor with bias generator and channels | 58,108 um2 |
| MIM array, 8 by 8 units | 34,834 um2 |
| predicted bounding box | 58,108 um2 (limit 40,000 um2) |

The figures are printed by `python3 -m samplechain.biquad specs/biquad_class1a.toml OUT --gds build/gds` (make). The conveyors are drawn at 7,234 um2 and 11,931 um2 against budgets of 4,500 um2 and 5,500 um2, because their compensation capacitors need 6.0 pF and 10.8 pF of MIM. The predicted box is therefore 45 % over the area row, which is open until the biquad layout exists. With the Miller cells (5,171 um2 and 7,245 um2) it was 39,343 um2.

## Capacitance from the noise and area rows

Where the specification leaves out capacitance, `python3 -m samplechain.biquad` chooses C before it closes the loop. C is made of n whole MIM units of 22.21 um by 22.21 um, the unit nearest to 1 pF, whose modelled value at tt is 0.99994 pF. The range of the specification admits n = 2 to 20, because a single unit falls just under 1 pF. Each count from n = 2 upward is sized by eqs. (9) to (11) for its C and corrected on the model with measured conveyors (section Closed loop, stage 1), so that its Q at tt is the specification's, and the first count that passes both tests is taken.

- The predicted bounding box (section Floorplan) must fit the area row of 40,000 um2. The conveyors are the drawn cells where `--gds` names a folder, and otherwise take their area budgets of 4,500 um2 (ccii_pos) and 5,500 um2 (ccii_neg).
- The noise model must give at most 90 % of the noise row at tt, ss_cold_low and ff_hot_high, which is 135 uVrms for the row of 150 uVrms.

The box is judged first, and the noise model runs only for a count that fits. The MIM array grows with n and the floor without its resistors is the same for every n, so the search ends at the first count where either is over the row. Few MIM units need long resistor units, which can put the floor over the row on their own, and the search goes on past such counts because the resistors shrink as C grows. A count whose model has no single -3 dB width at tt cannot be corrected and is passed over. Where no count passes, the sizer refuses in one line with exit status 2. The message names both rows and gives the count with the least noise at its worst corner and the first count over the area row. Every count tried is printed and, when a design is written, listed in the netlist header.

The closed-loop design moves the resistors once more on the ac bench, so its noise differs slightly from that of the count's model-corrected design. It is judged again against the noise row at every corner, without the margin, as a design with a given C is, and its box is judged again against the area row. `samplechain size` and the conveyor writer, and with them `samplechain write`, refuse a specification without capacitance, because the conveyors' Rz bench loads X with 1/(w0 C).

| design point | conveyors | outcome | noise at tt, ss_cold_low, ff_hot_high | box |
|---|---|---|---|---|
| 1 MHz, Q = 0.707, 150 uVrms | drawn, 7,234 and 11,931 um2 | refused | | 64,121 um2 at 2 units, with 56,262 um2 of floor before the resistors |
| 1 MHz, Q = 0.707, 150 uVrms | budgets | 15 units | 111.8, 105.1 and 131.2 uVrms | 34,834 um2 |
| 700 kHz, Q = 0.6, 150 uVrms | budgets | 16 units | 118.9, 115.1 and 132.9 uVrms | 34,834 um2 |

The first row is the committed specification without capacitance, run with `python3 -m samplechain.biquad SPEC OUT --gds build/gds`. The other two come from `biquad.choose_units` with the budgets, on that specification and on `tests/cases/biquad_700k_q06.toml` (capacitance search runs). At the committed design point the counts from 2 to 6 units cannot be corrected, and the noise at ff_hot_high falls from 190.7 uVrms at 7 units to 146.6 uVrms at 12 units, the committed count, and 135.8 uVrms at 14 units. With the drawn conveyors no count fits the area row, as the section Floorplan shows for the given C.

On the budgets the whole command (`python3 -m samplechain.biquad SPEC OUT` on the committed specification without capacitance) takes 15 units and closes the loop in two ac runs with R1 = R3 = 9 and R2 = R4 = 19 units of 1.41 um by 4.805 um, at 0.9961 MHz and Q = 0.7091 at tt. The MIM array stays at 8 by 8 units from 12 to 15 units, so the larger C costs no area in the predicted box. The same design with the committed specification's capacitance set to 15 pF, run on the ac bench at the three corners (Q attempt runs), gives a bandpass Q of 0.722, 0.594 and 1.303 and a lowpass at five times f0 of -33.9, -28.3 and -40.2 dB under DC at tt, ss_cold_low and ff_hot_high. The lower resistors load the followers more, which widens the spread of Q (section Q over the corners), while lp_reject and the noise margin would be met. The committed specification keeps 12 pF until the conveyors hold Q over the corners.

