# Lowpass noise

The lowpass output noise of the biquad schematic (`cells/biquad_class1a.spice`, with R1 = R3 = 22 and R2 = R4 = 29 units of 1.41 um x 1.96 um, 729.29 Ohm each at tt, C1 = C2 = 12 MIM units and its own bias generator `bias_gen`) is 124.0 uVrms at tt and 132.6 uVrms at ff_hot_high, integrated from 1 kHz to 1 MHz. More than nine tenths of the noise power comes from the conveyors and nearly all of the rest from the filter resistors. The bias generator adds about 2e-6 of the power at tt. The largest single source is the Z side of CCII3 (its output and Z copies and its Z mirrors), whose current reaches the lowpass node directly. Flicker noise takes about a third of the power at tt. Most of it comes from the output, copy and mirror devices, and most of the rest from the input pairs.

The locked row noise_lp allows 150 uVrms at every corner, and finding R15 of the "Design review of the architecture" asks for a margin of at least 10 % at ff_hot_high. The stretch row dr asks for at least 66 dB from a 1 Vpp sine at the lowpass output.

## Results

The tables of this document describe the biquad of step 4b, built on the Miller cells, and were not rerun since. With the cells compensated off X (design review, finding R19) and the biquad of Biquad sizing, section Terminations and lead capacitor, the noise bench of `signoff run` gave 120.7 to 148.7 uVrms over the corners, 148.7 uVrms at ff_hot_high (R19 repair sign-off), and with the slew boost in both cells (ccii_pos datasheet, section Slew boost) it gives 120.3 to 149.2 uVrms, 149.2 uVrms at ff_hot_high (threshold sign-off). Met on the schematic at the three corners. With the extracted conveyors the row is missed at ff_hot_high and at the 125 °C crossings. On the schematic the 10 % margin of finding R15 is not met. The largest terms in the noise model at ff_hot_high are still CCII3's Z mirrors and its output and Z copies. The terminations RT0 and RT4 add resistor terms of their own, and RT0 also turns the input buffer's voltage noise into conveyed current.

All figures come from `python3 -m samplechain.noise` and `pytest -s tests/test_noise.py` on the step 4b tree, with the bias generator in the biquad. The command runs the noise testbench and the model at each corner, and the densities below are the figures that the testbench printed in that run. The sums per conveyor, the white and flicker totals and the split of CCII1's sources in the section Accuracy were computed with the functions of `samplechain.noise` from the spectra that the same run left in `build/noise`. The noise testbench of `signoff run` on the same schematic (schematic sign-off, step 4b with bias generator) printed the same totals at every corner.

| corner | noise | dr | 1 kHz | 10 kHz | 100 kHz | 1 MHz | model | model error |
|---|---|---|---|---|---|---|---|---|
| tt | 124.02 uVrms | 69.10 dB | 694.5 | 268.6 | 139.3 | 81.9 | 122.87 uVrms | -0.9 % |
| ss_cold_low | 124.89 uVrms | 69.04 dB | 797.5 | 304.4 | 151.1 | 62.9 | 124.28 uVrms | -0.5 % |
| ff_hot_high | 132.61 uVrms | 68.52 dB | 636.8 | 249.8 | 135.1 | 125.5 | 131.36 uVrms | -0.9 % |

Densities are in nV/rtHz. At ff_hot_high the noise is 11.6 % under 150 uVrms, so the 10 % margin (135 uVrms) is met with 2.39 uV to spare. The density at 1 MHz is highest at ff_hot_high because the filter's Q is highest at that corner.

## Testbench

`benches/noise.sp` (bench `noise`) places the biquad as the ac bench does: the sensor's 1 pF and 10 MOhm beside the input current source, and VCM driven at 1.5 V through 100 Ohm. The biquad draws its bias currents from its own generator, so the bench has no bias sources. It runs `noise v(lp) iin dec 20 1k 1meg 1`. The trailing summary step keeps every source's share, so that the bench elements can be reported. The sign-off configuration selects KLU, which has no noise analysis, so the deck sets `option sparse` first. An `op` with the same solver then records the operating point that the analysis starts from in `dc_state.dat`, which must hold LP, BP and HP within 100 mV of VCM.

