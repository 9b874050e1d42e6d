# Lowpass noise

The lowpass output noise of the biquad schematic (`cells/biquad_class1a.spice`, with R1 = R3 = 25 and R2 = R4 = 33 units of 640.6 Ohm and C1 = C2 = 12 MIM units) is 123.8 uVrms at tt and 132.4 uVrms at ff_hot_high, integrated from 1 kHz to 1 MHz. More than nine tenths of the noise power comes from the conveyors and the rest from the filter resistors. The largest single source is the Z side of CCII3 (its output and Z copies and its Z mirrors), whose current reaches the lowpass node directly. Flicker noise takes about a third of the power at tt. Most of it comes from the output, copy and mirror devices, and most of the rest from the input pairs.

The locked row noise_lp allows 150 uVrms at every corner, and finding R15 of the "Design review of the architecture" asks for a margin of at least 10 % at ff_hot_high. The stretch row dr asks for at least 66 dB from a 1 Vpp sine at the lowpass output.

## Results

All figures come from `python3 -m samplechain.noise` at commit 3d30e67, which runs the noise testbench and the model at each corner. `signoff sim` of the same deck on the schematic, with a configuration that lists the bench, printed the same testbench figures at every corner.

| corner | noise | dr | 1 kHz | 10 kHz | 100 kHz | 1 MHz | model | model error |
|---|---|---|---|---|---|---|---|---|
| tt | 123.79 uVrms | 69.12 dB | 692.7 | 267.9 | 139.0 | 82.0 | 122.72 uVrms | -0.9 % |
| ss_cold_low | 125.14 uVrms | 69.02 dB | 801.5 | 305.8 | 151.6 | 62.9 | 124.18 uVrms | -0.8 % |
| ff_hot_high | 132.35 uVrms | 68.53 dB | 635.8 | 249.4 | 134.8 | 125.5 | 131.10 uVrms | -0.9 % |

Densities are in nV/rtHz. At ff_hot_high the noise is 11.8 % under 150 uVrms, so the 10 % margin (135 uVrms) is met with 2.65 uV to spare. The density at 1 MHz is highest at ff_hot_high because the filter's Q is highest at that corner.

## Testbench

`benches/noise.sp` (bench `noise`) places the biquad as the ac bench does: the sensor's 1 pF and 10 MOhm beside the input current source, VCM driven at 1.5 V through 100 Ohm, and 10 uA into each of the five bias inputs. It runs `noise v(lp) iin dec 20 1k 1meg 1`. The trailing summary step keeps every source's share, so that the bench elements can be reported. The sign-off configuration selects KLU, which has no noise analysis, so the deck sets `option sparse` first.

| figure | unit | meaning |
|---|---|---|
| lp_noise_uvrms | uVrms | output noise integrated from 1 kHz to 1 MHz |
| dr_db | dB | 20 log10(0.5 V / sqrt(2) / lp_noise_uvrms) |
| lp_noise_1k, lp_noise_10k, lp_noise_100k, lp_noise_1meg | nV/rtHz | output noise density at 1 kHz, 10 kHz, 100 kHz and 1 MHz |
| rsensor_noise_uvrms | uVrms | share of the sensor's 10 MOhm |
| rref_noise_uvrms | uVrms | share of the reference's 100 Ohm |

The figure counts every noise source of the deck. The sensor resistor is part of the read-out bench of the specification, and the 100 Ohm is the modelled output resistance of the read-out's reference, so both stay in. The bias inputs are ideal current sources, which are noiseless in ngspice. They stand in for the bias generator, whose own noise is not yet included.

| bench element | tt | ss_cold_low | ff_hot_high | share of the power at tt |
|---|---|---|---|---|
| rsensor (10 MOhm) | 0.62 uVrms | 0.55 uVrms | 0.75 uVrms | 0.003 % |
| rref (100 Ohm) | 1.41 uVrms | 1.15 uVrms | 1.75 uVrms | 0.013 % |
| ib0 to ib4, vref | 0 | 0 | 0 | 0 |

## Noise model

`samplechain.noise` predicts the output power as a sum of independent terms, one per resistor and one per device group of each conveyor position, each with a white and a flicker part. The groups are the comment headers of the conveyor netlists (bias, input pairs, folded cascodes, floating sources, output and z copies, miller, z mirrors).

Every term is a noise current times the squared magnitude of its transimpedance to the lowpass node. The transimpedances come from the network of the measured-matrix model (`symbolic.measured_response`), in which every conveyor is stamped with its Y, X and Z admittance matrix measured on the noise sweep. One adjoint solution per frequency gives the transimpedance from every node at once.

