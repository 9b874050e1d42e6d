import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import sympy

from samplechain import equations, kit, spec as specification, spice

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"

FINGER_WIDTH = 10.0
COPY_LENGTH = 2.0
# short cascodes keep the cascode poles of the output stage above the loop's crossover
NMOS_CASCODE_LENGTH = 2.0
PMOS_CASCODE_LENGTH = 1.0
FOLDED_CASCODE_LENGTH = 1.0
# short floating sources and replicas keep the poles between the two output gates fast; the widths
# hold the aspect ratios that set the output quiescent current
FLOATING_LENGTH = 1.0
FLOATING_WIDTHS = {"MPA2": 0.93, "MNA2": 0.83, "MPF": 1.78, "MNF": 1.04, "MPAB": 1.78, "MNAB": 1.04}
HEADROOM_SHARE = 0.55
# short boost devices keep the rectifier nodes fast, because their current is a fraction of a microampere
# where the boost turns on; the mirrors give 30 times the rectified current at each output gate
BOOST_LENGTH = 0.5
BOOST_SENSE_WIDTHS = (2.0, 4.0)
BOOST_DIODE_WIDTH = 0.5
BOOST_OUTPUT_WIDTH = 15.0
# the pull side's diode and outputs return to VSN, which a wide diode holds above RPX at rest on a
# fraction of a microampere, so that the outputs stay off and leak nothing into the gates at 125 C
LIFT_DIODE_WIDTH = 80.0
LIFT_SOURCE = (1.0, 8.0)
# the floating sources run below the replica's current density, so 0.4 gives about 5 uA
REPLICA_RATIO = 0.4
# sides of the compensation capacitors from PG to VDD and from NG to VSS; ccii_neg's integrator
# position X3 drives 18.76 kOhm, whose higher loop gain needs the larger pair
COMPENSATION_SIDES = {"ccii_pos": (48.0, 26.0), "ccii_neg": (64.0, 36.0)}
SIZING_CORNER = "ss_cold_low"
RZ_CORNER = "ff_hot_high"
RZ_MIN = 5e6

CELLS = ("ccii_pos", "ccii_neg")
# bench suffix and the figures the sizer reads from it
BENCHES = {
    "dc": ("iq_ua",),
    "step": ("overshoot_pct", "lag_deg", "cx_pf"),
    "noise": ("z_noise_narms",),
}
BENCH_FOLDER = Path(__file__).resolve().parents[1] / "benches"
BENCH_FIGURES = tuple(figure for figures in BENCHES.values() for figure in figures)
# filter positions of each cell in its step bench
POSITIONS = {"ccii_pos": ("x2", "x4"), "ccii_neg": ("x0", "x1", "x3")}
# figures at tt that the biquad model reads, with the digits written for each
MODEL_FIGURES = {"dc": (("b", 6), ("k", 6), ("rx", 4), ("rz_mohm", 4)), "step": (("cx_pf", 4),)}
MODEL_CORNER = "tt"
QUIESCENT_LIMIT = {"ccii_pos": 40.0, "ccii_neg": 45.0}
# rows that stay open in signoff/pending, printed in the netlist rather than refused
OPEN_ROWS = {
    "ccii_pos_lag": "the load pole at X and the internal poles leave the loop about 10 MHz of crossover for 10 % overshoot",
    "ccii_neg_lag": "as ccii_pos, with the larger capacitors that the 18.76 kOhm position X3 needs",
    "ccii_neg_overshoot": "the input buffer position X0 drives the sensor behind 10 kOhm and a termination of twice R3, as long as the lowpass noise row asks",
    "ccii_neg_z_noise": "the two mirrors add four devices at the output current, whose white noise alone nears the limit",
}
CX_LIMIT = 0.12

class SizingError(ValueError):
    pass


def check_cell(cell):
    if cell not in CELLS:
        raise SizingError(f"cell {cell!r} is not a conveyor; the sizer writes {' and '.join(CELLS)}")
    return cell


