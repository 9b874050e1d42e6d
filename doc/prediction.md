# Prediction from measured conveyor matrices

The class I, type A biquad of "Mixed-mode biquad circuits" (Soliman), section 2 and Fig. 2, is predicted by nodal analysis of the same network as the sympy model, with each conveyor replaced by the small-signal admittance matrix of its Y, X and Z terminals as ngspice measures it on the committed cell. The passives, the sensor, the isolation string and the topology remain those of the model. Only the conveyor stamps change, so every effect inside a conveyor (the inductive X impedance, the peaking of the follower, the current of the X capacitance conveyed to Z) is carried at every frequency without a fitted figure.

`prediction.predict_measured(spec, design, corner, workdir, buffer=True)` returns the figures of the ac bench (`biquad.ac_response`): the bandpass f0 and Q (NaN when the bandpass cannot be measured) and f0 and Q of the second-order fit to the lowpass up to 1 MHz. The same measurement functions are applied to the model's response on the bench's frequency grid (200 points a decade from 10 kHz to 100 MHz).

## Conveyor matrices

Each matrix is measured by one ac run of three instances of the cell. Each instance drives one terminal with 1 V ac and holds the other two at 0 V ac, with every terminal at 1.5 V dc (VCM), IB fed from VDD with the bias current of the call (10 uA unless another is given) and VDD at the corner's supply. The currents are taken into the terminals. The matrix is solved as Y = I V^-1 from the three sets of terminal voltages and currents, so the port voltages are read back rather than assumed.

X is driven through a 1 F capacitor. The follower's Rx is a fraction of an ohm at dc (0.61 Ohm in the cells' figures), so a forced X turns the follower's offset into a large dc current. In an op run of the matrix deck at tt with IB at 10.04 uA (commit 79a1e51), a forced X draws 22.9 uA into either cell, against the 5 uA for which the output stage is sized. Through the capacitor X settles at 1.499992 V with no dc current, which is the operating point of the X nodes in the biquad.

A matrix depends on the cell, the corner and the bias only, never on the passives. It is therefore measured once per cell netlist, corner and bias current and kept for the rest of the process.

| function | returns |
|---|---|
| `measure_matrix(cell, corner, workdir, netlist)` | frequencies and the matrix, one 3 x 3 array per frequency, rows and columns in the order Y, X, Z |
| `conveyor_matrix(cell, corner, workdir)` | the same for `cells/ccii_pos.spice` or `cells/ccii_neg.spice`, cached |
| `conveyor_figures(frequency, matrix, at=1e6)` | B = -Y_xy / Y_xx, Zx = 1 / Y_xx, K = Y_zx / Y_xx and Yz (the Z admittance with X open) at the swept frequency nearest to `at` |
| `symbolic.measured_response(values, matrices, frequency, cls, buffer)` | HP, BP and LP over the input current, with each conveyor stamped by its matrix |

The figures at 1 MHz show what a one-pole conveyor leaves out. They come from `test_committed_conveyor_figures_at_one_megahertz` in the run `pytest -s tests/test_prediction.py` at commit 79a1e51, at tt with IB at 10 uA.

| cell | B | Zx | K | Yz |
|---|---|---|---|---|
| ccii_pos | 1.0008 - 0.0006j | 626 + 2318j Ohm | 1.0016 - 0.0004j | 7.5e-10 + 1.56e-7j S |
| ccii_neg | 1.0011 - 0.0007j | 945 + 3384j Ohm | -1.0060 + 0.0455j | -3.0e-9 + 1.59e-7j S |

With X open, B is within 0.11 % of 1 for both cells, and the lag of a follower in the filter comes from Zx against its load. Zx is close to an inductor of 369 uH (ccii_pos) and 539 uH (ccii_neg), against the dc Rx of 0.61 Ohm that the one-pole model uses. At X2, in series with R1 = 14.47 kOhm, it is a 16 % term in quadrature at 1 MHz. K of ccii_pos is within 0.2 % of 1, and K of ccii_neg carries a quadrature part of 4.5 %. The imaginary part of Yz equals about 25 fF at Z.

## Model values

The resistor and capacitor units are taken at the corner from the kit's model expressions (`kit.resistor_value` and `kit.capacitor_value` with the design's drawn sizes), with the unit counts of the design. The isolation string, the terminations RT0 (twice R3's units) and RT4 (R3's units) and the lead capacitor C3 (two capacitor units across R3) are counted as the netlist counts them. The sensor is 1 pF in parallel with 10 MOhm. VCM is held at ac ground, and C1 and C2 return to VSS, which is also ac ground. The poly-to-substrate capacitance of the resistor units is left out. Without the buffer, CCII0, the isolation string and RT0 are left out and the sensor is placed at X1.

One call at tt takes 2.5 s to 2.6 s when the generator's current and both matrices are measured, and 8 ms to 9 ms once they are cached (two calls in fresh processes at commit 79a1e51, with a load average of about 8 on the machine).

## Accuracy

The design is the committed biquad, read from its netlist. C1 = C2 = 12 units of 999.94 fF, R1 = R3 = 12 and R2 = R4 = 23 units of 1206.03 Ohm at tt, RT0 has 24 units, RT4 12, the isolation string 8, and C3 two capacitor units. The closed loop (Biquad sizing, section Closed loop) moved the unit counts off the first guess of eqs. (9) to (11), which is 12 and 17 units of 1105.85 Ohm. The ac bench simulates the generator's netlist of the design, so the tests hold that netlist to the committed one. The simulated figures come from the ac bench on the transistor netlist, with the biquad's own bias generator. Every figure must be within 10 % at every corner (the proof of the specification) and within 2 % at tt (the own check of finding R18 of the design review).

