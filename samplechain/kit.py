import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from samplechain import spice

KIT = "sky130"
PDK_PATH = "/opt/pdk/sky130A"
GRID = 0.005

DEVICES = (
    "sky130_fd_pr__nfet_g5v0d10v5",
    "sky130_fd_pr__pfet_g5v0d10v5",
    "sky130_fd_pr__res_high_po",
    "sky130_fd_pr__cap_mim_m3_1",
)


class KitError(ValueError):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported, only {KIT!r}")
    return name


def check_device(model):
    if model not in DEVICES:
        raise KitError(f"device {model!r} is not allowed in kit {KIT!r}")
    return model


LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "poly.res": (66, 13),
    "poly.label": (66, 5),
    "li1.label": (67, 5),
    "met1.label": (68, 5),
    "met2.label": (69, 5),
    "met3.label": (70, 5),
    "met4.label": (71, 5),
    "met5.label": (72, 5),
    "li1.pin": (67, 16),
    "met1.pin": (68, 16),
    "met2.pin": (69, 16),
    "met3.pin": (70, 16),
    "met4.pin": (71, 16),
    "met5.pin": (72, 16),
}

# values from the kit's KLayout deck and Magic tech file, thick-oxide
# variants where they differ
RULES = {
    # nwell
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    "nwell.8": 2.0,
    # diffusion and tap
    "difftap.1": 0.15,
    "difftap.2": 0.42,
    "difftap.3": 0.27,
    "difftap.8": 0.18,
    "difftap.9": 0.34,
    "difftap.10": 0.18,
    "difftap.11": 0.13,
    "difftap.14": 0.29,
    "difftap.15a": 0.30,
    "difftap.15b": 0.37,
    "difftap.17": 0.33,
    "difftap.19": 0.33,
    "difftap.20": 0.43,
    "difftap.22": 0.18,
    # thick oxide
    "hvi.1": 0.60,
    "hvi.2": 0.70,
    "hvi.5": 0.70,
    "hvntm.1": 0.70,
    "hvntm.2": 0.70,
    "hvntm.3": 0.185,
    "hvntm.6a": 0.185,
    # poly
    "poly.1a": 0.15,
    "poly.2": 0.21,
    "poly.4": 0.075,
    "poly.5": 0.055,
    "poly.6": 0.30,
    "poly.7": 0.25,
    "poly.8": 0.13,
    "poly.13": 0.50,
    # implants
    "nsdm.1": 0.38,
    "nsdm.2": 0.38,
    "psdm.1": 0.38,
    "psdm.2": 0.38,
    "nsd.5a": 0.125,
    "psd.5a": 0.125,
    "npc.1": 0.27,
    "npc.2": 0.27,
    "npc.4": 0.09,
    # local interconnect contact
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5a": 0.04,
    "licon.5c": 0.06,
    "licon.7": 0.12,
    "licon.8": 0.05,
    "licon.8a": 0.08,
    "licon.9": 0.11,
    "licon.11": 0.055,
    "licon.13": 0.09,
    "licon.14": 0.19,
    "licon.15": 0.10,
    # local interconnect
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,
    "li.6": 0.0561,
    # mcon
    "ct.1": 0.17,
    "ct.2": 0.19,
    # metal 1 and via
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.3ab": 0.28,
    "m1.4": 0.03,
    "m1.5": 0.06,
    "m1.6": 0.083,
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,
    "via.5a": 0.085,
    # metal 2 and via2
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.3ab": 0.28,
    "m2.4": 0.055,
    "m2.5": 0.085,
    "m2.6": 0.0676,
    "via2.1a": 0.20,
    "via2.2": 0.20,
    "via2.4": 0.04,
    "via2.5": 0.085,
    # metal 3 and via3
    "m3.1": 0.30,
    "m3.2": 0.30,
    "m3.3cd": 0.40,
    "m3.4": 0.065,
    "m3.5": 0.085,
    "m3.6": 0.24,
    "via3.1": 0.20,
    "via3.2": 0.20,
    "via3.4": 0.06,
    "via3.5": 0.09,
    # metal 4
    "m4.1": 0.30,
    "m4.2": 0.30,
    "m4.3": 0.065,
    "m4.4a": 0.24,
    "m4.5": 0.085,
    "m4.5ab": 0.40,
    # mim capacitor
    "capm.1": 1.0,
    "capm.2a": 0.84,
    "capm.2b": 1.2,
    "capm.3": 0.14,
    "capm.4": 0.14,
    "capm.5": 0.14,
    "capm.6": 20.0,
    "capm.8": 0.10,
    "capm.11": 0.5,
    # latch-up: diffusion within this distance of a tap of the other type
    "lu.2": 15.0,
    "lu.3": 15.0,
}