def rows(cell):
    """Row, bench figure, greatest value and the corners it holds at."""
    check_cell(cell)
    every = tuple(spice.CORNERS)
    return (
        (f"{cell}_overshoot", "overshoot_pct", 10.0, every),
        (f"{cell}_lag", "lag_deg", 2.0, every),
        (f"{cell}_cx", "cx_pf", CX_LIMIT, every),
        (f"{cell}_z_noise", "z_noise_narms", 4.0, every),
        (f"{cell}_iq", "iq_ua", QUIESCENT_LIMIT[cell], ("tt",)),
    )


def open_row(row):
    return row in OPEN_ROWS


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


def common_mode(spec):
    return spec.filter.vcm


def headroom(spec):
    vcm = common_mode(spec)
    window = spec.conveyor.window
    budget = min(vcm - window, spec.filter.vdd_min - vcm - window) / 2
    if budget <= 0.1:
        raise SizingError(f"z window of +/-{window} V leaves {budget:.3f} V a device at {vcm} V")
    return budget


def output_width(kind, current, budget):
    """Least whole-finger width whose saturation voltage at the peak current fits its share of the headroom."""
    model = NFET if kind == "n" else PFET
    density = kit.largest_density(model, SIZING_CORNER, COPY_LENGTH, HEADROOM_SHARE * budget)
    fingers = max(1, math.ceil(current / density / FINGER_WIDTH - 1e-9))
    if fingers > 32:
        raise SizingError(f"no {kind}-type output device up to 32 fingers holds {current * 1e6:.0f} uA in {budget:.3f} V")
    return fingers * FINGER_WIDTH


