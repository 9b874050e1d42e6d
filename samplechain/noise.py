import dataclasses
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from samplechain import assembly, equations, kit, prediction, spice, symbolic

ROOT = Path(__file__).resolve().parents[1]
BENCH = "benches/noise.sp"
NETLIST = "cells/biquad_class1a.spice"
CELLS = ("ccii_pos", "ccii_neg")
SWEEP = "dec 20 1k 1meg"
SPOTS = {"1k": 1e3, "10k": 1e4, "100k": 1e5, "1meg": 1e6}
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
VCM = 1.5
BIAS_CURRENT = 10e-6
OUTPUT = "v3"
FULL_SCALE = 0.5

# model nodes of each resistor, None being ac ground
RESISTORS = {"R1": ("R1", "x2", None), "R2": ("R2", "x3", None), "R3": ("R3", "x1", "x4"),
             "R4": ("R4", "v1", None), "RISO": ("Riso", "sensor", "x0"), "RT0": ("Rt0", "x0", None),
             "RT4": ("Rt4", "x4", None), "RSENSOR": ("Rs", "sensor", None)}
BENCH_ELEMENTS = ("rsensor", "rref")

# model nodes of each conveyor position: z, and the far end of its x resistor where that
# resistor leads to another conveyor rather than to vcm
POSITIONS = {0: ("x1", None), 1: ("v1", "x4"), 2: ("v2", None), 3: ("v3", None), 4: (None, "x1")}
X_LOADS = {1: "R3", 2: "R1", 3: "R2", 4: "R3"}
TERMINATIONS = {0: "Rt0", 4: "Rt4"}

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5")
# a device's density, and each of its generators' (id, rd, 1overf and so on) under a suffix
DEVICE = re.compile(r"onoise\.m\.xdut\.(\w+)\.msky130_fd_pr__[np]fet_g5v0d10v5(?:\.(\w+))?")
BIQUAD_DEVICE = re.compile(r"onoise\.m\.xdut\.xccii(\d)\.(\w+)\.msky130_fd_pr__[np]fet_g5v0d10v5(?:\.(\w+))?")
BIAS_SOURCE = re.compile(r"onoise(?:\.m|_r)\.xdut\.xbias\.\S+?(?:\.msky130_fd_pr__[np]fet_g5v0d10v5(?:\.(\w+))?"
                         r"|\.(?:rbody|rhead)(?:_(thermal|1overf))?)")
BIAS = "BIAS"
BIQUAD_RESISTOR = re.compile(r"onoise_r\.xdut\.x(r[1-4]|riso|rt[04])_\d+\.(?:rbody|rhead)(?:_(thermal|1overf))?")
FLICKER = "1overf"
# ngspice sums the generators of a device from densities printed to 16 digits
SUM_TOLERANCE = 1e-9


class NoiseError(ValueError):
    pass


# ngspice files

