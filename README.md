# samplechain

samplechain is the anti-alias stage of a 3.3 V sensor read-out on SKY130. The sensor current enters a current-driven, voltage-output CCII biquad of class I, type A ("Mixed-mode biquad circuits", Soliman, 1996), and the lowpass voltage is handed to a bootstrapped NMOS sample-and-hold switch. The filter is placed at f0 = 1 MHz and Q = 0.707 and must run from 3.0 V to 3.6 V and from -40 °C to 125 °C with the thick-oxide devices of the sky130A kit.

The `samplechain` Python package sizes the stage from a typed specification and writes every view of it: SPICE netlists, GDS drawn with its own gdstk device primitives, a LEF, a Verilog-A model and a datasheet. Netlists and LEF are committed, and sign-off holds the committed copies equal to the ones just built. Sign-off itself is done by the `signoff` command on the configurations in `signoff/`.

## Set-up

```
python3 -m pip install -e '.[test]' && make
make test
```

The first command installs the package and runs the main job, which does the sizing and writes every view from `specs/biquad_class1a.toml` into `build/`. The second runs the tests with pytest and then `signoff run` on each sign-off configuration. The output of each run is kept in `build/test/`.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is on `signoff/pending` |
| ngspice | operating point, ac, tran and noise benches, one thread per run |
| magic | DRC and extraction |
| netgen | LVS |
| klayout | layout viewing and DRC |
| sky130A | the PDK, found under `$PDK_ROOT` |

## Repository

| path | contents |
|---|---|
| `cells/` | committed cell netlists |
| `benches/` | ngspice testbenches and their measurement scripts |
| `specs/` | design specifications in TOML |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `samplechain/` | the sizer, netlist and layout writers |
| `tests/cases/` | test inputs, including refused specifications |
| `tests/fixtures/` | reference data for the tests |
| `doc/` | design review and reference documents |

`signoff/pending` lists the rows that are not met or not built yet, one row each with its reason. CI prints it at the end of every run.