# gm/id tables
TRANSISTORS = DEVICES[:2]
TABLE_LENGTHS = (1.0, 2.0, 3.0, 6.0, 8.0, 16.0)
TABLE_COLUMNS = ("device", "corner", "length_um", "density_a_per_um", "vgs_v", "gm_id_per_v", "vdsat_v",
                 "gds_id_per_v", "sid_1khz_a2_per_hz_um", "sid_1mhz_a2_per_hz_um")
TABLE_PATH = Path(__file__).resolve().parent / "tables" / "gmid.csv"


@dataclass(frozen=True)
class OperatingPoint:
    vgs: float
    gm: float
    gds: float
    vdsat: float
    noise_1khz: float
    noise_1mhz: float


@dataclass(frozen=True)
class Curve:
    name: str
    density: numpy.ndarray
    vgs: numpy.ndarray
    gm_id: numpy.ndarray
    vdsat: numpy.ndarray
    gds_id: numpy.ndarray
    sid_1khz: numpy.ndarray
    sid_1mhz: numpy.ndarray

    def position(self, density):
        low, high = self.density[0], self.density[-1]
        if not (math.isfinite(density) and low * (1 - 1e-9) <= density <= high * (1 + 1e-9)):
            raise KitError(f"current density {density:.4g} A/um is outside {low:.4g} to {high:.4g} A/um "
                           f"for {self.name}")
        return math.log(density)

    def at(self, density, values, logarithmic=True):
        x = self.position(density)
        grid = numpy.log(self.density)
        if logarithmic:
            return math.exp(numpy.interp(x, grid, numpy.log(values)))
        return float(numpy.interp(x, grid, values))

    def crossing(self, values, limit):
        # largest density whose value stays within the limit, found on the log-log segments
        inside = numpy.nonzero(values <= limit)[0]
        if len(inside) == 0:
            return None
        index = inside[-1]
        if index == len(values) - 1:
            return float(self.density[index])
        share = math.log(limit / values[index]) / math.log(values[index + 1] / values[index])
        return float(self.density[index] * (self.density[index + 1] / self.density[index]) ** share)