def read_raw(path):
    """Vector names and a (points, vectors) array from an ascii raw file of one real plot."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such raw file")
    lines = path.read_text().splitlines()
    header = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key] = value.strip()
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: not an ascii raw file with variables and values") from None
    if header.get("Flags") != "real":
        raise NoiseError(f"{path}: flags {header.get('Flags')!r}, not a real plot")

    names = []
    for number, line in enumerate(lines[start:start + count], start=start + 1):
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise NoiseError(f"{path}:{number}: variable {len(names)} expected, not {line.strip()!r}")
        names.append(fields[1])
    if len(names) != count or len(set(names)) != count:
        raise NoiseError(f"{path}: {len(set(names))} distinct variable names of {count}")

    numbers = []
    for number, line in enumerate(lines[values:], start=values + 1):
        fields = line.split()
        if not fields:
            continue
        if len(numbers) % count == 0:
            if len(fields) != 2 or fields[0] != str(len(numbers) // count):
                raise NoiseError(f"{path}:{number}: point {len(numbers) // count} expected, not {line.strip()!r}")
            fields = fields[1:]
        elif len(fields) != 1:
            raise NoiseError(f"{path}:{number}: one value expected, not {line.strip()!r}")
        try:
            numbers.append(float(fields[0]))
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(numbers) != count * points:
        raise NoiseError(f"{path}: {len(numbers)} values where {points} points of {count} variables need "
                         f"{count * points}")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not finite")
    return names, table


def spectra(path):
    """Frequencies and each noise vector of a raw file, as a dict of densities."""
    names, table = read_raw(path)
    if names[0] != "frequency":
        raise NoiseError(f"{path}: the first vector is {names[0]}, not frequency")
    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies are not positive and strictly rising")
    return frequency, dict(zip(names[1:], table[:, 1:].T))


def integrate(frequency, power):
    """Power over the sweep, each step taken as a power law between its ends, as ngspice does."""
    frequency, power = np.asarray(frequency, dtype=float), np.asarray(power, dtype=float)
    if frequency.shape != power.shape or frequency.size < 2:
        raise NoiseError(f"{power.size} densities for {frequency.size} frequencies")
    if np.any(power < 0) or not np.all(np.isfinite(power)):
        raise NoiseError("a noise power is negative or not finite")
    low, high = power[:-1], power[1:]
    start, stop = frequency[:-1], frequency[1:]
    total = 0.0
    for p0, p1, f0, f1 in zip(low, high, start, stop):
        if p0 == 0 or p1 == 0:
            total += (p0 + p1) / 2 * (f1 - f0)
            continue
        exponent = math.log(p1 / p0) / math.log(f1 / f0)
        if abs(exponent + 1) < 1e-9:
            total += p0 * f0 * math.log(f1 / f0)
        else:
            total += p0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
    return total


def dynamic_range(noise):
    """dB of a full-scale sine at the lowpass output over the rms noise in volts."""
    if not (noise > 0 and math.isfinite(noise)):
        raise NoiseError(f"rms noise {noise!r} is not a positive number")
    return 20 * math.log10(FULL_SCALE / math.sqrt(2) / noise)


def spot_indices(frequency):
    """Index of each spot frequency in the sweep, which must hold it within 0.1 %."""
    indices = {}
    for name, at in SPOTS.items():
        index = int(np.argmin(np.abs(np.log(frequency / at))))
        if abs(frequency[index] / at - 1) > 1e-3:
            raise NoiseError(f"the sweep has no point at {at:g} Hz")
        indices[name] = index
    return indices


# netlists

def device_groups(path, cell):
    """Group of each transistor of a conveyor netlist, from the comment line above it."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such cell netlist")
    groups, group, inside = {}, None, False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1:2] == [cell]
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            break
        if words[0] == "*":
            if words[1:2] != ["match"]:
                group = " ".join(words[1:])
            continue
        if words[0][0] in "Xx" and MOSFET.fullmatch([word for word in words if "=" not in word][-1]):
            if group is None:
                raise NoiseError(f"{path}:{number}: {words[0]} stands before any group comment")
            groups[words[0].lower()] = group
    if not groups:
        raise NoiseError(f"{path}: no transistors in a subcircuit {cell}")
    return groups


