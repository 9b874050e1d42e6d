# ccii_pos

ccii_pos is the non-inverting second-generation current conveyor (K = +1) of the biquad. A complementary folded-cascode input stage drives a push-pull output whose class-AB bias is set by two floating sources (MPAB and MNAB) and their replicas. X is the follower's output and Z carries a cascoded copy of the output current. Miller capacitors of 16 um by 16 um (MIM) run from each output gate to X.

The netlist `cells/ccii_pos.spice` is written by `python3 -m samplechain.conveyor specs/biquad_class1a.toml OUT` and the layout by `python3 -m samplechain.layout.cell cells/ccii_pos.spice ccii_pos OUT.gds`. The sizer measures the saturation voltage of the output devices with ngspice at ss_cold_low and takes the least number of 10 um fingers whose saturation voltage at the full-scale current plus the output quiescent current stays within 55 % of the headroom per device. It then measures the Z output resistance at ff_hot_high and refuses a design under 5 MOhm.

## Ports

| port | direction | use |
|---|---|---|
| Y | input | high-impedance voltage input |
| X | input/output | follower output and current input |
| Z | output | current output, K = +1 |
| IB | input | 10 uA bias current, drawn from VDD into the cell |
| VDD | supply | 3.0 V to 3.6 V |
| VSS | supply | ground and substrate |

## Figures

After extraction with R and C (`signoff run signoff/biquad_class1a.toml`, bench `benches/ccii.sp`), over tt, ss_cold_low and ff_hot_high:

| figure | condition | least | greatest | limit |
|---|---|---|---|---|
| B | VCM = 1.5 V, X loaded by 13.3 kOhm to VCM | 0.99986 | 0.99995 | 0.995 to 1.0 |
| B | VCM - 0.75 V, same load | 0.99972 | 0.99987 | 0.995 to 1.0 |
| B | VCM + 0.75 V, same load | 0.99985 | 0.99999 | 0.995 to 1.0 |
| K | +/-1 uA at X, Z at VCM | 0.99983 | 0.99987 | 0.99 to 1.01 |
| K | +/-55 uA at X, Z at VCM and VCM +/- 0.75 V | 0.99399 | 1.0021 | 0.99 to 1.01 |
| Rx | +/-1 uA at X | 0.69 Ohm | 1.91 Ohm | at most 100 Ohm |
| quiescent current | tt, without IB | 34.4 uA | 34.4 uA | at most 40 uA |
| overshoot | 50 mV step, 13.3 kOhm and 1 pF at X | 43 % | 57 % | at most 10 % (not met) |

B is measured with X loaded, because the unloaded follower's B lies within 1e-5 of 1.0 and its sign is not defined by the design. The overshoot limit is not met, and the row is printed as a stretch row until the compensation is redesigned in step 2. The cell measures about 17,600 um2 (area figure of the same run).
