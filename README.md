# samplechain

samplechain is the anti-alias stage of a 3.3 V sensor read-out on SKY130. The sensor current enters a current-driven, voltage-output CCII biquad of class I, type A ("Mixed-mode biquad circuits", Soliman, 1996), and the lowpass voltage is handed to a bootstrapped NMOS sample-and-hold switch. The filter is placed at f0 = 1 MHz and Q = 0.707 and must run from 3.0 V to 3.6 V and from -40 °C to 125 °C with the thick-oxide devices of the sky130A kit.

The `samplechain` Python package sizes the stage from a specification and writes its views. So far it sizes and draws the non-inverting conveyor ccii_pos (see `doc/ccii_pos.md`). The netlist is written by the sizer from ngspice operating points on the kit models and is characterised with the conveyor testbench at every corner before it is written. The GDS is drawn with the package's own gdstk device primitives. The other cells, the LEF, the Verilog-A model and the datasheet are not built yet, and each stands as a row in `signoff/pending`. The committed netlist is held equal to the rebuilt one by sign-off. Sign-off itself is done by the `signoff` command on the configurations in `signoff/`.

## Set-up

```
python3 -m pip install -e '.[test]' && make
make test
```

The first command installs the package and runs the main job, which does the sizing and writes every view from `specs/biquad_class1a.toml` into `build/`. The second runs the tests with pytest and then `signoff run` on each sign-off configuration. The output of each run is kept in `build/test/`.

A conveyor netlist can be characterised on its own, at the three corners, with the testbench that sign-off runs:

```
python3 -m samplechain.conveyor --characterise cells/attempts/ccii_pos_indirect.spice
```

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
| `cells/` | committed cell netlists; `cells/attempts/` holds the compensation attempts of ccii_pos |
| `benches/` | ngspice testbenches and their measurement scripts |
| `specs/` | design specifications in TOML |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `samplechain/` | the sizer, netlist and layout writers |
| `tests/cases/` | test inputs: a netlist for the cell drawer and a behavioural conveyor for the bench |
| `doc/` | cell datasheets and the design review |

`signoff/pending` lists the rows that are not met or not built yet, one row each with its reason. CI prints it at the end of every run.