def read_biquad(path):
    """The conveyor cell at each position and the design of a biquad netlist, with its unit counts."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such biquad netlist")
    text = path.read_text()
    positions = {}
    for index, y, x, z in assembly.CONVEYORS:
        found = re.findall(rf"^XCCII{index} (\S+) (\S+) (\S+) IB{index} VDD VSS (\S+)$", text, re.M)
        if len(found) != 1 or found[0][:3] != (y, x, z) or found[0][3] not in CELLS:
            raise NoiseError(f"{path}: CCII{index} is not one conveyor cell on {y} {x} {z}")
        positions[index] = found[0][3]

    units = {}
    sizes = set()
    for name in ("R1", "R2", "R3", "R4", "RISO", "RT0", "RT4"):
        found = re.findall(rf"^X{name}_\d+ \S+ \S+ VSS {assembly.RESISTOR} w=(\S+) l=(\S+)$", text, re.M)
        if not found:
            raise NoiseError(f"{path}: no {name} string")
        units[name] = len(found)
        sizes |= set(found)
    capacitors = {name: re.findall(rf"^X{name}_\d+ \S+ VSS {assembly.CAPACITOR} w=(\S+) l=(\S+)$", text, re.M)
                  for name in ("C1", "C2")}
    sides = set(capacitors["C1"]) | set(capacitors["C2"])
    if units["R1"] != units["R3"] or units["R2"] != units["R4"]:
        raise NoiseError(f"{path}: R1 and R3 ({units['R1']}, {units['R3']} units) or R2 and R4 "
                         f"({units['R2']}, {units['R4']} units) differ")
    leads = re.findall(rf"^XC3_\d+ X1 X4 {assembly.CAPACITOR} w=(\S+) l=(\S+)$", text, re.M)
    if len(leads) != assembly.LEAD_UNITS:
        raise NoiseError(f"{path}: {len(leads)} lead units across R3 where the generator writes {assembly.LEAD_UNITS}")
    sides |= set(leads)
    for name, ratio in (("RT0", equations.X0_TERMINATION), ("RT4", 1)):
        if units[name] != ratio * units["R1"]:
            raise NoiseError(f"{path}: {name} has {units[name]} units where {ratio} times R1 gives {ratio * units['R1']}")
    if len(sizes) != 1 or len(sides) != 1 or len(capacitors["C1"]) != len(capacitors["C2"]) \
            or not capacitors["C1"]:
        raise NoiseError(f"{path}: the resistor or capacitor units are not all of one size")
    (width, length), = sizes
    (side, other), = sides
    if side != other:
        raise NoiseError(f"{path}: capacitor units of {side} um by {other} um are not square")

    width, length, side = float(width), float(length), float(side)
    unit = kit.resistor_value(width, length, "tt")
    count = len(capacitors["C1"])
    design = equations.Design("A", count, side, count * kit.capacitor_value(side, side, "tt"), width, length, unit,
                              units["R1"], units["R2"])
    if assembly.isolation_units(design) != units["RISO"]:
        raise NoiseError(f"{path}: {units['RISO']} isolation units where the design gives "
                         f"{assembly.isolation_units(design)}")
    return positions, design


# decks

def bench_deck(corner, root=ROOT, keep=None):
    """The noise bench on the committed cells; keep names an ascii raw file for the spectrum plot."""
    root = Path(root)
    title, body = (root / BENCH).read_text().split("\n", 1)
    cells = "".join((root / path).read_text() for path in assembly.CELL_NETLISTS + (NETLIST,))
    if keep is not None:
        if body.count(".endc") != 1:
            raise NoiseError(f"{root / BENCH}: not one .endc")
        body = body.replace(".endc", f"set filetype=ascii\nwrite {keep} all\n.endc")
    return f"{title}\n{spice.header(corner)}{cells}{body}"


BENCH_FIGURES = ("lp_noise_uvrms", "dr_db", "rsensor_noise_uvrms", "rref_noise_uvrms",
                 *(f"lp_noise_{name}" for name in SPOTS))


def run_bench(corner, workdir, root=ROOT):
    """The bench's printed figures and the spectrum with every source's density at the lowpass output."""
    workdir = Path(workdir)
    (workdir / "noise.raw").unlink(missing_ok=True)
    figures = spice.run(bench_deck(corner, root, "noise.raw"), workdir, BENCH_FIGURES)
    frequency, vectors = spectra(workdir / "noise.raw")
    return figures, frequency, vectors


def position_deck(cell, text, corner, index, values):
    """A conveyor alone with the x load of its position, z held at vcm, and noise runs at z and the far end."""
    lines = [f"{cell} noise at the position of CCII{index}", spice.header(corner).rstrip("\n"), text.rstrip("\n"),
             "vdd vdd 0 {vdd}", f"ib vdd ib {BIAS_CURRENT:g}", f"vy y 0 dc {VCM:g} ac 1", f"vr r 0 {VCM:g}",
             f"vz z 0 {VCM:g}", "hz zn 0 vz 1"]
    if index == 0:
        lines += [f"rload x s {values['Riso']:.9g}", f"csensor s r {values['Cs']:.9g}",
                  f"rsensor s r {values['Rs']:.9g}"]
    elif POSITIONS[index][1] is not None:
        lines += [f"rload x far {values[X_LOADS[index]]:.9g}", "vfar far r 0", "hfar farn 0 vfar 1"]
    else:
        lines += [f"rload x r {values[X_LOADS[index]]:.9g}"]
    if index in TERMINATIONS:
        lines.append(f"rterm x r {values[TERMINATIONS[index]]:.9g}")
    lines.append(f"xdut y x z ib vdd 0 {cell}")

    lines += [".control", "option sparse"]
    outputs = [name for name, node in zip(("z", "far"), POSITIONS[index]) if node is not None]
    for output in outputs:
        lines += [f"noise v({output}n) vy {SWEEP} 1", "setplot previous", "set filetype=ascii",
                  f"write {output}.raw all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", outputs


def group_powers(vectors, groups, pattern=DEVICE):
    """White and flicker power of each device group from the per-generator densities of one noise run.

    Every vector under the instance xdut must be a transistor of a group, so that no noise source of
    the cell is dropped; groups are keyed by the pattern's leading fields and the group name.
    """
    devices = {}
    for name, density in vectors.items():
        match = pattern.fullmatch(name)
        if not match:
            if ".xdut." in name:
                raise NoiseError(f"noise source {name} is not a transistor of a device group")
            continue
        *place, device, generator = match.groups()
        devices.setdefault((*place, device), {})[generator] = density ** 2
    found = {key[-1] for key in devices}
    unknown, missing = sorted(found - set(groups)), sorted(set(groups) - found)
    if unknown or missing:
        raise NoiseError(f"devices {unknown} have no group, and {missing} have no noise")

    powers = {}
    for key, parts in devices.items():
        total = parts.pop(None, None)
        if total is None or FLICKER not in parts:
            raise NoiseError(f"{key[-1]} has no {'total' if total is None else 'flicker'} density")
        flicker = parts.pop(FLICKER)
        white = sum(parts.values())
        if np.any(np.abs(white + flicker - total) > SUM_TOLERANCE * total + 1e-60):
            raise NoiseError(f"the generators of {key[-1]} do not add up to its total")
        entry = powers.setdefault((*key[:-1], groups[key[-1]]), {"white": 0, "flicker": 0})
        entry["white"] = entry["white"] + white
        entry["flicker"] = entry["flicker"] + flicker
    return powers


# model

@dataclasses.dataclass
class Model:
    corner: str
    frequency: np.ndarray
    terms: dict
    values: dict
    matrices: dict
    transfers: dict
    sources: dict

    def power(self, term, part=None):
        parts = self.terms[term]
        return parts[part] if part else parts["white"] + parts["flicker"]

    @property
    def total_power(self):
        return sum(self.power(term) for term in self.terms)

    def integrated(self, term=None):
        if term is not None:
            return math.sqrt(sum(integrate(self.frequency, part) for part in self.terms[term].values()))
        return math.sqrt(sum(integrate(self.frequency, part) for parts in self.terms.values()
                             for part in parts.values()))

    def densities(self, term=None):
        power = self.total_power if term is None else self.power(term)
        return {name: math.sqrt(power[index]) for name, index in spot_indices(self.frequency).items()}


def conveyor_matrices(positions, corner, workdir, root=ROOT):
    """Each position's terminal matrix on the noise sweep, measured once per cell."""
    found = {}
    for cell in sorted(set(positions.values())):
        path = Path(root) / "cells" / f"{cell}.spice"
        deck = prediction.matrix_deck(cell, path.read_text(), corner, VCM, BIAS_CURRENT)
        if deck.count(prediction.SWEEP) != 1:
            raise NoiseError(f"the matrix deck of {cell} has no sweep line {prediction.SWEEP!r}")
        folder = Path(workdir) / f"matrix_{cell}"
        (folder / "matrix.dat").unlink(missing_ok=True)
        spice.run(deck.replace(prediction.SWEEP, f"ac {SWEEP}"), folder, [])
        found[cell] = prediction.read_matrix(folder / "matrix.dat")
    return {str(index): found[cell] for index, cell in positions.items()}


