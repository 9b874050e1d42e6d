# Biquad sizing

The filter is the class I, type A biquad of "Mixed-mode biquad circuits" (Soliman), section 2 and Fig. 2. `samplechain size SPEC` reads a specification, checks the conveyor signs against the loop-sign conditions, sizes C1, C2 and R1 to R4 from eqs. (9) to (11) with unit values taken from the kit's own model expressions, and predicts f0 and Q with ideal conveyors and with the conveyors' measured figures. Errors go to stderr as one line, with exit status 2.

## Specification

`specs/biquad_class1a.toml` holds the design point. Every key below must be present, and an unknown key or table is refused.

| table | key | design point | accepted |
|---|---|---|---|
| filter | f0_hz | 1e6 | above zero, 1 kHz to 10 MHz |
| filter | q | 0.707 | above zero, 0.3 to 3 |
| filter | vdd, vdd_min, vdd_max | 3.3, 3.0, 3.6 V | 1.8 V to 5.5 V, with vdd_min <= vdd <= vdd_max |
| filter | vcm | 1.5 V | window < vcm < vdd_min - window |
| filter | swing_vpp | 1.0 V | 0.01 V to 3 V, at most twice the window |
| filter | noise_uvrms | 150 uVrms | 1 uV to 10 mV |
| filter | noise_low_hz, noise_high_hz | 1 kHz, 1 MHz | 1 Hz to 100 MHz, low below high |
| filter | capacitance | 12 pF | 1 pF to 20 pF (C1 = C2) |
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

`samplechain size specs/biquad_class1a.toml` at commit a9f89bf prints:

| value | units | unit |
|---|---|---|
| C1 = C2 = 11.9993 pF | 12 | cap_mim_m3_1, 22.210 um x 22.210 um, 999.94 fF |
| R1 = R3 = 13.2701 kOhm | 12 | res_high_po, 1.410 um x 3.595 um, 1105.85 Ohm |
| R2 = R4 = 18.7994 kOhm | 17 | the same unit |

| prediction | f0 | Q |
|---|---|---|
| ideal conveyors, eqs. (7) and (8) | 0.9995 MHz | 0.7059 |
| conveyor figures at tt, input buffer | 1.0893 MHz | 0.7814 |
| conveyor figures at tt, no input buffer | 0.9881 MHz | 0.8064 |

The conveyor figures are the schematic figures at tt that the conveyor writer puts beside each netlist (`cells/ccii_pos.figures.toml`, `cells/ccii_neg.figures.toml`). Sign-off holds both equal to the rebuilt ones. Each conveyor of the model takes the figures of its cell at its own position (CCII0 at X0, CCII1 at X1 and so on). The follower lag at 1 MHz becomes one pole, fp = 1 MHz / tan(lag). Z capacitance and wiring are not measured yet and are left out.

The spread between the ideal and the non-ideal prediction is set by two figures that pull against each other. With only the conveyor poles (the open lag rows, 11.6 to 18.3 degrees at tt) the model gives 1.281 MHz and Q = 2.28. With only Cx (2.5 pF and 3.5 pF) it gives 0.767 MHz and Q = 0.655. B, K, Rx and Rz each move f0 and Q by less than 0.03 %. These figures come from the same model with one group of figures at a time. The closed-loop sizing on the transistor netlist is the next step. The model remains the first guess for it.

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

`python3 -m samplechain.biquad SPEC OUT` (run by make and by `samplechain write`) starts from the design of eqs. (9) to (11) and corrects it in two stages. The ratio R1/R2 and the unit value are changed, with R1 = R3 and R2 = R4 in whole units.

1. Each conveyor cell's terminal matrix is measured at tt with the bias generator's output current, and its K at 10 kHz must have the cell's sign and a magnitude from 0.99 to 1.01 (the rows ccii_pos_k and ccii_neg_k). A cell outside its row is refused with the row named, before any ac run.
1. The model with each conveyor's measured terminal matrix (Prediction from measured conveyor matrices) gives the shift of f0 and Q from the ideal response of the same design, and the design is moved against that shift until the model agrees within a quarter of the tolerances. The shift is taken from the ideal response of the design and never from the specification, so an error in a design equation is not corrected here.
2. The ac testbench runs at tt on the transistor netlist. A first result more than 10 % from the design point in f0 or Q is refused with the model's prediction in the message. Otherwise the design is corrected and the bench is run again, at most six times, until f0 is within 1 % and Q within 2 %.