| figure | unit | meaning |
|---|---|---|
| lp_noise_uvrms | uVrms | output noise integrated from 1 kHz to 1 MHz |
| dr_db | dB | 20 log10(0.5 V / sqrt(2) / lp_noise_uvrms) |
| lp_noise_1k, lp_noise_10k, lp_noise_100k, lp_noise_1meg | nV/rtHz | output noise density at 1 kHz, 10 kHz, 100 kHz and 1 MHz |
| rsensor_noise_uvrms | uVrms | share of the sensor's 10 MOhm |
| rref_noise_uvrms | uVrms | share of the reference's 100 Ohm |

The figure counts every noise source of the deck. The sensor resistor is part of the read-out bench of the specification, and the 100 Ohm is the modelled output resistance of the read-out's reference, so both stay in. The bias generator is part of the biquad, so its noise is counted as well. The reference source vref is ideal and noiseless in ngspice.

| bench element | tt | ss_cold_low | ff_hot_high | share of the power at tt |
|---|---|---|---|---|
| rsensor (10 MOhm) | 0.62 uVrms | 0.55 uVrms | 0.75 uVrms | 0.003 % |
| rref (100 Ohm) | 1.41 uVrms | 1.16 uVrms | 1.75 uVrms | 0.013 % |
| bias generator (XBIAS, bench term BIAS) | 0.18 uVrms | 0.13 uVrms | 0.41 uVrms | 0.0002 % |
| vref | 0 | 0 | 0 | 0 |

The generator's share is read from the bench's per-source spectrum as the term BIAS, which collects the noise of its transistors and of its resistor string. It is 2.0e-6 of the output power at tt and 9.6e-6 at ff_hot_high, and a test holds it below 1e-3 at both corners.

## Noise model

`samplechain.noise` predicts the output power as a sum of independent terms, one per resistor and one per device group of each conveyor position, each with a white and a flicker part. The groups are the comment headers of the conveyor netlists (bias, input pairs, folded cascodes, floating sources, output and z copies, miller, z mirrors).

Every term is a noise current times the squared magnitude of its transimpedance to the lowpass node. The transimpedances come from the network of the measured-matrix model (`symbolic.measured_response`), in which every conveyor is stamped with its Y, X and Z admittance matrix measured on the noise sweep. One adjoint solution per frequency gives the transimpedance from every node at once.

- A resistor contributes 4kT/R at the corner's temperature, injected across its two nodes. The terms are R1, R2, R3, R4, the isolation string (RISO), the terminations of X0 and X4 (RT0 and RT4) and the sensor resistor (RSENSOR).
- A conveyor is simulated alone at each position, with Y and Z held at VCM and its X node loaded as in the filter. ngspice's per-device noise gives each group's short-circuit noise current at Z. This current includes the follower's noise, which the X load turns into a current that is conveyed to Z.
- CCII1 and CCII4 share R3, whose far end is the other conveyor's X node. For these two positions the current that the follower's X noise voltage drives through R3 into its far end is taken as a second source at that node (X4 for CCII1, X1 for CCII4). CCII4's Z is tied to VCM, so its far-end source is its only path.
- The bias generator is not modelled. Its term BIAS stands at zero, so that the bench's share is reported beside it.

| position | cell | X load | Z source into | far-end source into |
|---|---|---|---|---|
| CCII0 | ccii_neg | isolation string to the sensor's 1 pF and 10 MOhm | X1 | |
| CCII1 | ccii_neg | R3 to VCM | HP | X4 |
| CCII2 | ccii_pos | R1 to VCM | BP | |
| CCII3 | ccii_neg | R2 to VCM | LP | |
| CCII4 | ccii_pos | R3 to VCM | | X1 |