def transimpedances(values, matrices, frequency):
    """v(lp) over a current injected at each node of the class I network with the measured conveyors.

    The network is the one of symbolic.measured_response, solved once per frequency for the adjoint,
    so that one solution gives the transfer from every node at once.
    """
    net, pencil, _, frequency = symbolic.measured_network(values, matrices, frequency)

    unit = np.zeros((frequency.size, len(net.unknowns), 1), dtype=complex)
    unit[:, net.unknowns[OUTPUT], 0] = 1
    try:
        adjoint = np.linalg.solve(np.swapaxes(pencil, 1, 2), unit)[:, :, 0]
    except np.linalg.LinAlgError:
        raise NoiseError("the nodal matrix with the measured conveyors is singular") from None
    return {node: adjoint[:, index] for node, index in net.unknowns.items()}


def conveyor_sources(positions, values, corner, workdir, root=ROOT):
    """White and flicker power of each device group at z and at the far end, per position, in A^2/Hz."""
    root, workdir = Path(root), Path(workdir)
    groups = {cell: device_groups(root / "cells" / f"{cell}.spice", cell) for cell in CELLS}
    sources = {}
    frequency = None
    for index, cell in positions.items():
        deck, outputs = position_deck(cell, (root / "cells" / f"{cell}.spice").read_text(), corner, index, values)
        folder = workdir / f"ccii{index}"
        for output in outputs:
            (folder / f"{output}.raw").unlink(missing_ok=True)
        spice.run(deck, folder, [])
        for output in outputs:
            grid, vectors = spectra(folder / f"{output}.raw")
            if frequency is None:
                frequency = grid
            elif grid.shape != frequency.shape or not np.allclose(grid, frequency, rtol=1e-9):
                raise NoiseError(f"{folder / f'{output}.raw'} is on another frequency grid")
            for (group,), parts in group_powers(vectors, groups[cell]).items():
                sources.setdefault(index, {}).setdefault(group, {})[output] = parts
    return frequency, sources