class GmIdTable:
    def __init__(self, curves):
        self.curves = curves

    def curve(self, device, corner, length):
        if device not in TRANSISTORS:
            raise KitError(f"device {device!r} has no gm/ID table, only {', '.join(TRANSISTORS)}")
        if corner not in spice.CORNERS:
            raise KitError(f"unknown corner {corner!r}, the table holds {', '.join(spice.CORNERS)}")
        if length not in TABLE_LENGTHS:
            raise KitError(f"length {length!r} um is not in the gm/ID table "
                           f"({', '.join(f'{value:g}' for value in TABLE_LENGTHS)} um)")
        return self.curves[device, corner, float(length)]

    def operating_point(self, device, corner, length, width, current):
        curve = self.curve(device, corner, length)
        if not (width > 0 and current > 0 and math.isfinite(width) and math.isfinite(current)):
            raise KitError(f"width {width!r} um and current {current!r} A must be positive")
        density = current / width
        return OperatingPoint(vgs=curve.at(density, curve.vgs, logarithmic=False),
                              gm=curve.at(density, curve.gm_id) * current,
                              gds=curve.at(density, curve.gds_id) * current,
                              vdsat=curve.at(density, curve.vdsat),
                              noise_1khz=curve.at(density, curve.sid_1khz) * width,
                              noise_1mhz=curve.at(density, curve.sid_1mhz) * width)

    def largest_density(self, device, corner, length, vdsat_max):
        curve = self.curve(device, corner, length)
        density = curve.crossing(curve.vdsat, vdsat_max)
        if density is None:
            raise KitError(f"no current density of {curve.name} holds vdsat within {vdsat_max:.4g} V "
                           f"(least {curve.vdsat.min():.4g} V)")
        return density

    def flicker_width(self, device, corner, length, current, noise_max):
        curve = self.curve(device, corner, length)
        if not (current > 0 and noise_max > 0):
            raise KitError(f"current {current!r} A and noise {noise_max!r} A^2/Hz must be positive")

        # the 1 khz drain noise of a device carrying the current falls with its width
        density = curve.crossing(curve.sid_1khz * current / curve.density, noise_max)
        if density is None:
            raise KitError(f"no width of {curve.name} brings the 1 kHz drain noise of {current:.4g} A "
                           f"under {noise_max:.4g} A^2/Hz")
        return current / density

    def flicker_area(self, device, corner, current, noise_max, vdsat_max=None):
        choices = []
        for length in TABLE_LENGTHS:
            try:
                width = self.flicker_width(device, corner, length, current, noise_max)
                if vdsat_max is not None:
                    width = max(width, current / self.largest_density(device, corner, length, vdsat_max))
                point = self.operating_point(device, corner, length, width, current)
            except KitError:
                continue
            if point.noise_1khz <= noise_max * (1 + 1e-9) and (
                    vdsat_max is None or point.vdsat <= vdsat_max * (1 + 1e-9)):
                choices.append((width, length))
        if not choices:
            raise KitError(f"no length of {device} at {corner} brings the 1 kHz drain noise of {current:.4g} A "
                           f"under {noise_max:.4g} A^2/Hz" + ("" if vdsat_max is None else
                                                             f" with vdsat within {vdsat_max:.4g} V"))
        return min(choices, key=lambda choice: choice[0] * choice[1])


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"gm/ID table not found: {path}")
    rows = {}
    header = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            if tuple(fields) != TABLE_COLUMNS:
                raise KitError(f"{path}:{number}: header is not {','.join(TABLE_COLUMNS)}")
            header = fields
            continue
        if len(fields) != len(TABLE_COLUMNS):
            raise KitError(f"{path}:{number}: {len(fields)} columns, expected {len(TABLE_COLUMNS)}")
        device, corner = fields[:2]
        if device not in TRANSISTORS or corner not in spice.CORNERS:
            raise KitError(f"{path}:{number}: unknown device {device!r} or corner {corner!r}")
        try:
            numbers = [float(field) for field in fields[2:]]
        except ValueError:
            raise KitError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in numbers):
            raise KitError(f"{path}:{number}: a field is not finite")
        if numbers[0] not in TABLE_LENGTHS:
            raise KitError(f"{path}:{number}: length {fields[2]} um is not a table length")
        if min(numbers[1], *numbers[3:]) <= 0:
            raise KitError(f"{path}:{number}: density, gm/ID, vdsat, gds/ID and noise must be positive")
        rows.setdefault((device, corner, numbers[0]), []).append(numbers[1:])
    if header is None:
        raise KitError(f"{path}: no header line")

    curves = {}
    for device in TRANSISTORS:
        for corner in spice.CORNERS:
            for length in TABLE_LENGTHS:
                name = f"{device} at {corner}, L = {length:g} um"
                if len(rows.get((device, corner, length), ())) < 2:
                    raise KitError(f"{path}: fewer than two rows for {name}")
                data = numpy.array(sorted(rows[device, corner, length]))
                if numpy.any(numpy.diff(data[:, 0]) <= 0):
                    raise KitError(f"{path}: repeated current density for {name}")
                curves[device, corner, length] = Curve(name, *data.T)
    return GmIdTable(curves)


