# Prediction from measured conveyor matrices

The class I, type A biquad of "Mixed-mode biquad circuits" (Soliman), section 2 and Fig. 2, is predicted by nodal analysis of the same network as the sympy model, with each conveyor replaced by the small-signal admittance matrix of its Y, X and Z terminals as ngspice measures it on the committed cell. The passives, the sensor, the isolation string and the topology remain those of the model. Only the conveyor stamps change, so every effect inside a conveyor (the inductive X impedance, the peaking of the follower, the Miller current conveyed to Z) is carried at every frequency without a fitted figure.

`prediction.predict_measured(spec, design, corner, workdir, buffer=True)` returns the figures of the ac bench (`biquad.ac_response`): the bandpass f0 and Q (NaN when the bandpass cannot be measured) and f0 and Q of the second-order fit to the lowpass up to 1 MHz. The same measurement functions are applied to the model's response on the bench's frequency grid (200 points a decade from 10 kHz to 100 MHz).

## Conveyor matrices

Each matrix is measured by one ac run of three instances of the cell. Each instance drives one terminal with 1 V ac and holds the other two at 0 V ac, with every terminal at 1.5 V dc (VCM), IB fed 10 uA from VDD and VDD at the corner's supply. The currents are taken into the terminals. The matrix is solved as Y = I V^-1 from the three sets of terminal voltages and currents, so the port voltages are read back rather than assumed.

X is driven through a 1 F capacitor. The follower's Rx is a fraction of an ohm at dc, so a forced X turns the follower's offset into a large dc current. At tt a forced X draws 23 uA into ccii_pos, against an output quiescent current of 5 uA. Through the capacitor X settles at 1.499996 V with no dc current, which is the operating point of the X nodes in the biquad.

A matrix depends on the cell, the corner and the bias only, never on the passives. It is therefore measured once per cell netlist and corner and kept for the rest of the process.

| function | returns |
|---|---|
| `measure_matrix(cell, corner, workdir, netlist)` | frequencies and the matrix, one 3 x 3 array per frequency, rows and columns in the order Y, X, Z |
| `conveyor_matrix(cell, corner, workdir)` | the same for `cells/ccii_pos.spice` or `cells/ccii_neg.spice`, cached |
| `conveyor_figures(frequency, matrix, at=1e6)` | B = -Y_xy / Y_xx, Zx = 1 / Y_xx, K = Y_zx / Y_xx and Yz (the Z admittance with X open) at the swept frequency nearest to `at` |
| `symbolic.measured_response(values, matrices, frequency, cls, buffer)` | HP, BP and LP over the input current, with each conveyor stamped by its matrix |

The figures at 1 MHz show what a one-pole conveyor leaves out (`pytest -s tests/test_prediction.py` at commit 7b56b02, tt).

| cell | B | Zx | K | Yz |
|---|---|---|---|---|
| ccii_pos | 0.9845 - 0.1427j | 156 + 1334j Ohm | 1.0256 + 0.0975j | 1.4e-9 + 1.55e-7j S |
| ccii_neg | 0.9521 - 0.1930j | 388 + 1630j Ohm | -1.0600 - 0.0893j | -3.2e-9 + 1.61e-7j S |

Zx is close to an inductor of 212 uH (ccii_pos) and 259 uH (ccii_neg), against the dc Rx of 0.33 Ohm that the one-pole model uses. At X2, in series with R1 = 13.27 kOhm, it is a 10 % term in quadrature at 1 MHz. K differs from 1 by the current of Cx conveyed to Z, and the imaginary part of Yz equals about 25 fF at Z.

## Model values

The resistor and capacitor units are taken at the corner from the kit's model expressions (`kit.resistor_value` and `kit.capacitor_value` with the design's drawn sizes), with the unit counts of the design. The isolation string has the unit count of the netlist. The sensor is 1 pF in parallel with 10 MOhm. VCM is held at ac ground, and C1 and C2 return to VSS, which is also ac ground. The poly-to-substrate capacitance of the resistor units is left out. Without the buffer, CCII0 and the isolation string are left out and the sensor is placed at X1.

One call at tt takes 1.7 s to 2.2 s when both matrices are measured, and 6 ms to 9 ms once they are cached (with a load average of about 8 on the machine).

## Accuracy

The table below was measured on the Miller cells of step 4a. On the cells compensated off X (design review, finding R19) it was not measured again; there the prediction tests run on the committed cells, and the model carries the terminations and the lead capacitor of Biquad sizing, section Terminations and lead capacitor.