def size(spec, cell="ccii_pos"):
    check_cell(cell)
    budget = headroom(spec)
    peak = spec.conveyor.full_scale_current + spec.conveyor.output_quiescent_current
    wn = output_width("n", peak, budget)
    wp = output_width("p", peak, budget)
    nfn, nfp = round(wn / FINGER_WIDTH), round(wp / FINGER_WIDTH)
    wn_replica, wp_replica = REPLICA_RATIO * wn, REPLICA_RATIO * wp

    # the inverting cell turns each copy round in a cascoded mirror of the other type
    inverting = cell == "ccii_neg"
    source_copy, sink_copy = ("MIN", "MIP") if inverting else ("Z", "Z")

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
            p("MPA2", "VABP", "VABP", "PA", FLOATING_WIDTHS["MPA2"], FLOATING_LENGTH),
            p("MPA1", "PA", "PA", "VDD", wp_replica, 2, max(1, round(wp_replica / 8))),
            p("MPS3", "VABN", "PB", "VDD", 2, 2),
            n("MNA2", "VABN", "VABN", "NA", FLOATING_WIDTHS["MNA2"], FLOATING_LENGTH),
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
            p("MP5", "A1", "VCP", "FP1", 5, FOLDED_CASCODE_LENGTH),
            p("MP6", "PG", "VCP", "FP2", 5, FOLDED_CASCODE_LENGTH),
            n("MN3", "FN1", "B1", "VSS", 8, 3),
            n("MN4", "FN2", "B1", "VSS", 8, 3),
            n("MN5", "B1", "VCN", "FN1", 2, FOLDED_CASCODE_LENGTH),
            n("MN6", "NG", "VCN", "FN2", 2, FOLDED_CASCODE_LENGTH),
        ],
        "floating sources": [
            p("MPF", "B1", "VABP", "A1", FLOATING_WIDTHS["MPF"], FLOATING_LENGTH),
            n("MNF", "A1", "VABN", "B1", FLOATING_WIDTHS["MNF"], FLOATING_LENGTH),
            p("MPAB", "NG", "VABP", "PG", FLOATING_WIDTHS["MPAB"], FLOATING_LENGTH),
            n("MNAB", "PG", "VABN", "NG", FLOATING_WIDTHS["MNAB"], FLOATING_LENGTH),
        ],
        "output and z copies": [
            p("MPO", "XP", "PG", "VDD", wp, COPY_LENGTH, nfp),
            p("MPOC", "X", "VCP", "XP", wp / 2, PMOS_CASCODE_LENGTH, nfp),
            n("MNO", "XN", "NG", "VSS", wn, COPY_LENGTH, nfn),
            n("MNOC", "X", "VCN", "XN", wn, NMOS_CASCODE_LENGTH, nfn),
            p("MPZ", "ZP", "PG", "VDD", wp, COPY_LENGTH, nfp),
            p("MPZC", source_copy, "VCP", "ZP", wp / 2, PMOS_CASCODE_LENGTH, nfp),
            n("MNZ", "ZN", "NG", "VSS", wn, COPY_LENGTH, nfn),
            n("MNZC", sink_copy, "VCN", "ZN", wn, NMOS_CASCODE_LENGTH, nfn),
        ],
        # each sense device on X draws from a rectifier that stays off until its pair carries 57 % of
        # the tail, 30 mV to 60 mV of tracking error at tt, so the boost adds no gain or noise at rest
        # and drives both output gates only while the follower slews
        "slew boost": [
            n("MSN1", "RX", "X", "TNS", BOOST_SENSE_WIDTHS[0], BOOST_LENGTH),
            n("MSN2", "VDD", "Y", "TNS", BOOST_SENSE_WIDTHS[0], BOOST_LENGTH),
            n("MNTS", "TNS", "IB", "VSS", 2, 2),
            p("MPTH", "RX", "PB", "VDD", 2.3, 2),
            p("MPD", "RX", "RX", "VDD", BOOST_DIODE_WIDTH, BOOST_LENGTH),
            p("MPBP", "PG", "RX", "VDD", BOOST_OUTPUT_WIDTH, BOOST_LENGTH),
            p("MPBN", "NG", "RX", "VDD", BOOST_OUTPUT_WIDTH, BOOST_LENGTH),
            p("MSP1", "RPX", "X", "TPS", BOOST_SENSE_WIDTHS[1], BOOST_LENGTH),
            p("MSP2", "VSS", "Y", "TPS", BOOST_SENSE_WIDTHS[1], BOOST_LENGTH),
            p("MPTS", "TPS", "PB", "VDD", 4, 2),
            n("MNTH", "RPX", "IB", "VSS", 1.15, 2),
            n("MND", "RPX", "RPX", "VSN", BOOST_DIODE_WIDTH, BOOST_LENGTH),
            n("MNBP", "PG", "RPX", "VSN", BOOST_OUTPUT_WIDTH, BOOST_LENGTH),
            n("MNBN", "NG", "RPX", "VSN", BOOST_OUTPUT_WIDTH, BOOST_LENGTH),
            n("MNVS", "VSN", "VSN", "VSS", LIFT_DIODE_WIDTH, BOOST_LENGTH, round(LIFT_DIODE_WIDTH / FINGER_WIDTH)),
            p("MPVI", "VSN", "PB", "VDD", *LIFT_SOURCE),
        ],
        # each output gate returns to its own rail, so that no compensation current flows through X
        "compensation": [
            Device("CP", ("PG", "VDD"), MIM, COMPENSATION_SIDES[cell][0], COMPENSATION_SIDES[cell][0]),
            Device("CN", ("NG", "VSS"), MIM, COMPENSATION_SIDES[cell][1], COMPENSATION_SIDES[cell][1]),
        ],
    }
    if inverting:
        # wide-swing mirrors: the bottom gates hang on the input cascode's drain
        groups["z mirrors"] = [
            n("MNM", "MNI", "MIN", "VSS", wn, COPY_LENGTH, nfn),
            n("MNMC", "MIN", "VCN", "MNI", wn, NMOS_CASCODE_LENGTH, nfn),
            n("MNZM", "MNO2", "MIN", "VSS", wn, COPY_LENGTH, nfn),
            n("MNZMC", "Z", "VCN", "MNO2", wn, NMOS_CASCODE_LENGTH, nfn),
            p("MPM", "MPI", "MIP", "VDD", wp, COPY_LENGTH, nfp),
            p("MPMC", "MIP", "VCP", "MPI", wp / 2, PMOS_CASCODE_LENGTH, nfp),
            p("MPZM", "MPO2", "MIP", "VDD", wp, COPY_LENGTH, nfp),
            p("MPZMC", "Z", "VCP", "MPO2", wp / 2, PMOS_CASCODE_LENGTH, nfp),
        ]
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
    ("MSN1", "MSN2"),
    ("MSP1", "MSP2"),
)
MIRRORS = (
    ("MNM", "MNZM"),
    ("MNMC", "MNZMC"),
    ("MPM", "MPZM"),
    ("MPMC", "MPZMC"),
)