Two faults of the sign-off configuration run this command on a patched copy and must see a refusal. In eq11_q_for_inverse_q, eq. (11) takes Q in place of 1/Q, which doubles the Q of the sized design. The model is corrected against the ideal response of that same design, so it finds nothing wrong, and the first ac run is refused by the 10 % bound. In k2_mirror_halved, the Z copies of ccii_pos (the cell of CCII2) are halved, so K2 falls to 0.536 at 10 kHz and the K check refuses the cell (biquad tests). Without the check, the model would take in the halved mirror and move the resistors to make up for it. The rows f0_tt and q_corners already fail on the schematic, so this fault cannot turn either of them from passing to failing.

The loop lands f0 and Q of the second-order fit to the lowpass response up to 1 MHz. The bandpass cannot steer it, because it carries a second hump near 6 MHz that moves its peak and leaves no single -3 dB width (see below). The model takes each conveyor's matrix at the current that the biquad's bias generator delivers at the corner (Prediction from measured conveyor matrices). For the specification the loop ends in two ac runs, with R1 = R3 = 22 and R2 = R4 = 29 units of 1.41 um by 1.96 um (729.29 Ohm) and C1 = C2 = 12 units. The lowpass fit is then 1.0000 MHz and Q = 0.7136 at tt (header of `cells/biquad_class1a.spice`, written by make).

| corner | bandpass f0 | bandpass Q | lowpass-fit f0 | lowpass-fit Q |
|---|---|---|---|---|
| tt | 0.884 MHz | no single -3 dB width | 1.000 MHz | 0.714 |
| ss_cold_low | 0.659 MHz | 0.473 | 0.821 MHz | 0.627 |
| ff_hot_high | 1.333 MHz | 0.564 | 1.154 MHz | 0.987 |

These figures come from the ac testbench of `signoff run` on the schematic with the biquad's own bias generator (schematic sign-off, step 4b with bias generator). The f0_tt row reads the bandpass peak (0.884 MHz, limit 0.95 MHz to 1.05 MHz) and the Q rows the bandpass width, so all three rows miss on the schematic. The hump comes from the conveyors: their X impedance is inductive (about 212 uH for ccii_pos and 259 uH for ccii_neg at 1 MHz) and their conveyed current peaks near 10 MHz, which lifts the highpass output to about 2.8 times R4 there. These are the open lag and overshoot rows of the conveyors. No choice of the passives removes the hump.

The biquad draws its bias from its own generator `bias_gen` (Bias generator). The supply current is predicted from the conveyors' quiescent currents at each corner (`cells/*.figures.toml`), scaled by the generator's predicted output, plus the five outputs and the generator's own current: 246.1 uA, 232.6 uA and 250.2 uA at tt, ss_cold_low and ff_hot_high. The op testbench gives 247.1 uA, 234.2 uA and 255.8 uA, so the prediction is within 2.2 % (`pytest -s tests/test_bias.py` on the step 4b tree).

## Conveyors without a capacitor on X

The repair of finding R19 removes the Miller capacitors from X (ccii_pos datasheet and ccii_neg datasheet, section Compensation off X). A biquad built from those cells was studied on the schematic and is not the committed design. The study's tree is the local branch `study/rail-terminations`. It holds `ccii_pos_rail_large`, `ccii_neg_rail`, the benches with the terminations and the generator changes below. These are its findings.

- **The filter needs a termination at X4.** It is a string of R3's units from X4 to VCM (RT4). Without it the biquad oscillates rail to rail, because X1 and X4 face each other through R3, and neither follower has a load that is resistive above its crossover. With RT4 alone, the peak-to-peak swing at the lowpass output from 6 us to 10 us after the end of a 2 uA, 1 us input pulse is under 0.2 mV at every corner (terminated biquad probes). RT4's current reaches no Z in use, so it leaves the response alone.
- **A second termination at X0.** A second string, RT0 from X0 to VCM, holds the input buffer's own step. Its overshoot at X0 is 79 % to 100 % without it and 1.3 % to 2.9 % with it, in the schematic. RT0's thermal noise is conveyed like the sensor current, so it adds a term equal to R3's (20.6 uVrms at tt in the noise model).
- **Both strings on the branch.** The generator, the noise model, the symbolic model and the prediction carry both strings there, and the model stays within about 1 % of the ac bench.
- **A snubber in place of RT4.** A series RC at X4 (13.26 kOhm with 1 pF or 2 pF) also stops the oscillation, with RT0 or a second snubber at X0, and leaves less lag at X4. In the step bench, though, it overshoots 2.6 % to 8.5 % in the schematic, which leaves the overshoot row no room for extraction.
- **The lag makes the response no second-order one.** The figures below come from the sizer's own `ac_response` at tt, with R1 = R3 in 12 units and the unit value set for the total given. Its lowpass fit and its bandpass peak disagree by up to a factor of two:

| R1 = R3 | R1/R2 | bandpass f0 | bandpass Q | lowpass-fit f0 | lowpass-fit Q |
|---|---|---|---|---|---|
| 13.26 kOhm | 0.706 | 0.985 MHz | 1.93 | 0.813 MHz | 1.43 |
| 13.26 kOhm | 0.462 | 1.299 MHz | 0.894 | 0.772 MHz | 0.786 |
| 16.0 kOhm | 0.545 | 0.962 MHz | 0.883 | 0.690 MHz | 0.919 |
| 16.0 kOhm | 0.462 | 1.084 MHz | 0.711 | 0.678 MHz | 0.740 |
| 20.0 kOhm | 0.545 | 0.769 MHz | 0.735 | 0.578 MHz | 0.885 |

  An ideal response at R1/R2 = 0.706 gives Q = 0.706. The Q near 1.4 to 1.9 there is the Q enhancement of about 35 degrees of excess phase around the loop at tt. That is 9.6, 7.9 and 17.9 degrees at X2, X3 and X4 in the schematic, with X4's lag doubled by its termination. No pair in the scan puts the bandpass peak and its width inside the f0_tt and Q rows together. The lowpass fit sits 17 % to 41 % below the bandpass peak.
- **The closed loop does not converge on these cells.** A smaller resistor loads each follower harder, and a follower's lag grows as its load resistance falls (ccii_pos datasheet, section Compensation off X). Lowering R1 and R3 to raise f0 therefore adds lag, which pulls the lowpass fit down again. On the branch, the model stage walks from 12 and 17 units at 1,106 Ohm to 5 and 28 units at 859 Ohm. That puts R1 at 4.3 kOhm, for a design f0 near 3 MHz. The model's lowpass fit rises to 0.97 MHz on the way and then falls back to 0.908 MHz. The first ac run then gives 0.887 MHz with the bandpass peak at 2.94 MHz, and it is refused by the 10 % bound.
- **A feed-forward capacitor does not change this.** The same scan with an ideal 1 pF from Y to FP1 in both cells (the capacitor of `ccii_pos_rail_feedforward`) gives the same picture, with f0 lower by the capacitance that the capacitor adds at Y.

- **A lead capacitor across R3 narrows the Q spread.** R3 carries both feedback terms, (V2 - V3)/R3 into X1, while the input current reaches V1 without passing it. A capacitor across R3 therefore adds phase lead to both loops and leaves the forward path, and with it the lowpass asymptote, as it is. In probes with an ideal capacitor, at the committed R values with ideal 13.26 kOhm terminations at X0 and X4, the bandpass Q at tt, ss_cold_low and ff_hot_high changes as follows (terminated biquad probes):
  - without the capacitor: 1.65, 1.25 and 3.48;
  - with 4 pF: 1.06, 0.97 and 1.50;
  - with 6 pF: 0.91, 0.88 and 1.05.

  With 8 pF, at R1 = R3 of 13.26 kOhm and 22 units of R2, the highest bandpass peak moves to 2.5 MHz to 3.2 MHz, a resonance of the X1 and X4 pair through the capacitor. The lead only works the corner spread down to a point, then, and it is a change of the filter for the filter repair.

The filter therefore waits for a follower whose lag is a few degrees at 1 MHz. No compensation at internal nodes tried so far reaches that, and the committed cells stay the Miller cells with their conveyed Cx. The runs are named in the design review table (terminated-position runs, terminated biquad scan).

## Floorplan

The sizer predicts the bounding box of the biquad for its layout step. The MIM array is placed over the floor of conveyors, bias generator and resistors, so the box is the larger of the two. The conveyor areas are the bounding boxes of the drawn cells. The bias generator (1,500 um2) and the routing channels with the guard ring (4,500 um2) take their budgets from the architecture. The resistor units are counted with two dummies, with an assumed pitch of the unit width plus 1.3 um across and of its length plus 2 um for the two contact heads, until the resistor primitive exists. The MIM units of C1 and C2 fill the smallest square with a ring of dummy units.

| part | area |
|---|---|
| two ccii_pos and three ccii_neg | 32,076 um2 |
| resistor units (22, 29 and 9 units, two dummies) | 1,266 um2 |
| floor with bias generator and channels | 39,343 um2 |
| MIM array, 7 by 7 units | 26,670 um2 |
| predicted bounding box | 39,343 um2 (limit 40,000 um2) |

The figures are printed by `python3 -m samplechain.biquad specs/biquad_class1a.toml OUT --gds build/gds` (make). The conveyors, drawn at 5,171 um2 and 7,245 um2 against budgets of 4,500 um2 and 5,500 um2, leave the box only 1.6 % under the limit.