The design is `equations.design(spec)` for `specs/biquad_class1a.toml`: C1 = C2 = 12 units of 999.94 fF, R1 = R3 = 12 and R2 = R4 = 17 units of 1105.85 Ohm at tt. The simulated figures come from the ac bench on the transistor netlist, with the biquad's own bias generator. Every figure must be within 10 % at every corner (the proof of the specification) and within 2 % at tt (the own check of finding R18 of the design review). All values are from `pytest -s tests/test_prediction.py` on the step 4b tree, in which the biquad draws its bias from `bias_gen`.

Each conveyor's matrix is measured at the bias current that the generator gives it: the mean of the least and greatest output of the generator's op bench (`benches/bias_op.sp`, 10.04 uA at tt). The bandpass Q is sensitive to it. With the matrices measured at the 10 uA of the specification, the same tests gave +2.05 % in bandpass Q for the stiff-reference case below (limit 0.5 %) and +2.15 % in bandpass f0 at tt (limit 2 %).

| corner | figure | measured matrices | ac bench | error |
|---|---|---|---|---|
| tt | lowpass-fit f0 | 1.2068 MHz | 1.1909 MHz | +1.33 % |
| tt | lowpass-fit Q | 0.7496 | 0.7632 | -1.78 % |
| tt | bandpass f0 | 1.3084 MHz | 1.2837 MHz | +1.93 % |
| tt | bandpass Q | 0.1925 | 0.1869 | +2.96 % |
| ss_cold_low | lowpass-fit f0 | 0.9776 MHz | 0.9660 MHz | +1.20 % |
| ss_cold_low | lowpass-fit Q | 0.6607 | 0.6710 | -1.53 % |
| ss_cold_low | bandpass f0 | 0.8843 MHz | 0.8784 MHz | +0.68 % |
| ss_cold_low | bandpass Q | 0.3969 | 0.4165 | -4.70 % |
| ff_hot_high | lowpass-fit f0 | 1.3834 MHz | 1.3680 MHz | +1.13 % |
| ff_hot_high | lowpass-fit Q | 1.0632 | 1.0833 | -1.86 % |
| ff_hot_high | bandpass f0 | 1.6517 MHz | 1.6191 MHz | +2.01 % |
| ff_hot_high | bandpass Q | 1.2668 | 1.3095 | -3.26 % |

The one-pole model (`equations.predicted`, the dominant pole pair with the figures of the cells at tt) gives 1.0893 MHz and Q = 0.7814 at tt, which is -8.53 % in f0 and +2.38 % in Q against the lowpass fit of the bench. Its figures exist at tt only, so it has no rows at the other corners.

The remaining error at tt is set by the bench's VCM reference, which is driven through 100 Ohm while the model holds VCM at ac ground. With the reference driven through 1 mOhm the bench gives 1.2068 MHz and Q = 0.7497 for the lowpass fit, and the errors become -0.01 % and -0.01 % (bandpass -0.11 % in f0 and +0.36 % in Q). The test holds this case within 0.5 %.

## Input buffer

One ac run at tt on a copy of the netlist without CCII0 and the isolation string, with IIN joined to X1, checks the shift that the models predict for the buffer (finding R1 of the design review). The shift is the ratio of each lowpass-fit figure without the buffer to the same figure with it, and the predicted ratio must be within 2 % of the simulated one.

| source | f0 with buffer | f0 without | f0 shift | Q with buffer | Q without | Q shift | error in the ratios |
|---|---|---|---|---|---|---|---|
| ac bench | 1.1909 MHz | 1.1281 MHz | -5.27 % | 0.7632 | 0.7448 | -2.41 % | |
| measured matrices | 1.2068 MHz | 1.1421 MHz | -5.36 % | 0.7496 | 0.7360 | -1.82 % | -0.09 % and +0.61 % |
| one-pole model | 1.0893 MHz | 0.9881 MHz | -9.29 % | 0.7814 | 0.8064 | +3.21 % | -4.24 % and +5.76 % |

## Not met

- The bandpass Q at tt is 2.96 % off the bench, past the 2 % own check. It is a listed miss of the tests. The bench's bandpass Q at tt is 0.19 because the upper -3 dB point lies at 7.4 MHz, held up by the highpass peaking near 10 MHz, so this figure does not describe the filter's pole pair.
- The one-pole model's shift for the buffer misses the 2 % check in both f0 and Q, and is a listed miss of the tests.
- The one-pole model is 8.53 % off in f0 at tt. It is recorded, not checked.
- The lowpass-fit Q at tt is within 2 % by 0.22 %, and the bandpass f0 at tt by 0.07 %.
