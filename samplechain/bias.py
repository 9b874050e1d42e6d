import math
import sys
from dataclasses import dataclass
from pathlib import Path

from samplechain import assembly, kit, spec as specification, spice

CELL = "bias_gen"
OUTPUTS = 5
PORTS = tuple(f"IB{index}" for index in range(OUTPUTS)) + ("VDD", "VSS")
NMOS, PMOS, RESISTOR = kit.DEVICES[:3]
TOPOLOGIES = ("threshold", "beta_multiplier")
# kept for the smaller spread of the biquad's supply current over the corners (Bias generator,
# section Choice of the core)
CHOSEN = "threshold"
SIZING_CORNER = "tt"
ROOT = Path(__file__).resolve().parents[1]

RESISTOR_WIDTH = 1.41
# units near this length keep the heads a small part of the string
UNIT_LENGTH = 20.0

# mirror fingers at l = 2 um; the beta multiplier's core takes the gm/ID table's own
# finger, because its current rests on a small VSG difference
FINGER = 2.5
BETA_FINGER = 10.0
MIRROR_LENGTH = 2.0
CASCODE_LENGTH = 1.0

# shares of the reference current in the core's diode and in the cascode bias
DIODE_SHARE = 0.25
CASCODE_SHARE = 0.125
# beta multiplier: width ratio of the degenerated device, and each core branch's share of an output
BETA_RATIO = 4
BETA_SHARE = 0.5

# start-up pull-up: three long devices in series, gates on VSS
PULL_UP = (0.42, 20.0, 3)

STARTUP_LIMIT_UA = 1.0
IB_TOLERANCE = 0.10


class BiasError(ValueError):
    pass


@dataclass(frozen=True)
class Design:
    topology: str
    output_current: float
    resistor_units: int
    resistor_length: float
    resistor_unit: float


def check_topology(topology):
    if topology not in TOPOLOGIES:
        raise BiasError(f"unknown topology {topology!r}, the generator writes {', '.join(TOPOLOGIES)}")
    return topology


def check_corner(corner):
    if corner not in spice.CORNERS:
        raise BiasError(f"unknown corner {corner!r}, the corners are {', '.join(spice.CORNERS)}")
    return corner


# core equations
def diode_vgs(current, corner):
    return kit.operating_point(NMOS, corner, MIRROR_LENGTH, FINGER, DIODE_SHARE * current).vgs


def vsg_difference(current, corner):
    small = kit.operating_point(PMOS, corner, MIRROR_LENGTH, BETA_FINGER, current).vgs
    large = kit.operating_point(PMOS, corner, MIRROR_LENGTH, BETA_RATIO * BETA_FINGER, current).vgs
    return small - large


