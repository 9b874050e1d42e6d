import argparse
import sys
from pathlib import Path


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="samplechain")
    commands = parser.add_subparsers(dest="command", required=True)
    write_parser = commands.add_parser("write", help="size the conveyors and write their netlists and GDS")
    write_parser.add_argument("spec", type=Path)
    write_parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "write":
            if not args.spec.is_file():
                raise OSError(f"specification not found: {args.spec}")
            write(args.spec, args.out)
    except (ValueError, OSError, RuntimeError, ImportError) as error:
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"samplechain {args.command}: {message}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