@functools.cache
def gmid_table():
    return read_table(TABLE_PATH)


def operating_point(device, corner, length, width, current):
    return gmid_table().operating_point(device, corner, length, width, current)


def largest_density(device, corner, length, vdsat_max):
    return gmid_table().largest_density(device, corner, length, vdsat_max)


def flicker_width(device, corner, length, current, noise_max):
    return gmid_table().flicker_width(device, corner, length, current, noise_max)


def flicker_area(device, corner, current, noise_max, vdsat_max=None):
    return gmid_table().flicker_area(device, corner, current, noise_max, vdsat_max)


# unit values from the kit's model expressions
MODEL_FILES = ("parameters_fet_{process}", "parameters_res_{passives}", "parameters_cap_{passives}",
               "models_global", "models_resistors", "models_capacitors")
RESISTOR = DEVICES[2]
CAPACITOR = DEVICES[3]

# longest unit side searched, in um
LONGEST = 1000.0

# ngspice's nominal temperature, used by a resistor model without tnom
NOMINAL_TEMPERATURE = 27.0

TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                   r"|(?P<name>[A-Za-z_]\w*)|(?P<symbol>[-+*/(),]))")
ASSIGNMENT = re.compile(r"(?<![\w.])([A-Za-z_]\w*)\s*=(?!=)")


def square_root(value):
    if value < 0:
        raise KitError(f"square root of {value:.6g}")
    return math.sqrt(value)


# gauss and agauss give their nominal value. Every draw in the kit is multiplied by a
# Monte Carlo switch, and model_kit refuses a header in which a switch is not zero.
FUNCTIONS = {
    "max": ((2,), max),
    "min": ((2,), min),
    "floor": ((1,), math.floor),
    "sqrt": ((1,), square_root),
    "gauss": ((2, 3), lambda nominal, *spread: nominal),
    "agauss": ((2, 3), lambda nominal, *spread: nominal),
}


class Parser:
    def __init__(self, text, names):
        self.text = text
        self.names = names
        self.tokens = []
        position, end = 0, len(text.rstrip())
        while position < end:
            match = TOKEN.match(text, position)
            if match is None:
                raise KitError(f"garbled expression {text!r} at {text[position:].strip()!r}")
            self.tokens.append((match.lastgroup, match.group(match.lastgroup)))
            position = match.end()
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self, symbol=None):
        kind, value = self.peek()
        if kind is None or (symbol is not None and value != symbol):
            wanted = repr(symbol) if symbol else "more"
            raise KitError(f"garbled expression {self.text!r}, {wanted} expected")
        self.position += 1
        return kind, value

    def whole(self):
        value = self.sum()
        if self.peek()[0] is not None:
            raise KitError(f"garbled expression {self.text!r} at {self.peek()[1]!r}")
        return value

    def sum(self):
        value = self.product()
        while self.peek()[1] in ("+", "-"):
            if self.take()[1] == "+":
                value += self.product()
            else:
                value -= self.product()
        return value

    def product(self):
        value = self.unary()
        while self.peek()[1] in ("*", "/"):
            if self.take()[1] == "*":
                value *= self.unary()
                continue
            divisor = self.unary()
            if divisor == 0:
                raise KitError(f"division by zero in {self.text!r}")
            value /= divisor
        return value

    def unary(self):
        if self.peek()[1] in ("+", "-"):
            sign = -1 if self.take()[1] == "-" else 1
            return sign * self.unary()
        return self.atom()

    def atom(self):
        kind, value = self.take()
        if kind == "number":
            return float(value)
        if value == "(":
            inner = self.sum()
            self.take(")")
            return inner
        if kind != "name":
            raise KitError(f"garbled expression {self.text!r} at {value!r}")
        name = value.lower()
        if self.peek()[1] != "(":
            try:
                return self.names[name]
            except KeyError:
                raise KitError(f"unknown name {name!r}") from None
        if name not in FUNCTIONS:
            raise KitError(f"unknown function {name!r}")
        self.take("(")
        arguments = [self.sum()]
        while self.peek()[1] == ",":
            self.take(",")
            arguments.append(self.sum())
        self.take(")")
        counts, function = FUNCTIONS[name]
        if len(arguments) not in counts:
            raise KitError(f"{name} takes {' or '.join(map(str, counts))} arguments, not {len(arguments)}")
        return float(function(*arguments))