def model(corner, workdir, root=ROOT, netlist=None):
    """Lowpass output noise power of each resistor and each conveyor group, white and flicker, at a corner."""
    root, workdir = Path(root), Path(workdir)
    positions, design = read_biquad(Path(netlist) if netlist is not None else root / NETLIST)
    values = prediction.passive_values(design, corner)
    frequency, sources = conveyor_sources(positions, values, corner, workdir / corner, root)
    matrices = conveyor_matrices(positions, corner, workdir / corner, root)
    transfers = transimpedances(values, matrices, frequency)

    kelvin = spice.CORNERS[corner][2] + KELVIN
    terms = {}
    for name, (value, a, b) in RESISTORS.items():
        resistance = values[value]
        gain = transfers[a] - (transfers[b] if b else 0)
        terms[name] = {"white": 4 * BOLTZMANN * kelvin / resistance * np.abs(gain) ** 2,
                       "flicker": np.zeros_like(frequency)}

    # the z and far-end parts of one device are taken as uncorrelated
    for index, groups in sources.items():
        for group, outputs in groups.items():
            term = {"white": np.zeros_like(frequency), "flicker": np.zeros_like(frequency)}
            for output, node in zip(("z", "far"), POSITIONS[index]):
                if node is None:
                    continue
                gain = np.abs(transfers[node]) ** 2
                for part in term:
                    term[part] = term[part] + outputs[output][part] * gain
            terms[(f"CCII{index}", group)] = term
    # the bias generator's noise is not modelled; its term stands at zero so that the bench's share shows
    terms[BIAS] = {"white": np.zeros_like(frequency), "flicker": np.zeros_like(frequency)}
    return Model(corner, frequency, terms, values, matrices, transfers, sources)


# the bench per term

def bench_terms(vectors, positions, root=ROOT):
    """The bench's output power per model term and per bench element, white and flicker."""
    groups = {cell: device_groups(Path(root) / "cells" / f"{cell}.spice", cell) for cell in CELLS}
    terms = {}
    for index, cell in positions.items():
        chosen = {name: density for name, density in vectors.items()
                  if (match := BIQUAD_DEVICE.fullmatch(name)) and match[1] == str(index)}
        for (place, group), parts in group_powers(chosen, groups[cell], BIQUAD_DEVICE).items():
            terms[(f"CCII{place}", group)] = parts

    elements = {f"onoise_{element}{suffix}": (element.upper(), part) for element in BENCH_ELEMENTS
                for suffix, part in (("_thermal", "white"), ("_1overf", "flicker"))}
    for name, density in vectors.items():
        match = BIQUAD_RESISTOR.fullmatch(name)
        bias = BIAS_SOURCE.fullmatch(name)
        if match and match[2]:
            key, part = match[1].upper(), "white" if match[2] == "thermal" else "flicker"
        elif bias:
            generator = bias[1] or bias[2]
            if generator is None or (bias[0].startswith("onoise_r") and bias[2] is None):
                continue
            key, part = BIAS, "flicker" if generator == FLICKER else "white"
        elif name in elements:
            key, part = elements[name]
        elif ".xdut." in name and not match and not BIQUAD_DEVICE.fullmatch(name):
            raise NoiseError(f"noise source {name} is neither a conveyor transistor, a filter resistor "
                             f"nor a part of the bias generator")
        else:
            continue
        entry = terms.setdefault(key, {"white": 0, "flicker": 0})
        entry[part] = entry[part] + density ** 2
    missing = [name for name in (*RESISTORS, *(element.upper() for element in BENCH_ELEMENTS)) if name not in terms]
    if missing:
        raise NoiseError(f"the bench's spectrum has no noise from {', '.join(missing)}")
    return terms


