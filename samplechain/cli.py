import argparse
import sys
from pathlib import Path

CELL_FOLDER = Path(__file__).resolve().parents[1] / "cells"


def write(spec_path, out_dir):
    from samplechain import conveyor
    from samplechain.layout import cell

    for name in conveyor.CELLS:
        netlist = out_dir / "cells" / f"{name}.spice"
        gds = out_dir / "gds" / f"{name}.gds"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        gds.parent.mkdir(parents=True, exist_ok=True)
        conveyor.write_cell(spec_path, netlist, name)
        status = cell.main([str(netlist), name, str(gds)])
        if status:
            raise RuntimeError(f"layout of {name} failed with status {status}")

    # closed on the committed conveyors, whose figures it reads
    from samplechain import assembly, biquad

    biquad.write(spec_path, out_dir / "cells" / f"{assembly.CELL}.spice", workdir=out_dir / "sizing" / assembly.CELL)


def size(spec_path, figures_folder):
    from samplechain import equations, spec

    loaded = spec.load(spec_path)
    design = equations.design(loaded)
    return equations.report(loaded, design, equations.read_figures(figures_folder))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="samplechain")
    commands = parser.add_subparsers(dest="command", required=True)
    size_parser = commands.add_parser("size", help="size the passives and predict f0 and Q")
    size_parser.add_argument("spec", type=Path)
    size_parser.add_argument("--figures", type=Path, default=CELL_FOLDER,
                             help="folder of the conveyors' figure files (default: the committed cells)")
    write_parser = commands.add_parser("write", help="size the conveyors and the biquad and write their netlists and GDS")
    write_parser.add_argument("spec", type=Path)
    write_parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        if not args.spec.is_file():
            raise OSError(f"specification not found: {args.spec}")
        if args.command == "size":
            print(size(args.spec, args.figures))
        elif args.command == "write":
            write(args.spec, args.out)
    except (ValueError, OSError, RuntimeError, ImportError) as error:
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"samplechain {args.command}: {message}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