- A resistor contributes 4kT/R at the corner's temperature, injected across its two nodes. The terms are R1, R2, R3, R4, the isolation string (RISO) and the sensor resistor (RSENSOR).
- A conveyor is simulated alone at each position, with Y and Z held at VCM and its X node loaded as in the filter. ngspice's per-device noise gives each group's short-circuit noise current at Z. This current includes the follower's noise, which the X load turns into a current that is conveyed to Z.
- CCII1 and CCII4 share R3, whose far end is the other conveyor's X node. For these two positions the current that the follower's X noise voltage drives through R3 into its far end is taken as a second source at that node (X4 for CCII1, X1 for CCII4). CCII4's Z is tied to VCM, so its far-end source is its only path.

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
| resistors R1 to R4, RISO, RSENSOR | 29.58 | 29.84 | 5.8 % | 36.08 | 36.49 | 7.6 % |
| CCII0 | 51.77 | 52.25 | 17.8 % | 52.18 | 52.83 | 15.9 % |
| CCII1 | 58.41 | 58.71 | 22.5 % | 63.62 | 63.71 | 23.2 % |
| CCII2 | 34.24 | 34.97 | 8.0 % | 39.08 | 40.02 | 9.1 % |
| CCII3 | 78.37 | 79.04 | 40.8 % | 78.89 | 79.70 | 36.3 % |
| CCII4 | 27.91 | 28.00 | 5.1 % | 36.92 | 37.13 | 7.9 % |
| all white parts | 101.51 | | | 113.86 | | |
| all flicker parts | 68.95 | | | 64.98 | | |

The Z sides of CCII0 and CCII1 carry the same noise, because CCII0's Z current enters X1 and is conveyed by CCII1 to HP, where CCII1's own Z current goes. CCII4 adds noise only through its follower, whose X noise voltage drives R3 into X1.

Each term in uVrms, with the model's white and flicker parts:

| term | tt white | tt flicker | tt model | tt bench | ff_hot_high white | ff_hot_high flicker | ff_hot_high model | ff_hot_high bench |
|---|---|---|---|---|---|---|---|---|
| R1 | 11.17 | 0 | 11.17 | 11.36 | 14.09 | 0 | 14.09 | 14.38 |
| R2 | 18.90 | 0 | 18.90 | 19.00 | 22.14 | 0 | 22.14 | 22.29 |
| R3 | 14.96 | 0 | 14.96 | 15.02 | 18.60 | 0 | 18.60 | 18.71 |
| R4 | 12.97 | 0 | 12.97 | 13.19 | 16.30 | 0 | 16.30 | 16.63 |
| RISO | 0.65 | 0 | 0.65 | 0.67 | 0.84 | 0 | 0.84 | 0.87 |
| RSENSOR | 0.61 | 0 | 0.61 | 0.62 | 0.73 | 0 | 0.73 | 0.75 |
| CCII0 bias | 0.72 | 0.48 | 0.86 | 0.87 | 1.45 | 0.81 | 1.66 | 1.69 |
| CCII0 input pairs | 3.38 | 2.29 | 4.08 | 4.14 | 4.57 | 2.44 | 5.18 | 5.29 |
| CCII0 folded cascodes | 3.31 | 1.31 | 3.56 | 3.61 | 4.87 | 1.70 | 5.15 | 5.26 |
| CCII0 floating sources | 0.29 | 0.05 | 0.29 | 0.29 | 0.15 | 0.02 | 0.15 | 0.16 |
| CCII0 output and z copies | 30.57 | 19.99 | 36.52 | 36.86 | 32.63 | 16.78 | 36.69 | 37.15 |
| CCII0 miller | 2.19 | 0 | 2.19 | 2.21 | 2.55 | 0 | 2.55 | 2.59 |
| CCII0 z mirrors | 30.23 | 19.92 | 36.21 | 36.54 | 32.17 | 16.70 | 36.24 | 36.68 |
| CCII1 bias | 0.97 | 0.74 | 1.22 | 1.29 | 1.07 | 0.52 | 1.19 | 1.11 |
| CCII1 input pairs | 14.11 | 17.29 | 22.31 | 22.17 | 20.29 | 19.35 | 28.04 | 27.61 |
| CCII1 folded cascodes | 14.19 | 10.48 | 17.64 | 17.50 | 21.36 | 13.10 | 25.05 | 24.59 |
| CCII1 floating sources | 0.14 | 0.02 | 0.14 | 0.14 | 0.25 | 0.03 | 0.25 | 0.25 |
| CCII1 output and z copies | 30.15 | 19.91 | 36.13 | 36.43 | 32.27 | 16.73 | 36.34 | 36.68 |
| CCII1 miller | 0.90 | 0 | 0.90 | 0.93 | 0.59 | 0 | 0.59 | 0.61 |
| CCII1 z mirrors | 30.00 | 19.87 | 35.98 | 36.32 | 32.14 | 16.69 | 36.22 | 36.67 |
| CCII2 bias | 0.48 | 0.35 | 0.59 | 0.52 | 1.01 | 0.62 | 1.19 | 1.11 |
| CCII2 input pairs | 10.30 | 12.95 | 16.55 | 16.80 | 15.01 | 14.55 | 20.91 | 21.30 |
| CCII2 folded cascodes | 10.41 | 7.86 | 13.04 | 13.26 | 15.81 | 9.85 | 18.62 | 18.99 |
| CCII2 floating sources | 0.14 | 0.02 | 0.15 | 0.15 | 0.25 | 0.03 | 0.25 | 0.25 |
| CCII2 output and z copies | 22.42 | 15.00 | 26.97 | 27.65 | 24.13 | 12.62 | 27.23 | 28.03 |
| CCII2 miller | 0.41 | 0 | 0.41 | 0.43 | 0.26 | 0 | 0.26 | 0.27 |
| CCII3 bias | 1.30 | 0.97 | 1.63 | 1.61 | 1.31 | 0.59 | 1.44 | 1.50 |
| CCII3 input pairs | 15.80 | 17.95 | 23.91 | 24.01 | 21.03 | 19.57 | 28.73 | 28.89 |
| CCII3 folded cascodes | 15.85 | 10.85 | 19.21 | 19.31 | 22.15 | 13.25 | 25.81 | 25.98 |
| CCII3 floating sources | 0.25 | 0.04 | 0.25 | 0.26 | 0.30 | 0.04 | 0.30 | 0.30 |
| CCII3 output and z copies | 43.40 | 27.00 | 51.11 | 51.58 | 43.41 | 22.20 | 48.76 | 49.32 |
| CCII3 miller | 1.83 | 0 | 1.83 | 1.86 | 1.39 | 0 | 1.39 | 1.42 |
| CCII3 z mirrors | 43.10 | 26.94 | 50.82 | 51.29 | 43.14 | 22.14 | 48.49 | 49.05 |
| CCII4 bias | 0.64 | 0.45 | 0.78 | 0.92 | 1.43 | 0.91 | 1.70 | 1.86 |
| CCII4 input pairs | 13.63 | 17.10 | 21.87 | 21.92 | 19.72 | 19.18 | 27.50 | 27.63 |
| CCII4 folded cascodes | 13.79 | 10.40 | 17.27 | 17.33 | 20.76 | 12.97 | 24.48 | 24.62 |
| CCII4 floating sources | 0.19 | 0.03 | 0.19 | 0.19 | 0.21 | 0.03 | 0.22 | 0.22 |
| CCII4 output and z copies | 0.93 | 0.32 | 0.98 | 1.11 | 1.72 | 0.50 | 1.79 | 1.93 |
| CCII4 miller | 0.76 | 0 | 0.76 | 0.78 | 1.18 | 0 | 1.18 | 1.21 |
| RREF (bench only) | | | | 1.41 | | | | 1.75 |