def evaluate(text, names):
    """Value of a kit expression with its names looked up in names."""
    text = text.replace("{", "(").replace("}", ")")
    if not text.strip():
        raise KitError("empty expression")
    return Parser(text, names).whole()


class Scope:
    def __init__(self, expressions, parent=None):
        self.expressions = expressions
        self.parent = parent
        self.values = {}
        self.pending = set()

    def __getitem__(self, name):
        if name in self.values:
            return self.values[name]
        if name not in self.expressions:
            if self.parent is None:
                raise KeyError(name)
            return self.parent[name]
        if name in self.pending:
            raise KitError(f"{name} depends on itself")
        text, origin = self.expressions[name]
        self.pending.add(name)
        try:
            self.values[name] = self.figure(text, origin, name)
        finally:
            self.pending.discard(name)
        return self.values[name]

    def figure(self, text, origin, name):
        try:
            return evaluate(text, self)
        except KitError as error:
            raise KitError(f"{origin}: {name} = {text.strip()}: {error}") from None


def assignments(text, origin):
    """Leading words and the name = expression pairs of one SPICE statement."""
    marks = []
    for match in ASSIGNMENT.finditer(text):
        before = text[:match.start()]
        depth = before.count("(") + before.count("{") - before.count(")") - before.count("}")
        if depth == 0 and before.count("'") % 2 == 0:
            marks.append(match)
    words = (text[:marks[0].start()] if marks else text).split()
    pairs = {}
    for mark, following in zip(marks, marks[1:] + [None]):
        value = text[mark.end():following.start() if following else len(text)]
        pairs[mark.group(1)] = (value.replace("'", " ").strip(), origin)
    return words, pairs


def statements(path):
    if not path.is_file():
        raise KitError(f"model file not found: {path}")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise KitError(f"{path.name}:{number}: continuation without a statement")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([f"{path.name}:{number}", line])
    return [(origin, line.lower()) for origin, line in lines]


@dataclass(frozen=True)
class ModelKit:
    temperature: float
    scope: Scope
    subcircuits: dict


def add_parameters(expressions, pairs):
    for name, (text, origin) in pairs.items():
        if name in expressions:
            raise KitError(f"{origin}: {name} is already set at {expressions[name][1]}")
        expressions[name] = (text, origin)


def read_header(corner, header):
    expressions, includes, temperature = {}, [], None
    for number, line in enumerate(header.splitlines(), 1):
        words = line.lower().split()
        if words[:1] == [".param"]:
            add_parameters(expressions, assignments(line.lower()[len(".param"):], f"header:{number}")[1])
        elif words[:1] == [".include"] and len(words) == 2:
            includes.append(Path(line.split()[1]))
        elif words[:1] == [".temp"]:
            temperature = evaluate(" ".join(words[1:]), {})
    if temperature is None:
        raise KitError(f"the {corner} header sets no .temp")
    return expressions, includes, temperature


def read_models(paths, expressions):
    subcircuits, body = {}, None
    for path in paths:
        for origin, line in statements(path):
            words = line.split()
            if words[0] == ".subckt":
                if body is not None:
                    raise KitError(f"{origin}: .subckt inside a .subckt")
                name = words[1] if len(words) > 1 else ""
                if name in subcircuits:
                    raise KitError(f"{origin}: .subckt {name!r} is defined twice")
                body = subcircuits[name] = [(origin, line)]
            elif words[0] == ".ends":
                if body is None:
                    raise KitError(f"{origin}: .ends without .subckt")
                body = None
            elif body is not None:
                body.append((origin, line))
            elif words[0] == ".param":
                add_parameters(expressions, assignments(line[len(".param"):], origin)[1])
        if body is not None:
            raise KitError(f"{path.name}: .subckt {body[0][1].split()[1]} has no .ends")
    return subcircuits