| function | returns |
|---|---|
| `model(corner, workdir)` | a `Model` with the terms, the passives, the matrices, the transimpedances and the conveyor sources |
| `Model.densities(term=None)` | density at the four spot frequencies, in V/rtHz, of one term or of the total |
| `Model.integrated(term=None)` | rms noise from 1 kHz to 1 MHz of one term or of the total |
| `run_bench(corner, workdir)` | the bench's figures and its per-source spectrum |
| `bench_terms(vectors, positions)` | the bench's power per model term, and per bench element |
| `compare(model, bench, total)` | the comparison that the tests apply to each term |

Both integrals treat each step of the sweep as a power law between its ends, as ngspice does.

## Breakdown

Integrated noise of each part in uVrms, from the model and from the bench, summed in power.

| part | tt model | tt bench | tt share | ff_hot_high model | ff_hot_high bench | ff_hot_high share |
|---|---|---|---|---|---|---|
| resistors R1 to R4, RISO, RSENSOR | 29.62 | 29.85 | 5.8 % | 36.14 | 36.56 | 7.6 % |
| CCII0 | 51.85 | 52.40 | 17.9 % | 52.33 | 52.98 | 16.0 % |
| CCII1 | 58.48 | 58.82 | 22.5 % | 63.74 | 63.82 | 23.2 % |
| CCII2 | 34.32 | 35.06 | 8.0 % | 39.18 | 40.12 | 9.1 % |
| CCII3 | 78.44 | 79.19 | 40.8 % | 79.06 | 79.87 | 36.3 % |
| CCII4 | 27.90 | 27.95 | 5.1 % | 36.91 | 37.12 | 7.8 % |
| bias generator | 0 | 0.18 | 0.0002 % | 0 | 0.41 | 0.001 % |
| all white parts | 101.64 | | | 114.10 | | |
| all flicker parts | 69.03 | | | 65.08 | | |

The Z sides of CCII0 and CCII1 carry the same noise, because CCII0's Z current enters X1 and is conveyed by CCII1 to HP, where CCII1's own Z current goes. CCII4 adds noise only through its follower, whose X noise voltage drives R3 into X1.

Each term in uVrms, with the model's white and flicker parts:

| term | tt white | tt flicker | tt model | tt bench | ff_hot_high white | ff_hot_high flicker | ff_hot_high model | ff_hot_high bench |
|---|---|---|---|---|---|---|---|---|
| R1 | 11.19 | 0 | 11.19 | 11.37 | 14.12 | 0 | 14.12 | 14.41 |
| R2 | 18.92 | 0 | 18.92 | 19.01 | 22.18 | 0 | 22.18 | 22.33 |
| R3 | 14.98 | 0 | 14.98 | 15.02 | 18.63 | 0 | 18.63 | 18.74 |
| R4 | 12.99 | 0 | 12.99 | 13.20 | 16.33 | 0 | 16.33 | 16.66 |
| RISO | 0.65 | 0 | 0.65 | 0.67 | 0.84 | 0 | 0.84 | 0.87 |
| RSENSOR | 0.61 | 0 | 0.61 | 0.62 | 0.73 | 0 | 0.73 | 0.75 |
| CCII0 bias | 0.72 | 0.48 | 0.86 | 0.87 | 1.46 | 0.81 | 1.67 | 1.70 |
| CCII0 input pairs | 3.38 | 2.29 | 4.08 | 4.13 | 4.58 | 2.45 | 5.19 | 5.30 |
| CCII0 folded cascodes | 3.31 | 1.31 | 3.56 | 3.60 | 4.88 | 1.70 | 5.16 | 5.27 |
| CCII0 floating sources | 0.29 | 0.05 | 0.29 | 0.29 | 0.15 | 0.02 | 0.15 | 0.16 |
| CCII0 output and z copies | 30.62 | 20.02 | 36.58 | 36.97 | 32.72 | 16.83 | 36.80 | 37.26 |
| CCII0 miller | 2.19 | 0 | 2.19 | 2.21 | 2.55 | 0 | 2.55 | 2.59 |
| CCII0 z mirrors | 30.28 | 19.96 | 36.27 | 36.65 | 32.26 | 16.75 | 36.35 | 36.79 |
| CCII1 bias | 0.97 | 0.74 | 1.22 | 1.28 | 1.07 | 0.52 | 1.19 | 1.11 |
| CCII1 input pairs | 14.10 | 17.29 | 22.31 | 22.15 | 20.28 | 19.35 | 28.03 | 27.61 |
| CCII1 folded cascodes | 14.19 | 10.48 | 17.64 | 17.46 | 21.35 | 13.09 | 25.05 | 24.59 |
| CCII1 floating sources | 0.14 | 0.02 | 0.14 | 0.14 | 0.25 | 0.03 | 0.25 | 0.25 |
| CCII1 output and z copies | 30.20 | 19.94 | 36.19 | 36.54 | 32.36 | 16.78 | 36.45 | 36.79 |
| CCII1 miller | 0.91 | 0 | 0.91 | 0.93 | 0.59 | 0 | 0.59 | 0.62 |
| CCII1 z mirrors | 30.05 | 19.91 | 36.05 | 36.43 | 32.23 | 16.74 | 36.32 | 36.77 |
| CCII2 bias | 0.48 | 0.35 | 0.60 | 0.52 | 1.01 | 0.62 | 1.19 | 1.11 |
| CCII2 input pairs | 10.32 | 12.97 | 16.57 | 16.80 | 15.02 | 14.57 | 20.93 | 21.32 |
| CCII2 folded cascodes | 10.42 | 7.87 | 13.06 | 13.24 | 15.82 | 9.86 | 18.64 | 19.01 |
| CCII2 floating sources | 0.14 | 0.02 | 0.15 | 0.15 | 0.25 | 0.03 | 0.25 | 0.25 |
| CCII2 output and z copies | 22.49 | 15.05 | 27.06 | 27.77 | 24.23 | 12.68 | 27.34 | 28.14 |
| CCII2 miller | 0.42 | 0 | 0.42 | 0.43 | 0.26 | 0 | 0.26 | 0.28 |
| CCII3 bias | 1.31 | 0.97 | 1.63 | 1.60 | 1.32 | 0.59 | 1.44 | 1.50 |
| CCII3 input pairs | 15.81 | 17.95 | 23.92 | 24.00 | 21.05 | 19.58 | 28.75 | 28.91 |
| CCII3 folded cascodes | 15.86 | 10.86 | 19.22 | 19.27 | 22.17 | 13.26 | 25.83 | 26.00 |
| CCII3 floating sources | 0.25 | 0.04 | 0.25 | 0.26 | 0.30 | 0.04 | 0.30 | 0.30 |
| CCII3 output and z copies | 43.45 | 27.02 | 51.16 | 51.71 | 43.52 | 22.25 | 48.88 | 49.44 |
| CCII3 miller | 1.83 | 0 | 1.83 | 1.87 | 1.40 | 0 | 1.40 | 1.43 |
| CCII3 z mirrors | 43.15 | 26.96 | 50.87 | 51.42 | 43.25 | 22.19 | 48.61 | 49.17 |
| CCII4 bias | 0.64 | 0.45 | 0.78 | 0.92 | 1.43 | 0.91 | 1.69 | 1.85 |
| CCII4 input pairs | 13.63 | 17.10 | 21.87 | 21.90 | 19.71 | 19.17 | 27.50 | 27.63 |
| CCII4 folded cascodes | 13.79 | 10.40 | 17.27 | 17.29 | 20.75 | 12.97 | 24.47 | 24.61 |
| CCII4 floating sources | 0.19 | 0.03 | 0.19 | 0.19 | 0.21 | 0.03 | 0.22 | 0.22 |
| CCII4 output and z copies | 0.93 | 0.32 | 0.98 | 1.10 | 1.71 | 0.50 | 1.78 | 1.93 |
| CCII4 miller | 0.76 | 0 | 0.76 | 0.77 | 1.18 | 0 | 1.18 | 1.20 |
| BIAS (bias generator, bench only) | 0 | 0 | 0 | 0.18 | 0 | 0 | 0 | 0.41 |
| RREF (bench only) | | | | 1.41 | | | | 1.75 |