The densities of every term at the four spot frequencies are printed by the same command.

## Accuracy

`tests/test_noise.py` holds the model to the bench's per-source output at tt and at ff_hot_high, term by term as finding R4 of the design review asks. Each term's density must be within 20 % of the bench at 1 kHz, 10 kHz, 100 kHz and 1 MHz. A term that carries less than 1 % of the bench's output power at a frequency is held in absolute terms instead: its power may differ from the bench's by at most 0.2 % of the total power there. The integrated total must be within 10 % of `lp_noise_uvrms`. All terms pass (`pytest -s tests/test_noise.py` at commit 3d30e67).

| check | worst case | figure |
|---|---|---|
| relative, 20 % | CCII1 folded cascodes at 1 MHz, ff_hot_high | +6.3 % |
| absolute, 0.2 % of the total power | R1 at 1 MHz, tt | -0.03 % |
| integrated, 10 % | tt and ff_hot_high | -0.9 % |

The CCII1 error at 1 MHz comes from its Z and far-end sources, which are added as uncorrelated. ngspice gives only the magnitude of each device's noise at an output, so their correlation is not known. The far-end part is 2.7 nV/rtHz against 23.4 nV/rtHz at Z for the input pairs at ff_hot_high, and the bench lies between the correlated sum and the difference. The model also holds VCM at ac ground. The Z current of CCII4 therefore does not reach the output in the model, while the bench carries it through the reference's 100 Ohm (1.26 nV/rtHz at 1 kHz at tt, under 0.01 % of the power).

Two hand calculations hold the absolute level. The current of R2 enters X3 and is conveyed to the lowpass node, where the integrator balances it with V2 / R2 while the loop holds V2 = V3 at low frequency. The density is therefore sqrt(4kT R2) = 18.72 nV/rtHz for R2 = 21.14 kOhm at 27 °C, which both the bench and the model give at 1 kHz. The sensor resistor's current takes the signal path with a transimpedance of R3, which gives 0.65 nV/rtHz, and the 100 Ohm of the reference moves VCM, which the whole loop follows at low frequency, which gives 1.29 nV/rtHz.

## Run times

With a load average of 2 to 5 on the machine, one model evaluation takes 4.0 s to 5.6 s per corner (two matrix runs and five conveyor runs), and one bench run takes 2.3 s to 3.1 s. `pytest tests/test_noise.py` takes 20 s to 26 s.

## Limits of the model

- The bias generator is not included, because the bench feeds the bias inputs from ideal sources.
- The figures are for the schematic. The resistor strings' poly-to-substrate capacitance is in the bench and not in the model, and the extracted netlist has not been run yet.
- The correlation between a device's Z and far-end sources is ignored, as described above.
