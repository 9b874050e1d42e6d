# Bias generator

The bias generator `bias_gen` feeds the five conveyors of the biquad. Each output sources the conveyor bias current of the specification (10 uA) into the IB input of one conveyor, which is an NMOS diode to VSS inside the cell. The core is a threshold-referenced source. A follower forces the gate-source voltage of an NMOS diode across a res_high_po string, so the reference current is VGS/R. The gate voltage falls with temperature as the resistor's value does, and the two drifts largely cancel over the corners.

The netlist is written by the generator from the specification:

```
python3 -m samplechain.bias specs/biquad_class1a.toml cells/bias_gen.spice
python3 -m samplechain.bias specs/biquad_class1a.toml cells/attempts/bias_gen_beta_multiplier.spice --topology beta_multiplier
```

The second command writes the rival constant-gm core, which was not kept (section Choice of the core). Only the thick-oxide transistors and res_high_po are used, every L is at least 1 um, and no instance carries m=.

| port | direction | function |
|---|---|---|
| IB0 to IB4 | out | bias current into a conveyor's IB input, 10 uA at tt |
| VDD | supply | 3.0 V to 3.6 V |
| VSS | supply | ground |

## Circuit

MN1 carries a quarter of the reference current from MP2, and its gate G sits on top of the resistor string. MN2 takes its gate from the drain of MN1 and its source from G, so the loop through MN1 and MN2 holds the string at VGS(MN1). The current of the string flows through MN2 into the reference mirror MP1 with its cascode MP1C. MN2 sits at VSB = VGS(MN1) with its body on VSS, which raises its own VGS but leaves the reference untouched, because only VGS(MN1) and R set the current.

The outputs copy MP1 one to one. Each is a low-voltage cascode, and MPB sets the common cascode gate VCASP from one eighth of the reference current, mirrored by MN3 from G. MP1 and the output devices therefore see the same source-drain voltage, 0.39 V to 0.65 V over the corners. MP2 has no cascode because node A sits a VGS above G, which leaves only 0.65 V under VDD at ss_cold_low. Its output conductance and impact-ionisation current move the current of MN1 with the supply, but VGS(MN1) follows that current only weakly.

| device | kind | W / L (um), fingers | drain, gate, source, body | current at tt | role |
|---|---|---|---|---|---|
| MP1 | pfet_g5v0d10v5 | 10 / 2, 4 | P1, PG, VDD, VDD | 10 uA | reference mirror |
| MP1C | pfet_g5v0d10v5 | 10 / 1, 4 | PG, VCASP, P1, VDD | 10 uA | reference cascode |
| MP2 | pfet_g5v0d10v5 | 2.5 / 2, 1 | A, PG, VDD, VDD | 2.5 uA | feed of MN1 |
| MN1 | nfet_g5v0d10v5 | 2.5 / 2, 1 | A, G, VSS, VSS | 2.5 uA | VGS reference |
| MN2 | nfet_g5v0d10v5 | 20 / 1, 2 | PG, A, G, VSS | 10 uA | follower into the string |
| R_1 to R_20 | res_high_po | 1.41 / 20.075, 20 in series | G to VSS | 10 uA | 98.03 kOhm at tt |
| MN3 | nfet_g5v0d10v5 | 1.25 / 2, 1 | VCASP, G, VSS, VSS | 1.25 uA | cascode bias |
| MPB | pfet_g5v0d10v5 | 0.5 / 5, 1 | VCASP, VCASP, VDD, VDD | 1.25 uA | cascode bias diode |
| MPO0 to MPO4 | pfet_g5v0d10v5 | 10 / 2, 4 | On, PG, VDD, VDD | 10 uA | output mirror |
| MPOC0 to MPOC4 | pfet_g5v0d10v5 | 10 / 1, 4 | IBn, VCASP, On, VDD | 10 uA | output cascode |
| MSU1A to MSU1C | pfet_g5v0d10v5 | 0.42 / 20, 1, three in series | VDD to S, gates on VSS | 0.52 uA | start-up pull-up |
| MSU2 | nfet_g5v0d10v5 | 2.5 / 2, 1 | S, G, VSS, VSS | 0.52 uA | holds S low once the core runs |
| MSU3 | nfet_g5v0d10v5 | 0.42 / 1, 1 | VCASP, S, VSS, VSS | off | pulls the cascode gate down |
| MSU4 | nfet_g5v0d10v5 | 0.42 / 1, 1 | PG, S, G, VSS | off | draws the mirror gate into the string |

