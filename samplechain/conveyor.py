import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import sympy

from samplechain import spice

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"

FINGER_WIDTH = 10.0
COPY_LENGTH = 2.0
# short cascodes keep the cascode poles of the output stage above the loop's crossover
NMOS_CASCODE_LENGTH = 2.0
PMOS_CASCODE_LENGTH = 1.0
FLOATING_LENGTH = 6.0
HEADROOM_SHARE = 0.55
# the floating sources run below the replica's current density, so 0.4 gives about 5 uA
REPLICA_RATIO = 0.4
MILLER_SIDE = 25.0
SIZING_CORNER = "ss_cold_low"
RZ_CORNER = "ff_hot_high"
RZ_MIN = 5e6
# c of the filter at the design point; x is loaded by r1 = 1 / (w0 c)
FILTER_CAPACITANCE = 12e-12

BENCHES = {
    "ccii": ("iq_ua",),
    "ccii_step": ("overshoot_pct", "lag_deg"),
    "ccii_noise": ("z_noise_narms",),
}
BENCH_FOLDER = Path(__file__).resolve().parents[1] / "benches"
BENCH_FIGURES = tuple(figure for figures in BENCHES.values() for figure in figures)
# row, bench figure, greatest value and the corners it holds at
ROWS = (
    ("ccii_pos_overshoot", "overshoot_pct", 10.0, tuple(spice.CORNERS)),
    ("ccii_pos_lag", "lag_deg", 2.0, tuple(spice.CORNERS)),
    ("ccii_pos_z_noise", "z_noise_narms", 4.0, tuple(spice.CORNERS)),
    ("ccii_pos_iq", "iq_ua", 40.0, ("tt",)),
)
# rows that stay open in signoff/pending, printed in the netlist rather than refused
OPEN_ROWS = {
    "ccii_pos_lag": "the output stage at 5 uA sets the second pole near 20 MHz, so a 2 degree lag cannot meet the overshoot row",
}

CONVEYOR_KEYS = {"bias_current", "window", "full_scale_current", "output_quiescent_current"}
FILTER_KEYS = {"f0_hz", "q", "vdd", "vdd_min"}


class SizingError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nodes: tuple
    model: str
    w: float
    l: float
    nf: int = 1

    def line(self):
        if self.model == MIM:
            return f"X{self.name} {' '.join(self.nodes)} {MIM} w={self.w:g} l={self.l:g}"
        return f"X{self.name} {' '.join(self.nodes)} {self.model} w={self.w:g} l={self.l:g} nf={self.nf}"