The figures of this section come from `pytest -s tests/test_prediction.py` at commit 79a1e51, with the design fixture reading `cells/biquad_class1a.spice`, unless another run is named. The bench's figures at tt equal those of the closed loop's ac run in the netlist header (0.9913 MHz and Q = 0.7031 at the bandpass, 0.6902 MHz and Q = 0.9094 for the lowpass fit). An earlier table of this section was measured on the Miller cells and on the design of eqs. (9) to (11), and it no longer applies.

| corner | figure | measured matrices | ac bench | error |
|---|---|---|---|---|
| tt | lowpass-fit f0 | 0.6970 MHz | 0.6902 MHz | +0.99 % |
| tt | lowpass-fit Q | 0.9072 | 0.9094 | -0.24 % |
| tt | bandpass f0 | 1.0012 MHz | 0.9913 MHz | +1.01 % |
| tt | bandpass Q | 0.7062 | 0.7031 | +0.44 % |
| ss_cold_low | lowpass-fit f0 | 0.5794 MHz | 0.5741 MHz | +0.93 % |
| ss_cold_low | lowpass-fit Q | 0.8569 | 0.8616 | -0.55 % |
| ss_cold_low | bandpass f0 | 0.7471 MHz | 0.7405 MHz | +0.89 % |
| ss_cold_low | bandpass Q | 0.6210 | 0.6215 | -0.08 % |
| ff_hot_high | lowpass-fit f0 | 0.8214 MHz | 0.8136 MHz | +0.96 % |
| ff_hot_high | lowpass-fit Q | 1.0553 | 1.0511 | +0.40 % |
| ff_hot_high | bandpass f0 | 1.2527 MHz | 1.2449 MHz | +0.63 % |
| ff_hot_high | bandpass Q | 1.2510 | 1.2327 | +1.48 % |

The lowpass fit is an equivalent second-order response up to 1 MHz, not the pole pair. On this design its f0 lies 30 % below the bandpass peak at tt, 22 % at ss_cold_low and 35 % at ff_hot_high, in the model and on the bench alike.

The remaining error at tt is set by the bench's VCM reference, which is driven through 100 Ohm while the model holds VCM at ac ground. With the reference driven through 1 mOhm the bench gives 0.6973 MHz and Q = 0.9069 for the lowpass fit and 1.0025 MHz and Q = 0.7049 at the bandpass, and the errors become -0.04 % and +0.04 % (bandpass -0.13 % in f0 and +0.18 % in Q). The test holds this case within 0.5 %.

Each conveyor's matrix is measured at the bias current that the generator gives it, which is the mean of the least and greatest output of the generator's op bench (`benches/bias_op.sp`, 10.04 uA at tt). The bandpass Q is sensitive to it. With the matrices measured at the 10 uA of the specification, the model gives 1.0015 MHz and Q = 0.7090 at the bandpass, which is +0.59 % in bandpass Q against the stiff-reference bench (limit 0.5 %) and +1.04 % in bandpass f0 and +0.84 % in bandpass Q against the bench at tt (one call of `predict_measured` at tt at commit 79a1e51, with the generator's current replaced by 10 uA).

The one-pole model (`equations.predicted`, the dominant pole pair with the figures of the cells at tt) gives 1.1003 MHz and Q = 0.5781 at tt. The test compares it with the lowpass fit, against which it is +59.43 % in f0 and -36.43 % in Q. Against the bandpass peak of the same run it is +11.0 % in f0 and -17.8 % in Q. Its figures exist at tt only, so it has no rows at the other corners.

## Input buffer

One ac run at tt on a copy of the netlist without CCII0, the isolation string and RT0, with IIN joined to X1, checks the shift that the models predict for the buffer (finding R1 of the design review). The shift is the ratio of each lowpass-fit figure without the buffer to the same figure with it, and the predicted ratio must be within 2 % of the simulated one. The figures are from the same run as the table above.

| source | f0 with buffer | f0 without | f0 shift | Q with buffer | Q without | Q shift | error in the ratios |
|---|---|---|---|---|---|---|---|
| ac bench | 0.6902 MHz | 0.7178 MHz | +4.00 % | 0.9094 | 0.9019 | -0.83 % | |
| measured matrices | 0.6970 MHz | 0.7259 MHz | +4.14 % | 0.9072 | 0.9015 | -0.63 % | +0.13 % and +0.20 % |
| one-pole model | 1.1003 MHz | 0.9215 MHz | -16.25 % | 0.5781 | 0.6415 | +10.97 % | -19.47 % and +11.89 % |

## Met and not met

The model with measured matrices meets the 2 % own check at tt in all four figures and the 10 % proof at every corner. Its largest error at tt is +1.01 % in bandpass f0, and at the corners +1.48 % in bandpass Q at ff_hot_high. Its shift for the buffer is within 0.2 % of the bench.

- The one-pole model's shift for the buffer misses the 2 % check in both f0 and Q, and is a listed miss of the tests.
- The one-pole model is 59.43 % off in lowpass-fit f0 and 11.0 % off in bandpass f0 at tt. It is recorded, not checked.
- The matrices measured at 10 uA instead of the generator's current would miss the 0.5 % stiff-reference check in bandpass Q.