The resistor string is sized at tt so that VGS(MN1)/R equals the bias current, with VGS read from the gm/ID table at a quarter of that current. Its units are the width of the biquad's resistors and near 20 um long, so the heads are a small part of the string.

## Start-up

At power-up every node starts at 0 V and the core can rest with no current, because the cascode gate VCASP then sits near VDD and holds MP1C off. The pull-up chain lifts S with the supply. S turns on MSU3, which pulls VCASP down, and MSU4, which draws PG into the string. The current into the string raises G, MSU2 then pulls S to about 20 mV, and both injectors turn off. After settling the branch draws only the current of the pull-up chain.

The testbench `benches/startup.sp` ramps VDD from 0 V to the corner's supply over 100 us and runs 300 us more. Five NMOS diodes of the conveyors' IB size (W = 10 um, L = 2 um, two fingers) are the loads. It prints `ib_ua`, the least of the five output currents averaged over the last 50 us, and `startup_ua`, the supply current that no core or output transistor draws over the same time. The drain and impact-ionisation currents of MP1, MP2, MPB and MPO0 to MPO4 are subtracted by name, so the bench runs on the schematic. The impact-ionisation term matters at ff_hot_high, where MP2 loses 0.25 uA to its well.

| corner | ib_ua | startup_ua | predicted pull-up | ib_ua without the branch |
|---|---|---|---|---|
| tt | 10.044 | 0.520 | 0.50 | 10.044 |
| ss_cold_low | 9.852 | 0.441 | 0.43 | 2.4e-6 |
| ff_hot_high | 10.001 | 0.577 | 0.55 | 0.0035 |

The rows are `ib_ua` within 10 % of 10 uA and `startup_ua` below 1 uA. The fault `tests/faults/startup_removed.patch` removes the start-up group from `cells/bias_gen.spice`. The ramp bench then finds the core off at ss_cold_low and ff_hot_high, which fails the `ib_ua` row, while at tt the core still starts near the top of the ramp. The bench runs without error on the patched cell, because none of its probes names a start-up device. The predicted pull-up is the square law through the top of the gm/ID table of the L = 16 um PMOS, scaled to 0.42 um by 60 um.

## Choice of the core

Each core was placed in the biquad as its `bias_gen` (instance XBIAS, which feeds IB0 to IB4), and the supply current of the filter was taken by the biquad's op bench `benches/op.sp` at every corner. The core whose current spreads less from the least to the greatest corner is kept.

| core | tt | ss_cold_low | ff_hot_high | worst over tt | greatest over least |
|---|---|---|---|---|---|
| threshold (VGS/R), kept | 247.1 uA | 234.2 uA | 255.8 uA | 1.035 | 1.092 |
| beta multiplier | 260.2 uA | 180.4 uA | 392.4 uA | 1.508 | 2.176 |

The beta multiplier sets gm = 2(1 - 1/sqrt(K))/R, so to first order its current follows 1/(mobility R^2) and climbs with temperature and with low resistors. It misses the 360 uA limit at ff_hot_high. The kept core holds the worst corner at 255.8 uA. With an ideal 10 uA source on each bias input in place of the generator (`tests/cases/bias/ideal_bias.spice`) the filter draws 231.8 uA, 223.2 uA and 240.9 uA. Scaled by the generator's output and added to its own current, these give the kept core's figures within 0.2 %, which checks the biquad deck by a second simulation.