def load_spec(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such specification")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from error
    for table, keys in (("filter", FILTER_KEYS), ("conveyor", CONVEYOR_KEYS)):
        section = data.get(table)
        if not isinstance(section, dict):
            raise SizingError(f"{path}: table [{table}] is missing")
        unknown = set(section) - keys
        if unknown:
            raise SizingError(f"{path}: [{table}] has unknown key {sorted(unknown)[0]}")
        for key in keys:
            value = section.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SizingError(f"{path}: [{table}] {key} must be a number")
            if not math.isfinite(value) or value <= 0:
                raise SizingError(f"{path}: [{table}] {key} must be finite and above zero")
    return data


def common_mode(spec):
    # balanced z windows at the lowest supply
    return spec["filter"]["vdd_min"] / 2


def headroom(spec):
    vcm = common_mode(spec)
    window = spec["conveyor"]["window"]
    budget = min(vcm - window, spec["filter"]["vdd_min"] - vcm - window) / 2
    if budget <= 0.1:
        raise SizingError(f"z window of +/-{window} V leaves {budget:.3f} V a device at {vcm} V")
    return budget


def saturation_voltage(kind, width, length, current, workdir):
    fingers = max(1, round(width / FINGER_WIDTH))
    model = NFET if kind == "n" else PFET
    if kind == "n":
        device = f"xm gate gate 0 0 {model} w={width:g} l={length:g} nf={fingers}\nib 0 gate {current:g}"
    else:
        device = f"xm gate gate vdd vdd {model} w={width:g} l={length:g} nf={fingers}\nib gate 0 {current:g}"
    deck = (f"device saturation voltage\n{spice.header(SIZING_CORNER)}vdd vdd 0 {{vdd}}\n{device}\n"
            f".control\nop\nlet vdsat = abs(@m.xm.m{model}[vdsat])\nprint vdsat\n.endc\n.end\n")
    return spice.run(deck, workdir, ["vdsat"])["vdsat"]


def output_width(kind, current, budget, workdir):
    for fingers in range(1, 33):
        width = fingers * FINGER_WIDTH
        vdsat = saturation_voltage(kind, width, COPY_LENGTH, current, Path(workdir) / f"{kind}{fingers}")
        if vdsat <= HEADROOM_SHARE * budget:
            return width
    raise SizingError(f"no {kind}-type output device up to 32 fingers holds {current * 1e6:.0f} uA in {budget:.3f} V")


def size(spec, workdir):
    conveyor = spec["conveyor"]
    budget = headroom(spec)
    peak = conveyor["full_scale_current"] + conveyor["output_quiescent_current"]
    wn = output_width("n", peak, budget, Path(workdir) / "nout")
    wp = output_width("p", peak, budget, Path(workdir) / "pout")
    nfn, nfp = round(wn / FINGER_WIDTH), round(wp / FINGER_WIDTH)
    wn_replica, wp_replica = REPLICA_RATIO * wn, REPLICA_RATIO * wp

    def n(name, d, g, s, w, l, nf=1):
        return Device(name, (d, g, s, "VSS"), NFET, w, l, nf)

    def p(name, d, g, s, w, l, nf=1):
        return Device(name, (d, g, s, "VDD"), PFET, w, l, nf)

    # ib sets 2 uA per square in the nmos mirrors; pb sets 1 uA per square in the pmos ones
    groups = {
        "bias": [
            n("MNB", "IB", "IB", "VSS", 10, 2, 2),
            n("MNT", "TN", "IB", "VSS", 6, 2),
            n("MNS1", "PB", "IB", "VSS", 2, 2),
            p("MPB", "PB", "PB", "VDD", 4, 2),
            p("MPT", "TP", "PB", "VDD", 12, 2, 2),
            n("MNS2", "VCP", "IB", "VSS", 1, 2),
            p("MPCP", "VCP", "VCP", "VDD", 1, 8),
            p("MPS2", "VCN", "PB", "VDD", 2, 2),
            n("MNCN", "VCN", "VCN", "VSS", 1, 16),
            n("MNS3", "VABP", "IB", "VSS", 1, 2),
            p("MPA2", "VABP", "VABP", "PA", 8.57, FLOATING_LENGTH),
            p("MPA1", "PA", "PA", "VDD", wp_replica, 2, max(1, round(wp_replica / 8))),
            p("MPS3", "VABN", "PB", "VDD", 2, 2),
            n("MNA2", "VABN", "VABN", "NA", 5, FLOATING_LENGTH),
            n("MNA1", "NA", "NA", "VSS", wn_replica, 2, max(1, round(wn_replica / 8))),
        ],
        "input pairs": [
            n("MN1", "FP1", "X", "TN", 20, 1, 2),
            n("MN2", "FP2", "Y", "TN", 20, 1, 2),
            p("MP1", "FN1", "X", "TP", 40, 1, 4),
            p("MP2", "FN2", "Y", "TP", 40, 1, 4),
        ],
        "folded cascodes": [
            p("MP3", "FP1", "PB", "VDD", 11, 2),
            p("MP4", "FP2", "PB", "VDD", 11, 2),
            p("MP5", "A1", "VCP", "FP1", 10, 2, 2),
            p("MP6", "PG", "VCP", "FP2", 10, 2, 2),
            n("MN3", "FN1", "B1", "VSS", 8, 3),
            n("MN4", "FN2", "B1", "VSS", 8, 3),
            n("MN5", "B1", "VCN", "FN1", 4, 2),
            n("MN6", "NG", "VCN", "FN2", 4, 2),
        ],
        "floating sources": [
            p("MPF", "B1", "VABP", "A1", 10.7, FLOATING_LENGTH),
            n("MNF", "A1", "VABN", "B1", 6.25, FLOATING_LENGTH),
            p("MPAB", "NG", "VABP", "PG", 10.7, FLOATING_LENGTH),
            n("MNAB", "PG", "VABN", "NG", 6.25, FLOATING_LENGTH),
        ],
        "output and z copies": [
            p("MPO", "XP", "PG", "VDD", wp, COPY_LENGTH, nfp),
            p("MPOC", "X", "VCP", "XP", wp / 2, PMOS_CASCODE_LENGTH, nfp),
            n("MNO", "XN", "NG", "VSS", wn, COPY_LENGTH, nfn),
            n("MNOC", "X", "VCN", "XN", wn, NMOS_CASCODE_LENGTH, nfn),
            p("MPZ", "ZP", "PG", "VDD", wp, COPY_LENGTH, nfp),
            p("MPZC", "Z", "VCP", "ZP", wp / 2, PMOS_CASCODE_LENGTH, nfp),
            n("MNZ", "ZN", "NG", "VSS", wn, COPY_LENGTH, nfn),
            n("MNZC", "Z", "VCN", "ZN", wn, NMOS_CASCODE_LENGTH, nfn),
        ],
        # triode devices in series with the miller capacitors move the right-half-plane zero
        "miller": [
            p("MRP", "PGR", "VSS", "PG", 1.3, 1),
            n("MRN", "NGR", "VDD", "NG", 1, 2),
            Device("CP", ("PGR", "X"), MIM, MILLER_SIDE, MILLER_SIDE),
            Device("CN", ("NGR", "X"), MIM, MILLER_SIDE, MILLER_SIDE),
        ],
    }
    return groups


# interdigitated in the layout, each with a dummy finger at both ends
MATCHED = (
    ("MN1", "MN2"),
    ("MP1", "MP2"),
    ("MP3", "MP4"),
    ("MP5", "MP6"),
    ("MN3", "MN4"),
    ("MN5", "MN6"),
    ("MPO", "MPZ"),
    ("MPOC", "MPZC"),
    ("MNO", "MNZ"),
    ("MNOC", "MNZC"),
    ("MPF", "MPAB"),
    ("MNF", "MNAB"),
)


def quiescent_expression(groups):
    """Supply current as exact mirror ratios of the bias input I_B plus both output quiescent currents."""
    devices = {d.name: d for group in groups.values() for d in group}
    bias, output = sympy.symbols("I_B I_out", positive=True)

    def ratio(name, reference):
        aspect = lambda d: sympy.nsimplify(devices[d].w) / sympy.nsimplify(devices[d].l)
        return aspect(name) / aspect(reference)

    pb = bias * ratio("MNS1", "MNB")
    pmos = sum(ratio(name, "MPB") for name in ("MPT", "MPS2", "MPS3", "MP3", "MP4"))
    return pb * (1 + pmos) + bias * (ratio("MNS2", "MNB") + ratio("MNS3", "MNB")) + 2 * output, (bias, output)


def predicted_quiescent(spec, groups):
    expression, (bias, output) = quiescent_expression(groups)
    conveyor = spec["conveyor"]
    return float(expression.subs({bias: conveyor["bias_current"], output: conveyor["output_quiescent_current"]}))


def netlist(spec_path, groups, quiescent):
    expression, _ = quiescent_expression(groups)
    lines = [f"* generated by samplechain.conveyor from {spec_path}; edit the generator, not this file",
             f"* predicted quiescent current at tt: {expression} = {quiescent * 1e6:.1f} uA",
             ".subckt ccii_pos Y X Z IB VDD VSS"]
    for group, devices in groups.items():
        lines.append(f"* {group}")
        lines.extend(device.line() for device in devices)
    lines.extend(f"* match {' '.join(group)}" for group in MATCHED)
    lines.append(".ends ccii_pos")
    return "\n".join(lines) + "\n"


def output_resistance(text, spec, workdir):
    """Least Z output resistance over the two halves of the Z window, at RZ_CORNER."""
    vcm = common_mode(spec)
    window = spec["conveyor"]["window"]
    low, high = vcm - window, vcm + window
    deck = (f"z output resistance\n{spice.header(RZ_CORNER)}{text}"
            f"vdd vdd 0 {{vdd}}\nib vdd ib {spec['conveyor']['bias_current']:g}\n"
            f"vy y 0 {vcm:g}\nrl x r {1 / (2 * math.pi * spec['filter']['f0_hz'] * FILTER_CAPACITANCE):.4g}\nvr r 0 {vcm:g}\n"
            f"vz z 0 {vcm:g}\nxdut y x z ib vdd 0 ccii_pos\n"
            f".control\ndc vz {low:g} {high:g} {window:g}\n"
            f"let rz_low = -{window:g} / (i(vz)[1] - i(vz)[0])\n"
            f"let rz_high = -{window:g} / (i(vz)[2] - i(vz)[1])\n"
            f"print rz_low\nprint rz_high\n.endc\n.end\n")
    figures = spice.run(deck, workdir, ["rz_low", "rz_high"])
    return min(figures["rz_low"], figures["rz_high"])


def check_output_resistance(rz):
    if not rz >= RZ_MIN:
        raise SizingError(f"z output resistance {rz / 1e6:.2f} MOhm at {RZ_CORNER} is under {RZ_MIN / 1e6:g} MOhm")
    return rz


def characterise(text, workdir):
    """Figures of the ccii benches on the schematic at every corner."""
    figures = {corner: {} for corner in spice.CORNERS}
    for bench, names in BENCHES.items():
        path = BENCH_FOLDER / f"{bench}.sp"
        if not path.is_file():
            raise SizingError(f"bench {path} is missing")
        title, body = path.read_text().split("\n", 1)
        for corner in spice.CORNERS:
            deck = f"{title}\n{spice.header(corner)}{text}\n{body}"
            figures[corner].update(spice.run(deck, Path(workdir) / bench / corner, names))
    return figures


def misses(figures):
    """Each row over its limit, with the worst corner and its value."""
    found = []
    for row, figure, limit, corners in ROWS:
        values = []
        for corner in corners:
            if corner not in figures or figure not in figures[corner]:
                raise SizingError(f"no {figure} at {corner} for row {row}")
            value = figures[corner][figure]
            if not math.isfinite(value):
                raise SizingError(f"{figure} at {corner} is {value}")
            values.append((value, corner))
        worst, corner = max(values)
        if worst > limit:
            found.append((row, figure, worst, corner, limit))
    return found


def check_rows(figures):
    """Refuse a design that misses a row not listed as open; return the open misses."""
    found = misses(figures)
    refused = [miss for miss in found if miss[0] not in OPEN_ROWS]
    if refused:
        row, figure, worst, corner, limit = refused[0]
        raise SizingError(f"row {row}: {figure} {worst:.3g} at {corner} is over {limit:g}")
    return [miss for miss in found if miss[0] in OPEN_ROWS]


def write_cell(spec_path, out, workdir="build/sizing"):
    spec = load_spec(spec_path)
    groups = size(spec, workdir)
    quiescent = predicted_quiescent(spec, groups)
    draft = netlist(Path(spec_path).as_posix(), groups, quiescent)
    rz = check_output_resistance(output_resistance(draft, spec, Path(workdir) / "rz"))
    figures = characterise(draft, Path(workdir) / "bench")
    notes = [f"* least z output resistance at {RZ_CORNER}: {rz / 1e6:.0f} MOhm"]
    for row, figure, worst, corner, limit in check_rows(figures):
        notes.append(f"* open row {row}: {figure} {worst:.2f} at {corner}, limit {limit:g}")
    text = draft.replace("\n.subckt", "\n" + "\n".join(notes) + "\n.subckt", 1)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return groups


def report(netlist_path, workdir="build/characterise"):
    """Bench figures of a netlist at every corner, for comparing compensation attempts."""
    path = Path(netlist_path)
    if not path.is_file():
        raise SizingError(f"{path}: no such netlist")
    figures = characterise(path.read_text(), Path(workdir) / path.stem)
    lines = [f"{corner:12s} " + " ".join(f"{name}={values[name]:.4g}" for name in BENCH_FIGURES)
             for corner, values in figures.items()]
    lines += [f"over: {row} {figure} {worst:.3g} at {corner}, limit {limit:g}"
              for row, figure, worst, corner, limit in misses(figures)]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m samplechain.conveyor SPEC OUT.spice\n"
              "       python3 -m samplechain.conveyor --characterise NETLIST", file=sys.stderr)
        return 2
    try:
        if argv[0] == "--characterise":
            print(report(argv[1]))
        else:
            write_cell(argv[0], argv[1])
    except (ValueError, OSError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