# keyed on the header text, which holds the model folder, so that another PDK_ROOT is read afresh
@functools.lru_cache(maxsize=None)
def read_kit(corner, header):
    expressions, includes, temperature = read_header(corner, header)

    process, _, _, passives = spice.CORNERS[corner]
    paths = []
    for name in MODEL_FILES:
        name = name.format(process=process, passives=passives) + ".spice"
        found = [path for path in includes if path.name == name and path.parent.name == "continuous"]
        if len(found) != 1:
            raise KitError(f"the {corner} header includes continuous/{name} {len(found)} times, not once")
        paths.append(found[0])
    subcircuits = read_models(sorted(paths, key=includes.index), expressions)

    scope = Scope(expressions)
    for switch in ("mc_mm_switch", "mc_pr_switch"):
        if scope[switch] != 0:
            raise KitError(f"the {corner} header sets {switch} to {scope[switch]:g}, unit values need it at 0")
    return ModelKit(temperature, scope, subcircuits)


def model_kit(corner):
    if corner not in spice.CORNERS:
        raise KitError(f"unknown corner {corner!r}, the kit is read at {', '.join(spice.CORNERS)}")
    try:
        header = spice.header(corner)
    except spice.SpiceError as error:
        raise KitError(str(error)) from None
    return read_kit(corner, header)


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str
    parameters: dict
    origin: str


def unit(device, corner, **sizes):
    """The device's subcircuit elements and models, with a scope holding the unit's sizes."""
    kit = model_kit(corner)
    if device not in kit.subcircuits:
        raise KitError(f"the {corner} model files hold no .subckt {device}")
    lines = kit.subcircuits[device]

    words, defaults = assignments(lines[0][1], lines[0][0])
    ports = tuple(words[2:])
    local, models, elements = {}, {}, []
    for origin, line in lines[1:]:
        words, pairs = assignments(line, origin)
        if not words:
            raise KitError(f"{origin}: statement without a name")
        if words[0] == ".param":
            local.update(pairs)
        elif words[0] == ".model":
            if len(words) != 3:
                raise KitError(f"{origin}: .model is not written as .model name type parameters")
            models[words[1]] = (words[2], pairs, origin)
        elif words[0][0] in "rc":
            if len(words) not in (3, 4):
                raise KitError(f"{origin}: element {words[0]} is not written as name, two nodes and a model")
            elements.append(Element(words[0], tuple(words[1:3]), words[3] if len(words) == 4 else None,
                                    pairs, origin))
        elif words[0][0] != "x":
            raise KitError(f"{origin}: statement {words[0]!r} is not understood")
    for name in sizes:
        if name not in defaults:
            raise KitError(f"{device} has no parameter {name}")

    instance = {name: (repr(float(value)), f"{device} instance") for name, value in sizes.items()}
    return ports, models, elements, Scope({**local, **defaults, **instance}, kit.scope), kit.temperature


def check_positive(value, what):
    if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise KitError(f"{what} {value!r} must be a positive number")
    return float(value)


def unknown_parameters(parameters, known, origin, owner):
    unknown = sorted(set(parameters) - set(known))
    if unknown:
        raise KitError(f"{origin}: {owner} parameter {', '.join(unknown)} is not understood")


