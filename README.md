# samplechain

samplechain is the anti-alias stage of a 3.3 V sensor read-out on SKY130. The sensor current enters a current-driven, voltage-output CCII biquad of class I, type A ("Mixed-mode biquad circuits", Soliman, 1996), and the lowpass voltage is handed to a bootstrapped NMOS sample-and-hold switch. The filter is placed at f0 = 1 MHz and Q = 0.707 and must run from 3.0 V to 3.6 V and from -40 °C to 125 °C with the thick-oxide devices of the sky130A kit.

The `samplechain` Python package sizes the stage from a specification and writes its views. `samplechain size` reads the specification, checks the conveyor signs against the loop-sign conditions of the reference, sizes C1, C2 and R1 to R4 from its eqs. (9) to (11) in whole units of the kit's MIM capacitor and high-resistance poly, and predicts f0 and Q with a sympy model of the circuit (see the Biquad sizing document in `doc/`). It needs the specification's capacitance. Only the closed-loop sizer `python3 -m samplechain.biquad` accepts a specification without it, and then chooses the least number of MIM units that meets the noise row with 10 % margin at every corner and fits the area row. `samplechain write` also writes the transistor-level biquad schematic (`cells/biquad_class1a.spice`), whose resistors are corrected first on a model built from the conveyors' measured terminal matrices and then on the ac testbench at tt. It also sizes and draws the two current conveyors, the non-inverting ccii_pos and the inverting ccii_neg (see `doc/ccii_pos.md` and `doc/ccii_neg.md`, and the datasheet table of both in `doc/conveyors.md`). The sizer reads gm/ID, VGS, saturation-voltage and noise tables of the two thick-oxide transistors, which `python3 -m samplechain.gmid` measures with ngspice at the three corners, and characterises each netlist with its conveyor testbenches at every corner before it is written. The GDS is drawn with the package's own gdstk device primitives. The biquad contains its own bias generator (`cells/bias_gen.spice`, written by `python3 -m samplechain.bias`, see `doc/bias.md`), which feeds the five conveyors. The biquad and the bias generator have no layout yet. The other cells, the LEF, the Verilog-A model and the full datasheet are not built yet, and each stands as a row in `signoff/pending`. Sign-off holds the committed netlists, their figure files and the committed gm/ID table equal to the rebuilt ones. Sign-off itself is done by the `signoff` command on the configurations in `signoff/`.

## Set-up

```
python3 -m pip install -e '.[test]' && make
make test
```

The first command installs the package and runs the main job, which does the sizing and writes every view from `specs/biquad_class1a.toml` into `build/`. The second runs the tests with pytest beside `signoff run` on each sign-off configuration, and prints the pytest output after the sign-off runs. The output of each run is kept in `build/test/` (`pytest.log` and one `.out` file for each configuration).

The passives and the predicted f0 and Q of a specification are printed by:

```
samplechain size specs/biquad_class1a.toml
```

A conveyor netlist can be characterised on its own, at the three corners, with the testbench that sign-off runs:

```
python3 -m samplechain.conveyor --characterise cells/attempts/ccii_pos_indirect.spice
```

The datasheet table of both conveyors is generated from the last sign-off run with `make conveyors-sheet`, which writes `doc/conveyors.md`.

Sign-off holds the biquad's rows on the conveyor schematics, because the biquad has no layout yet. `make extracted-mismatch` runs the ac bench at tt and in the 30 mismatch samples with the conveyors' extracted netlists in the biquad, and judges the rows q_mismatch and boost_rest there. It is not part of CI, and took 40 minutes with `JOBS=6` on a busy eight-core machine.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is on `signoff/pending` |
| python3 | 3.11 or newer, with gdstk, numpy and sympy; pytest for the tests |
| ngspice | operating points for the sizer and the characterisation benches, one thread per run |
| magic | DRC and extraction |
| netgen | LVS |
| klayout | layout viewing and DRC |
| sky130A | the PDK, found under `$PDK_ROOT` |

## Repository

| path | contents |
|---|---|
| `cells/` | committed cell netlists with the schematic figures at tt that the biquad model reads (`*.figures.toml`); `cells/attempts/` holds the design attempts of the conveyors, the bias generator and the biquad, and the drawer changes tried on the conveyor layouts (`.patch`) |
| `benches/` | ngspice testbenches, three for each conveyor (`_dc`, `_step`, `_noise`), the biquad's `ac`, `op`, `noise`, `tran`, `stopband`, `powerup` and `inband` (the last four and `ac` with post scripts that measure their output), and the bias generator's `bias_op` and `startup` |
| `specs/` | design specifications in TOML |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `samplechain/` | the specification loader, the design equations, the sympy model, the sizer, netlist and layout writers, the gm/ID tables (`samplechain/tables/`) and the datasheet generator |
| `tests/cases/` | test inputs: netlists for the cell drawer, a behavioural conveyor for the benches, an ideal stand-in for the bias generator, a small sign-off output for the datasheet and a specification without capacitance |
| `tests/fixtures/` | the text of "Mixed-mode biquad circuits" (Soliman), copied unchanged, from which the tests read Tables 1 and 2 |
| `tests/faults/` | patches of the sign-off faults, each a deliberate test bug |
| `doc/` | the sizing reference, cell datasheets and the design review |

The biquad has dc solutions other than its normal one, with LP, BP and HP far from VCM. Each of its benches sets nodesets of 1.5 V on LP, BP, HP and X0 to X4 and raises the dc iteration limit (`itl1`), and writes the levels of LP, BP, HP and VCM that each analysis starts from, to `dc_state.dat` in the ac, op, noise, tran, stopband and inband benches. A transient starts from its first sample, and `ac` and `noise` from an `op` run just before them with the same options. The power-up bench checks its own operating point in its post script, with the same bound. The post scripts, and `python3 -m samplechain.dc_state` as the post of `op` and `noise`, fail the run when an output lies more than 100 mV from VCM, and the rows of that bench then get no figure.

`signoff/pending` lists the rows that are not met or not built yet, one row each with its reason. CI prints it at the end of every run.