The densities of every term at the four spot frequencies are printed by the same command.

## Accuracy

`tests/test_noise.py` holds the model to the bench's per-source output at tt and at ff_hot_high, term by term as finding R4 of the design review asks. Each term's density must be within 20 % of the bench at 1 kHz, 10 kHz, 100 kHz and 1 MHz. A term that carries less than 1 % of the bench's output power at a frequency is held in absolute terms instead: its power may differ from the bench's by at most 0.2 % of the total power there. The integrated total must be within 10 % of `lp_noise_uvrms`. All terms pass (`pytest -s tests/test_noise.py` on the step 4b tree, with the bias generator in the biquad).

| check | worst case | figure |
|---|---|---|
| relative, 20 % | CCII1 folded cascodes at 1 MHz, ff_hot_high | +6.3 % |
| absolute, 0.2 % of the total power | R1 at 1 MHz, tt | -0.03 % |
| integrated, 10 % | tt and ff_hot_high | -0.9 % |

The CCII1 error at 1 MHz comes from its Z and far-end sources, which are added as uncorrelated. ngspice gives only the magnitude of each device's noise at an output, so their correlation is not known. The far-end part is 2.7 nV/rtHz against 23.4 nV/rtHz at Z for the input pairs at ff_hot_high, and the bench lies between the correlated sum and the difference. The model also holds VCM at ac ground. The Z current of CCII4 therefore does not reach the output in the model, while the bench carries it through the reference's 100 Ohm (1.27 nV/rtHz at 1 kHz at tt, under 0.01 % of the power).

Two hand calculations hold the absolute level. The current of R2 enters X3 and is conveyed to the lowpass node, where the integrator balances it with V2 / R2 while the loop holds V2 = V3 at low frequency. The density is therefore sqrt(4kT R2) = 18.72 nV/rtHz for R2 = 29 x 729.29 Ohm = 21.15 kOhm at 27 °C, and both the bench and the model give 18.72 nV/rtHz at 1 kHz. The sensor resistor's current takes the signal path with a transimpedance of R3 (16.04 kOhm), which gives 0.65 nV/rtHz (0.66 nV/rtHz in the bench), and the 100 Ohm of the reference moves VCM, which the whole loop follows at low frequency, which gives 1.29 nV/rtHz.

## Run times

With a load average of 2 to 7 on the machine, one model evaluation takes 5.9 s to 7.5 s per corner (two matrix runs and five conveyor runs), and one bench run takes 5.5 s to 8.0 s. `python3 -m samplechain.noise` takes 41 s for the three corners and `pytest tests/test_noise.py` takes 39 s.

## Limits of the model

- The bias generator's noise is not modelled. It is in the bench, where it is read as the term BIAS, and a test holds its share below 1e-3 of the output power.
- The conveyors of the model are measured alone with an ideal 10 uA bias current, while in the bench each one is fed by the generator, whose op bench gives 9.85 uA to 10.04 uA over the corners (section Currents per corner of "Bias generator").
- The figures are for the schematic. The resistor strings' poly-to-substrate capacitance is in the bench and not in the model, and the extracted netlist has not been run yet.
- The correlation between a device's Z and far-end sources is ignored, as described above.
- The position decks that measure each conveyor's noise load X1 and X4 with R3 alone, without the lead capacitor across it (Biquad sizing, section Terminations and lead capacitor).
- The model holds VCM at ac ground, while the bench drives it through 100 Ohm. With RT4 the current into VCM passes that resistor, and the bench's R2 term at 1 kHz is 1.4 % above the model's (21.74 against 21.44 nV/rtHz at tt, a listed miss of the noise tests).