The beta multiplier is drawn as a PMOS core with K = 4. MP2 is four fingers of 10 um with the resistor string from VDD to its source and its body tied to its source in a well of its own. The cascodes, outputs and start-up branch follow the kept cell. The figures of the table above come from `pytest -s tests/test_bias.py` on the step 4b tree with the generator wired into the biquad; they equal those of the earlier wrapper deck at commit e17959e. The figures of the next section come from `pytest -s tests/test_bias.py` at commit e17959e.

## Currents per corner

The sizer predicts the reference current from the resistor value at the corner (the kit's model expression, `kit.resistor_value`) and the core's equation solved on the gm/ID table. The own current is the reference, the feed of MN1, the cascode bias and the predicted pull-up. The op bench `benches/bias_op.sp` drives the five diode loads and prints the least and greatest output current, the own current (supply current less the five outputs) and the change of the output current from 3.0 V to 3.6 V at the corner's process and temperature.

| core | corner | R | output predicted | output op | own predicted | own op | 3.0 V to 3.6 V |
|---|---|---|---|---|---|---|---|
| threshold | tt | 98.03 kOhm | 10.00 uA | 10.04 uA | 14.25 uA | 14.39 uA | +0.52 % |
| threshold | ss_cold_low | 107.66 kOhm | 9.80 uA | 9.85 uA | 13.90 uA | 13.89 uA | +0.31 % |
| threshold | ff_hot_high | 89.25 kOhm | 9.81 uA | 10.00 uA | 14.03 uA | 14.89 uA | +2.06 % |
| beta multiplier | tt | 26.27 kOhm | 10.00 uA | 10.75 uA | 11.75 uA | 12.39 uA | +2.70 % |
| beta multiplier | ss_cold_low | 28.86 kOhm | 7.06 uA | 7.39 uA | 8.37 uA | 8.55 uA | +2.80 % |
| beta multiplier | ff_hot_high | 23.92 kOhm | 14.58 uA | 16.04 uA | 16.95 uA | 18.35 uA | +2.63 % |

Every prediction is within 10 % of the op bench, which finding R6 of the design review asks for. The largest errors are the kept core's own current at ff_hot_high (-5.8 %, mostly the impact-ionisation current of MP2) and the beta multiplier's output at ff_hot_high (-9.1 %). `bias.supply_current` predicts the filter's supply current with the kept core as 246.1 uA, 232.6 uA and 250.2 uA, within 2.2 % of the op bench. The sizer's supply check (`biquad.check_supply`) and the header of `cells/biquad_class1a.spice` use this prediction.

## Sign-off

`signoff/biquad_class1a.toml` lists `bias_gen` as a schematic cell, runs `benches/startup.sp` as the bench `startup`, and holds its figures in two rows of the project's own configuration at every corner: `bias_startup_ib` (`ib_ua` from 9 uA to 11 uA) and `bias_startup_branch` (`startup_ua` at most 1 uA). The [[fault]] `startup_removed` applies `tests/faults/startup_removed.patch` to a copy and must fail `bias_startup_ib`. The committed `cells/bias_gen.spice` is held equal to the generator's output by a [[rebuilt]] entry. The biquad instantiates the generator, so its ac, op, noise and tran benches all run with it.

## Not done

- The bias generator has no layout yet, which comes with the passive primitives. The resistor string alone takes about 1,200 um2 at the pitch that the biquad floorplan assumes for resistor units, against 1,500 um2 for the whole generator in the area budget.
- The filter draws 247.1 uA at tt with the generator, above the 230 uA that the supply budget gives the five conveyors and the bias at tt. The generator's own 14.4 uA is within its 15 uA, and the excess is the conveyors' current. A test holds this as a listed miss.
- The start-up bench reads device currents by their schematic names, so it cannot run on an extracted netlist as it stands.
