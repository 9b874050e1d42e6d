import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from samplechain import spice
from samplechain.kit import TABLE_COLUMNS, TABLE_LENGTHS, TRANSISTORS

WIDTH = 10.0
DRAIN_VOLTAGE = 1.0
# 1 nA/um to 21.5 uA/um, six points a decade
DENSITIES = tuple(1e-9 * 10 ** (step / 6) for step in range(27))
# a gate beyond the highest supply is of no use to a cell
GATE_LIMIT = 3.6
CLAMP_VOLTAGE = 4.0
PARALLEL_RUNS = 2


def deck(device, corner):
    polarity = 1 if "nfet" in device else -1
    lines = [f"gm/id sweep of {device} at {corner}", spice.header(corner).rstrip()]

    # each length has a servo copy, whose gate settles where its drain current equals the
    # source's, and a probe copy driven with that vgs for the noise run, because the servo
    # cancels its own drain noise
    for index, length in enumerate(TABLE_LENGTHS):
        gate, drain = f"gs{index}", f"ds{index}"
        sink, source = ("0", gate) if polarity > 0 else (gate, "0")
        lines += [f"xs{index} {drain} {gate} 0 0 {device} w={WIDTH:g} l={length:g}",
                  f"vs{index} {drain} 0 {polarity * DRAIN_VOLTAGE:g}",
                  f"is{index} {sink} {source} {DENSITIES[0] * WIDTH:.6e}",
                  f"fs{index} {gate} 0 vs{index} -1",
                  f"xp{index} dp{index} gp{index} 0 0 {device} w={WIDTH:g} l={length:g}",
                  f"vd{index} dp{index} 0 {polarity * DRAIN_VOLTAGE:g}",
                  f"vg{index} gp{index} 0 dc 0 ac 1",
                  f"hn{index} noise{index} 0 vd{index} 1"]

        # a clamp holds the servo gate near 4 V, because a long device at the top of the
        # sweep would otherwise run its gate off and stall the operating point of every length
        lines.append(f"bc{index} {gate} 0 i = {polarity} * 1e-3 * max({polarity} * v({gate}) - "
                     f"{CLAMP_VOLTAGE:g}, 0)")
    lines += [".control", "set numdgt=12"]

    for step, density in enumerate(DENSITIES):
        lines += [f"alter is{index} dc = {density * WIDTH:.6e}" for index in range(len(TABLE_LENGTHS))]
        lines.append("op")
        for index in range(len(TABLE_LENGTHS)):
            name = f"{index}_{step}"
            instance = f"@m.xs{index}.m{device}"
            lines += [f"alter vg{index} dc = v(gs{index})",
                      f"let vgs_{name} = {polarity} * v(gs{index})",
                      f"let id_{name} = abs(i(vs{index}))",
                      f"let gm_{name} = {instance}[gm]",
                      f"let gds_{name} = {instance}[gds]",
                      f"let vdsat_{name} = abs({instance}[vdsat])",
                      f"print vgs_{name} id_{name} gm_{name} gds_{name} vdsat_{name}"]
        for index in range(len(TABLE_LENGTHS)):
            name = f"{index}_{step}"
            lines += [f"noise v(noise{index}) vg{index} dec 1 1k 1meg",
                      "setplot previous",
                      f"let low_{name} = onoise_spectrum[0] ^ 2",
                      f"let high_{name} = onoise_spectrum[3] ^ 2",
                      f"print low_{name} high_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def figure_names():
    return [f"{quantity}_{index}_{step}"
            for quantity in ("vgs", "id", "gm", "gds", "vdsat", "low", "high")
            for index in range(len(TABLE_LENGTHS)) for step in range(len(DENSITIES))]


def sweep(device, corner, workdir):
    figures = spice.run(deck(device, corner), workdir, figure_names())
    rows = []
    for index, length in enumerate(TABLE_LENGTHS):
        for step, density in enumerate(DENSITIES):
            value = {quantity: figures[f"{quantity}_{index}_{step}"]
                     for quantity in ("vgs", "id", "gm", "gds", "vdsat", "low", "high")}
            current = density * WIDTH

            # rows stop where the device leaves saturation at the table's drain voltage
            if value["vdsat"] >= DRAIN_VOLTAGE or value["vgs"] > GATE_LIMIT:
                break

            # servo check
            if abs(value["id"] / current - 1) > 1e-4:
                raise spice.SpiceError(f"{device} at {corner}, L = {length:g} um: servo reached "
                                       f"{value['id']:.4g} A of {current:.4g} A in {workdir}")
            rows.append((device, corner, f"{length:g}", density, value["vgs"], value["gm"] / value["id"],
                         value["vdsat"], value["gds"] / value["id"], value["low"] / WIDTH,
                         value["high"] / WIDTH))
    return rows


def write(path, rows):
    text = ["# written by python3 -m samplechain.gmid; one finger of W = 10 um at |VDS| = 1.0 V and VBS = 0",
            "# pfet voltages are source to gate and source to drain, so that all read positive",
            "# sid is the drain noise current power density per um of width",
            ",".join(TABLE_COLUMNS)]
    for row in rows:
        text.append(",".join(row[:3]) + "," + ",".join(f"{number:.5g}" for number in row[3:]))
    path.write_text("\n".join(text) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python3 -m samplechain.gmid OUT.csv")
    out = Path(argv[0])
    out.parent.mkdir(parents=True, exist_ok=True)
    runs = [(device, corner, out.with_suffix("") / f"{device.split('__')[1]}_{corner}")
            for device in TRANSISTORS for corner in spice.CORNERS]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        tables = list(pool.map(lambda run: sweep(*run), runs))
    write(out, [row for table in tables for row in table])


if __name__ == "__main__":
    main()