def matched(groups):
    names = {device.name for group in groups.values() for device in group}
    return MATCHED + tuple(pair for pair in MIRRORS if set(pair) <= names)


def quiescent_expression(groups):
    """Supply current as exact mirror ratios of the bias input I_B plus both output quiescent currents."""
    devices = {d.name: d for group in groups.values() for d in group}
    bias, output = sympy.symbols("I_B I_out", positive=True)

    def ratio(name, reference):
        aspect = lambda d: sympy.nsimplify(devices[d].w) / sympy.nsimplify(devices[d].l)
        return aspect(name) / aspect(reference)

    pb = bias * ratio("MNS1", "MNB")
    pmos = sum(ratio(name, "MPB") for name in ("MPT", "MPS2", "MPS3", "MP3", "MP4", "MPTS", "MPVI"))
    # output and z copy branches, and two more through the mirrors of the inverting cell
    branches = 4 if "MNZM" in devices else 2
    nmos = sum(ratio(name, "MNB") for name in ("MNS2", "MNS3", "MNTS"))
    return pb * (1 + pmos) + bias * nmos + branches * output, (bias, output)


def predicted_quiescent(spec, groups):
    expression, (bias, output) = quiescent_expression(groups)
    conveyor = spec.conveyor
    return float(expression.subs({bias: conveyor.bias_current, output: conveyor.output_quiescent_current}))