def bisect(error, low, high, what):
    if not error(low) > 0 > error(high):
        raise BiasError(f"{what} has no operating point between {low:.3g} A and {high:.3g} A")
    for _ in range(80):
        middle = math.sqrt(low * high)
        if error(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def core_current(topology, resistance, corner):
    """Reference current: VGS(MN1)/R, or the beta multiplier's VSG(MP1) = VSG(MP2) + I R."""
    if topology == "threshold":
        return bisect(lambda current: diode_vgs(current, corner) / resistance - current, 1e-7, 1e-4,
                      "the VGS/R core")
    return bisect(lambda current: vsg_difference(current, corner) / resistance - current, 1e-7, 3e-5,
                  "the beta multiplier")


def pull_up_current(corner):
    """Start-up pull-up at VSG = VDD: the square law through the top of the L = 16 um table."""
    _, vdd, _, _ = spice.CORNERS[check_corner(corner)]
    curve = kit.gmid_table().curve(PMOS, corner, 16.0)
    (density_low, density_high), (vsg_low, vsg_high) = curve.density[-2:], curve.vgs[-2:]
    slope = (math.sqrt(density_high) - math.sqrt(density_low)) / (vsg_high - vsg_low)
    root = math.sqrt(density_high) + slope * (vdd - vsg_high)
    width, length, count = PULL_UP
    return float(root ** 2 * width * 16.0 / (length * count))


def resistor_string(ohms, corner=SIZING_CORNER):
    """Unit count and drawn length of equal units near UNIT_LENGTH that give ohms."""
    units = max(1, round(ohms / kit.resistor_value(RESISTOR_WIDTH, UNIT_LENGTH, corner)))
    length = kit.resistor_length(RESISTOR_WIDTH, ohms / units, corner)
    return units, length, kit.resistor_value(RESISTOR_WIDTH, length, corner)


def size(spec, topology=CHOSEN):
    """The resistor string that sets the specification's bias current at tt."""
    check_topology(topology)
    output = spec.conveyor.bias_current
    if topology == "threshold":
        core = output
        ohms = diode_vgs(core, SIZING_CORNER) / core
    else:
        core = output * BETA_SHARE
        ohms = vsg_difference(core, SIZING_CORNER) / core
    units, length, unit = resistor_string(ohms)
    return Design(topology, output, units, length, unit)


def predict(design, corner):
    """Resistance, output current and own supply current (outputs left out) at a corner."""
    check_corner(corner)
    resistance = design.resistor_units * kit.resistor_value(RESISTOR_WIDTH, design.resistor_length, corner)
    core = core_current(design.topology, resistance, corner)
    if design.topology == "threshold":
        output = core
        own = core * (1 + DIODE_SHARE + CASCODE_SHARE)
    else:
        output = core / BETA_SHARE
        own = 2 * core + CASCODE_SHARE * output
    startup = pull_up_current(corner)
    return {"resistance": resistance, "output": output, "startup": startup, "own": own + startup}


def supply_current(spec, figures, design, corner):
    """Predicted supply current of the biquad fed by the generator: the conveyors' quiescent currents
    scaled by the predicted bias current, the five bias inputs and the generator's own current."""
    predicted = predict(design, corner)
    conveyors = sum(figures[cell][f"iq_ua_{corner}"] * 1e-6 for cell in assembly.cells(spec).values())
    scale = predicted["output"] / spec.conveyor.bias_current
    return conveyors * scale + len(assembly.CONVEYORS) * predicted["output"] + predicted["own"]


# netlist
def device(name, drain, gate, source, bulk, model, width, length, fingers=1):
    return f"X{name} {drain} {gate} {source} {bulk} {model} w={width:g} l={length:g} nf={fingers}"


def mirror(name, drain, gate, source, fingers, model=PMOS, bulk="VDD", finger=FINGER):
    return device(name, drain, gate, source, bulk, model, fingers * finger, MIRROR_LENGTH, fingers)


def cascode(name, drain, source, fingers, finger=FINGER):
    return device(name, drain, "VCASP", source, "VDD", PMOS, fingers * finger, CASCODE_LENGTH, fingers)


def string(start, end, design):
    nodes = [start] + [f"R_{index}" for index in range(1, design.resistor_units)] + [end]
    return [f"XR_{index + 1} {nodes[index]} {nodes[index + 1]} VSS {RESISTOR} "
            f"w={RESISTOR_WIDTH:g} l={design.resistor_length:g}" for index in range(design.resistor_units)]


def outputs(fingers, finger=FINGER):
    lines = ["* outputs"]
    for index in range(OUTPUTS):
        lines.append(mirror(f"MPO{index}", f"O{index}", "PG", "VDD", fingers, finger=finger))
        lines.append(cascode(f"MPOC{index}", f"IB{index}", f"O{index}", fingers, finger))
    return lines


def startup(sense, inject):
    """Pull-up on S, held low by a copy of the core's NMOS once it runs; S pulls the cascode
    bias and the PMOS gates down, the latter into inject."""
    width, length, count = PULL_UP
    nodes = ["VDD"] + [f"SU{index}" for index in range(1, count)] + ["S"]
    lines = ["* start-up"]
    lines += [device(f"MSU1{chr(ord('A') + index)}", nodes[index + 1], "VSS", nodes[index], "VDD", PMOS,
                     width, length) for index in range(count)]
    lines += [device("MSU2", "S", sense, "VSS", "VSS", NMOS, FINGER, MIRROR_LENGTH),
              device("MSU3", "VCASP", "S", "VSS", "VSS", NMOS, 0.42, 1),
              device("MSU4", "PG", "S", inject, "VSS", NMOS, 0.42, 1)]
    return lines


def threshold_cell(design):
    # mp2 has no cascode, because node A sits a VGS above G and leaves only 0.65 V under
    # VDD at ss_cold_low
    cascode_finger = FINGER * CASCODE_SHARE / DIODE_SHARE
    return (["* core",
             mirror("MP1", "P1", "PG", "VDD", 4),
             cascode("MP1C", "PG", "P1", 4),
             mirror("MP2", "A", "PG", "VDD", 1),
             mirror("MN1", "A", "G", "VSS", 1, NMOS, "VSS"),
             device("MN2", "PG", "A", "G", "VSS", NMOS, 20, 1, 2)]
            + string("G", "VSS", design)
            + ["* cascode bias",
               mirror("MN3", "VCASP", "G", "VSS", 1, NMOS, "VSS", cascode_finger),
               device("MPB", "VCASP", "VCASP", "VDD", "VDD", PMOS, 0.5, 5)]
            + outputs(4)
            + startup("G", "G"))


def beta_cell(design):
    # mp2 sits in a well of its own, tied to its source, so that the table's VSG holds for it
    cascode_finger = FINGER * CASCODE_SHARE / (BETA_SHARE / 2)
    return (["* core",
             mirror("MP1", "P1", "PG", "VDD", 1, finger=BETA_FINGER),
             cascode("MP1C", "PG", "P1", 1, BETA_FINGER),
             mirror("MP2", "P2", "PG", "RS", BETA_RATIO, bulk="RS", finger=BETA_FINGER),
             cascode("MP2C", "NG", "P2", BETA_RATIO, BETA_FINGER),
             mirror("MN3", "NG", "NG", "VSS", 2, NMOS, "VSS"),
             mirror("MN4", "PG", "NG", "VSS", 2, NMOS, "VSS")]
            + string("VDD", "RS", design)
            + ["* cascode bias",
               mirror("MN5", "VCASP", "NG", "VSS", 1, NMOS, "VSS", cascode_finger),
               device("MPB", "VCASP", "VCASP", "VDD", "VDD", PMOS, 0.5, 4)]
            + outputs(round(1 / BETA_SHARE), BETA_FINGER)
            + startup("NG", "VSS"))


def netlist(design, source="specs/biquad_class1a.toml", notes=()):
    check_topology(design.topology)
    lines = [f"* generated by samplechain.bias from {source}; edit the generator, not this file"]
    lines += [f"* {note}" for note in notes]
    lines.append(f".subckt {CELL} {' '.join(PORTS)}")
    lines += threshold_cell(design) if design.topology == "threshold" else beta_cell(design)
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


def notes_of(design):
    notes = [f"topology {design.topology}, R = {design.resistor_units} units of {RESISTOR_WIDTH:g} um x "
             f"{design.resistor_length:g} um"]
    for corner in spice.CORNERS:
        figures = predict(design, corner)
        notes.append(f"predicted at {corner}: R {figures['resistance'] / 1e3:.2f} kOhm, output "
                     f"{figures['output'] * 1e6:.2f} uA, own {figures['own'] * 1e6:.2f} uA "
                     f"(start-up {figures['startup'] * 1e6:.2f} uA)")
    return notes


# testbench runs
CONVEYOR_NETLISTS = ("cells/ccii_pos.spice", "cells/ccii_neg.spice")
# the biquad instantiates bias_gen, which the deck then takes from the topology under test
BIQUAD_NETLIST = "cells/biquad_class1a.spice"


def deck(cell, bench, corner, root=ROOT, biquad=False):
    """A deck as sign-off builds it: title, the corner's header, the cells, then the bench's body."""
    title, body = Path(bench).read_text().split("\n", 1)
    cells = "".join((root / path).read_text() for path in CONVEYOR_NETLISTS + (BIQUAD_NETLIST,)) if biquad else ""
    return f"{title}\n{spice.header(check_corner(corner))}{cells}{cell}{body}"


def run_bench(cell, bench, expect, workdir, biquad=False):
    """The bench's figures at every corner."""
    return {corner: spice.run(deck(cell, bench, corner, biquad=biquad), Path(workdir) / corner, expect)
            for corner in spice.CORNERS}


def spread(currents):
    """Worst corner over tt, and greatest over least, of supply currents by corner."""
    missing = [corner for corner in spice.CORNERS if corner not in currents]
    if missing:
        raise BiasError(f"no supply current at {', '.join(missing)}")
    values = [currents[corner] for corner in spice.CORNERS]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
        raise BiasError(f"supply currents {currents!r} must be positive numbers")
    return max(values) / currents["tt"], max(values) / min(values)


def choose(spreads):
    """The topology whose supply current spreads least, greatest over least first."""
    if len(spreads) < 2:
        raise BiasError("a choice needs the spreads of two topologies")
    ranked = sorted(spreads.items(), key=lambda item: (item[1][1], item[1][0]))
    if ranked[0][1] == ranked[1][1]:
        raise BiasError(f"{ranked[0][0]} and {ranked[1][0]} spread alike, {ranked[0][1]}")
    return ranked[0][0]


def compare(spec, workdir, bench):
    """Supply current of the biquad with each topology in place of the ideal bias inputs."""
    results = {}
    for topology in TOPOLOGIES:
        cell = netlist(size(spec, topology))
        figures = run_bench(cell, bench, ["idd_ua"], Path(workdir) / topology, biquad=True)
        currents = {corner: values["idd_ua"] for corner, values in figures.items()}
        results[topology] = {"currents": currents, "spread": spread(currents)}
    return results


def startup_failures(figures, target_ua):
    """The start-up rows that a run's figures break: the output current and the branch current."""
    failures = []
    for name in ("ib_ua", "startup_ua"):
        if name not in figures:
            raise BiasError(f"the start-up run printed no {name}")
    ib, branch = figures["ib_ua"], figures["startup_ua"]
    if not (math.isfinite(ib) and abs(ib / target_ua - 1) <= IB_TOLERANCE):
        failures.append(f"ib_ua {ib:.4g} is not within {IB_TOLERANCE:.0%} of {target_ua:g}")
    if not (math.isfinite(branch) and branch < STARTUP_LIMIT_UA):
        failures.append(f"startup_ua {branch:.4g} is not below {STARTUP_LIMIT_UA:g}")
    return failures


def write(spec_path, out, topology=CHOSEN):
    spec = specification.load(spec_path)
    design = size(spec, topology)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(netlist(design, Path(spec_path).as_posix(), notes_of(design)))
    return design


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    topology = CHOSEN
    if len(argv) == 4 and argv[2] == "--topology":
        argv, topology = argv[:2], argv[3]
    if len(argv) != 2:
        print(f"usage: python3 -m samplechain.bias SPEC OUT.spice [--topology {'|'.join(TOPOLOGIES)}]",
              file=sys.stderr)
        return 2
    try:
        write(argv[0], argv[1], topology)
    except (ValueError, OSError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