def resistance(element, models, scope, temperature):
    unknown_parameters(element.parameters, ("w", "l"), element.origin, element.name)
    if element.model not in models or models[element.model][0] != "r":
        raise KitError(f"{element.origin}: {element.name} has no resistor model {element.model!r}")
    _, parameters, origin = models[element.model]
    unknown_parameters(parameters, ("rsh", "tc1", "tc2", "tnom"), origin, element.model)

    def value(pairs, name, default=None):
        if name not in pairs:
            if default is None:
                raise KitError(f"{origin}: {element.name} needs {name}")
            return default
        return scope.figure(*pairs[name], name)

    width = value(element.parameters, "w")
    if width <= 0:
        raise KitError(f"{element.origin}: {element.name} has effective width {width:.6g} um at or below zero")
    difference = temperature - value(parameters, "tnom", NOMINAL_TEMPERATURE)
    factor = 1 + value(parameters, "tc1", 0.0) * difference + value(parameters, "tc2", 0.0) * difference ** 2
    return value(parameters, "rsh") * value(element.parameters, "l") / width * factor


def resistor_value(width, length, corner="tt"):
    """Ohms of one res_high_po unit of drawn width and length in um."""
    width = check_positive(width, "width")
    length = check_positive(length, "length")
    ports, models, elements, scope, temperature = unit(RESISTOR, corner, w=width, l=length)

    # the x calls are the poly-to-substrate capacitors, open at dc
    left = [element for element in elements if element.name[0] == "r"]
    node, total = ports[0], 0.0
    while node != ports[1]:
        touching = [element for element in left if node in element.nodes]
        if len(touching) != 1:
            raise KitError(f"the resistors of {RESISTOR} do not form one series path from {ports[0]} to {ports[1]}")
        element = touching[0]
        left.remove(element)
        node = element.nodes[1] if element.nodes[0] == node else element.nodes[0]
        total += resistance(element, models, scope, temperature)
    if left:
        raise KitError(f"resistor {left[0].name} of {RESISTOR} is off the path from {ports[0]} to {ports[1]}")
    if not (total > 0 and math.isfinite(total)):
        raise KitError(f"{RESISTOR} gives {total:.6g} Ohm at w = {width:g} um, l = {length:g} um")
    return total


def capacitor_value(width, length, corner="tt"):
    """Farads of one cap_mim_m3_1 unit of drawn width and length in um."""
    width = check_positive(width, "width")
    length = check_positive(length, "length")
    ports, models, elements, scope, _ = unit(CAPACITOR, corner, w=width, l=length)

    total = 0.0
    for element in elements:
        if element.name[0] != "c" or element.model is not None or set(element.nodes) != set(ports[:2]):
            raise KitError(f"{element.origin}: {element.name} is not a plain capacitor from "
                           f"{ports[0]} to {ports[1]}")
        unknown_parameters(element.parameters, ("c",), element.origin, element.name)
        if "c" not in element.parameters:
            raise KitError(f"{element.origin}: {element.name} has no c")
        total += scope.figure(*element.parameters["c"], "c")
    if not (total > 0 and math.isfinite(total)):
        raise KitError(f"{CAPACITOR} gives {total:.6g} F at w = {width:g} um, l = {length:g} um")
    return total


def nearest_size(value, target, what):
    """Grid size whose value is nearest to target, for a value that rises with the size."""
    target = check_positive(target, what)
    low, high = GRID / 2, LONGEST
    if value(low) > target:
        raise KitError(f"{what} {target:.6g} is below the value at half a grid step")
    if value(high) < target:
        raise KitError(f"{what} {target:.6g} is above the value at {LONGEST:g} um")
    for _ in range(60):
        middle = (low + high) / 2
        if value(middle) < target:
            low = middle
        else:
            high = middle
    steps = max(1, round(high / GRID))
    best = min((count for count in (steps - 1, steps, steps + 1) if 1 <= count <= round(LONGEST / GRID)),
               key=lambda count: abs(value(count * GRID) - target))
    return round(best * GRID, 3)


def resistor_length(width, ohms, corner="tt"):
    """Drawn length in um, on the grid, of the res_high_po unit nearest to ohms."""
    width = check_positive(width, "width")
    return nearest_size(lambda length: resistor_value(width, length, corner), ohms, "resistance")


def capacitor_side(farads, corner="tt"):
    """Side in um, on the grid, of the square cap_mim_m3_1 unit nearest to farads."""
    return nearest_size(lambda side: capacitor_value(side, side, corner), farads, "capacitance")