def netlist(spec_path, groups, quiescent, cell="ccii_pos"):
    check_cell(cell)
    expression, _ = quiescent_expression(groups)
    lines = [f"* generated by samplechain.conveyor from {spec_path}; edit the generator, not this file",
             f"* predicted quiescent current at tt: {expression} = {quiescent * 1e6:.1f} uA",
             f".subckt {cell} Y X Z IB VDD VSS"]
    for group, devices in groups.items():
        lines.append(f"* {group}")
        lines.extend(device.line() for device in devices)
    lines.extend(f"* match {' '.join(group)}" for group in matched(groups))
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def output_resistance(text, spec, workdir, cell="ccii_pos"):
    """Least Z output resistance over the two halves of the Z window, at RZ_CORNER."""
    if spec.filter.capacitance is None:
        raise SizingError("[filter] capacitance is not given, and the z output resistance bench loads X "
                          "with 1/(w0 C)")
    vcm = common_mode(spec)
    window = spec.conveyor.window
    low, high = vcm - window, vcm + window
    deck = (f"z output resistance\n{spice.header(RZ_CORNER)}{text}"
            f"vdd vdd 0 {{vdd}}\nib vdd ib {spec.conveyor.bias_current:g}\n"
            f"vy y 0 {vcm:g}\nrl x r {1 / (2 * math.pi * spec.filter.f0_hz * spec.filter.capacitance):.4g}\nvr r 0 {vcm:g}\n"
            f"vz z 0 {vcm:g}\nxdut y x z ib vdd 0 {check_cell(cell)}\n"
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


def model_figures(cell):
    """Figure names of the biquad model per bench, and the digits each is written with."""
    lags = tuple((f"lag_{position}", 4) for position in POSITIONS[check_cell(cell)])
    return {"dc": MODEL_FIGURES["dc"], "step": MODEL_FIGURES["step"] + lags}


def characterise(text, workdir, cell="ccii_pos"):
    """Figures of the cell's benches on the schematic at every corner."""
    check_cell(cell)
    extra = model_figures(cell)
    figures = {corner: {} for corner in spice.CORNERS}
    for suffix, rows_read in BENCHES.items():
        names = rows_read + tuple(name for name, _ in extra.get(suffix, ()))
        bench = f"{cell}_{suffix}"
        path = BENCH_FOLDER / f"{bench}.sp"
        if not path.is_file():
            raise SizingError(f"bench {path} is missing")
        title, body = path.read_text().split("\n", 1)
        for corner in spice.CORNERS:
            deck = f"{title}\n{spice.header(corner)}{text}\n{body}"
            figures[corner].update(spice.run(deck, Path(workdir) / bench / corner, names))
    return figures


def misses(figures, cell="ccii_pos"):
    """Each row over its limit, with the worst corner and its value."""
    found = []
    for row, figure, limit, corners in rows(cell):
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


def check_rows(figures, cell="ccii_pos"):
    """Refuse a design that misses a row not listed as open; return the open misses."""
    found = misses(figures, cell)
    refused = [miss for miss in found if not open_row(miss[0])]
    if refused:
        row, figure, worst, corner, limit = refused[0]
        raise SizingError(f"row {row}: {figure} {worst:.3g} at {corner} is over {limit:g}")
    return [miss for miss in found if open_row(miss[0])]


def write_cell(spec_path, out, cell="ccii_pos", workdir="build/sizing"):
    spec = specification.load(spec_path)
    equations.check_loop_signs(spec.filter.k1, spec.filter.k2, spec.filter.k3)
    workdir = Path(workdir) / check_cell(cell)
    groups = size(spec, cell)
    quiescent = predicted_quiescent(spec, groups)
    draft = netlist(Path(spec_path).as_posix(), groups, quiescent, cell)
    rz = check_output_resistance(output_resistance(draft, spec, workdir / "rz", cell))
    figures = characterise(draft, workdir / "bench", cell)
    notes = [f"* least z output resistance at {RZ_CORNER}: {rz / 1e6:.0f} MOhm"]
    for row, figure, worst, corner, limit in check_rows(figures, cell):
        notes.append(f"* open row {row}: {figure} {worst:.2f} at {corner}, limit {limit:g}")
    text = draft.replace("\n.subckt", "\n" + "\n".join(notes) + "\n.subckt", 1)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    figures_path(out).write_text(figures_text(Path(spec_path).as_posix(), cell, figures))
    return groups


def figures_path(netlist_path):
    return Path(netlist_path).with_suffix(".figures.toml")


def figures_text(spec_path, cell, figures):
    lines = [f"# generated by samplechain.conveyor from {spec_path}; edit the generator, not this file",
             f"# schematic figures at {MODEL_CORNER} for the biquad model",
             f'cell = "{check_cell(cell)}"']
    values = figures[MODEL_CORNER]
    for bench in model_figures(cell).values():
        for name, digits in bench:
            if name not in values or not math.isfinite(values[name]):
                raise SizingError(f"no finite {name} at {MODEL_CORNER} for the figures of {cell}")
            lines.append(f"{name} = {values[name]:.{digits}g}")
    lines.append("# quiescent current at every corner, bias input excluded")
    for corner in spice.CORNERS:
        value = figures.get(corner, {}).get("iq_ua")
        if value is None or not math.isfinite(value):
            raise SizingError(f"no finite iq_ua at {corner} for the figures of {cell}")
        lines.append(f"iq_ua_{corner} = {value:.4g}")
    return "\n".join(lines) + "\n"


def subcircuit(text):
    """The conveyor that a netlist defines, from its .subckt line."""
    names = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    if len(names) != 1:
        raise SizingError(f"a conveyor netlist defines one subcircuit, this one {len(names)}")
    return check_cell(names[0])


def report(netlist_path, workdir="build/characterise"):
    """Bench figures of a netlist at every corner, for comparing compensation attempts."""
    path = Path(netlist_path)
    if not path.is_file():
        raise SizingError(f"{path}: no such netlist")
    text = path.read_text()
    cell = subcircuit(text)
    figures = characterise(text, Path(workdir) / path.stem, cell)
    lines = [f"{corner:12s} " + " ".join(f"{name}={values[name]:.4g}" for name in BENCH_FIGURES)
             for corner, values in figures.items()]
    lines += [f"over: {row} {figure} {worst:.3g} at {corner}, limit {limit:g}"
              for row, figure, worst, corner, limit in misses(figures, cell)]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    usage = ("usage: python3 -m samplechain.conveyor SPEC CELL OUT.spice\n"
             "       python3 -m samplechain.conveyor --characterise NETLIST")
    if not (len(argv) == 2 and argv[0] == "--characterise") and not (len(argv) == 3 and argv[0] != "--characterise"):
        print(usage, file=sys.stderr)
        return 2
    try:
        if argv[0] == "--characterise":
            print(report(argv[1]))
        else:
            write_cell(argv[0], argv[2], argv[1])
    except (ValueError, OSError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