def compare(model_power, bench_power, total_power, tolerance=0.20, share=0.01):
    """Error of a term's density against the bench, and whether it is within tolerance.

    A term under share of the bench's total power is held in absolute terms instead: its power
    may differ from the bench's by tolerance times share of the total.
    """
    if not (total_power > 0 and math.isfinite(total_power)) or model_power < 0 or bench_power < 0:
        raise NoiseError(f"powers {model_power:g}, {bench_power:g} of a total {total_power:g} cannot be compared")
    if bench_power < share * total_power:
        error = (model_power - bench_power) / total_power
        return "absolute", error, abs(error) <= tolerance * share
    error = math.sqrt(model_power / bench_power) - 1
    return "relative", error, abs(error) <= tolerance


def label(term):
    return term if isinstance(term, str) else " ".join(term)


def report(model, figures=None, bench=None):
    """Lines of densities per term in nV/rtHz (model, then bench) and of integrated noise in uVrms."""
    indices = spot_indices(model.frequency)
    lines = [f"{model.corner}: model {model.integrated() * 1e6:.2f} uVrms, "
             f"{dynamic_range(model.integrated()):.2f} dB"]
    if figures is not None:
        lines[0] += f"; bench {figures['lp_noise_uvrms']:.2f} uVrms, {figures['dr_db']:.2f} dB"
    lines.append(f"{'term':32s}" + "".join(f"{name:>18s}" for name in SPOTS)
                 + f"{'white':>8s}{'flicker':>8s}{'model':>8s}{'bench':>8s}")
    blank = f"{'':>8s}"
    terms = sorted(model.terms, key=lambda term: -model.integrated(term))
    for term in terms + [term for term in (bench or {}) if term not in model.terms]:
        line = f"{label(term):32s}"
        for index in indices.values():
            line += f"{math.sqrt(model.power(term)[index]) * 1e9:10.2f}" if term in model.terms else f"{'':>10s}"
            line += f"{math.sqrt(sum(bench[term].values())[index]) * 1e9:8.2f}" if bench else blank
        if term in model.terms:
            parts = [math.sqrt(integrate(model.frequency, model.power(term, part))) for part in ("white", "flicker")]
            line += "".join(f"{value * 1e6:8.2f}" for value in (*parts, model.integrated(term)))
        else:
            line += blank * 3
        if bench:
            line += f"{math.sqrt(sum(integrate(model.frequency, part) for part in bench[term].values())) * 1e6:8.2f}"
        lines.append(line)
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    corners = argv or list(spice.CORNERS)
    unknown = [corner for corner in corners if corner not in spice.CORNERS]
    if unknown:
        print(f"usage: python3 -m samplechain.noise [CORNER ...], a corner of {', '.join(spice.CORNERS)}",
              file=sys.stderr)
        return 2
    workdir = ROOT / "build" / "noise"
    positions, _ = read_biquad(ROOT / NETLIST)
    for corner in corners:
        start = time.monotonic()
        modelled = model(corner, workdir / "model")
        middle = time.monotonic()
        figures, _, vectors = run_bench(corner, workdir / f"bench_{corner}")
        end = time.monotonic()
        print("\n".join(report(modelled, figures, bench_terms(vectors, positions))))
        print(f"model {middle - start:.1f} s, bench {end - middle:.1f} s\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
