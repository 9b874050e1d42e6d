import functools
import itertools
import math
import re
from collections import namedtuple
from pathlib import Path

import numpy
import sympy
from sympy.polys.matrices import DomainMatrix

SYMBOLS = {name: sympy.Symbol(name, positive=True)
           for name in ("R1", "R2", "R3", "R4", "C1", "C2", "Cs", "Riso")}
SYMBOLS.update({name: sympy.Symbol(name, real=True, nonzero=True)
                for index in range(5) for name in (f"B{index}", f"K{index}")})
SYMBOLS["Ii"] = sympy.Symbol("I_i")
SYMBOLS["s"] = sympy.Symbol("s")

CLASSES = ("I", "II")
ACTIVE = ("K1", "K2", "K3", "B1", "B2", "B3", "B4")
PASSIVE = ("R1", "R2", "R3", "R4", "C1", "C2")
RESPONSES = {"V1": "HP", "V2": "BP", "V3": "LP"}


class ModelError(ValueError):
    pass


class ReferenceTextError(ValueError):
    pass


class _Network:
    # nodal matrix G + s C, with one row per node, conveyor X current and follower pole

    def __init__(self):
        self.unknowns = {}
        self.stamps = []
        self.source = {}

    def unknown(self, name):
        return self.unknowns.setdefault(name, len(self.unknowns))

    def stamp(self, row, column, conductance=0, capacitance=0):
        if row is not None and column is not None:
            self.stamps.append((self.unknown(row), self.unknown(column), conductance, capacitance))

    def branch(self, a, b, conductance=0, capacitance=0):
        if conductance == 0 and capacitance == 0:
            return
        self.stamp(a, a, conductance, capacitance)
        self.stamp(b, b, conductance, capacitance)
        self.stamp(a, b, -conductance, -capacitance)
        self.stamp(b, a, -conductance, -capacitance)

    def inject(self, node, current):
        row = self.unknown(node)
        self.source[row] = self.source.get(row, 0) + current

    def conveyor(self, name, y, x, z, follower, conveyed, series=0, pole=None):
        # eq. (1) of "Mixed-mode biquad circuits" (Soliman) with Rx added, currents into the terminals
        current = f"i_{name}"
        self.unknown(current)
        self.stamp(x, current, 1)
        self.stamp(z, current, conveyed)
        self.stamp(current, x, 1)
        self.stamp(current, current, -series)
        if pole is None:
            self.stamp(current, y, -follower)
        else:
            # one pole on the follower, B / (1 + s tau), kept as its own state
            inner = f"u_{name}"
            self.stamp(current, inner, -1)
            self.stamp(inner, inner, 1, pole)
            self.stamp(inner, y, -follower)

    def matrices(self, zero, convert):
        size = len(self.unknowns)
        conductance = [[zero] * size for _ in range(size)]
        capacitance = [[zero] * size for _ in range(size)]
        for row, column, g, c in self.stamps:
            conductance[row][column] += convert(g)
            capacitance[row][column] += convert(c)
        source = [convert(self.source.get(row, 0)) for row in range(size)]
        return conductance, capacitance, source


def _circuit(cls, buffer, values, net=None):
    if cls not in CLASSES:
        raise ModelError(f"class {cls!r} is not one of {CLASSES}")
    get = lambda name: values.get(name, 0)
    net = _Network() if net is None else net

    # input, either straight into X1 or through the CCII0 current buffer
    if buffer:
        net.inject("sensor", values["Ii"])
        net.branch("sensor", None, get("Gs"), get("Cs"))
        net.branch("sensor", "x0", 1 / values["Riso"])
        net.conveyor("0", None, "x0", "x1", values["B0"], values["K0"], get("Rx0"), values.get("tau0"))
        # the terminations of x0 and x4 stay open where no value is given, as in the ideal model
        net.branch("x0", None, 1 / values.get("Rt0", math.inf))
    else:
        net.inject("x1", values["Ii"])
        net.branch("x1", None, get("Gs"), get("Cs"))

    # summer, integrators and follower
    summed, followed = ("v2", "v3") if cls == "I" else ("v3", "v2")
    net.conveyor("1", summed, "x1", "v1", values["B1"], values["K1"], get("Rx1"), values.get("tau1"))
    net.branch("x1", "x4", 1 / values["R3"], get("C3"))
    net.branch("v1", None, 1 / values["R4"])
    net.conveyor("2", "v1", "x2", "v2", values["B2"], values["K2"], get("Rx2"), values.get("tau2"))
    net.branch("x2", None, 1 / values["R1"])
    net.branch("v2", None, 0, values["C1"])
    net.conveyor("3", "v2", "x3", "v3", values["B3"], values["K3"], get("Rx3"), values.get("tau3"))
    net.branch("x3", None, 1 / values["R2"])
    net.branch("v3", None, 0, values["C2"])
    net.conveyor("4", followed, "x4", None, values["B4"], 0, get("Rx4"), values.get("tau4"))
    net.branch("x4", None, 1 / values.get("Rt4", math.inf))

    # terminal parasitics, with Z4 tied to the analog ground
    terminals = {"1": ("x1", "v1"), "2": ("x2", "v2"), "3": ("x3", "v3"), "4": ("x4", None)}
    if buffer:
        terminals["0"] = ("x0", "x1")
    for index, (x, z) in terminals.items():
        net.branch(x, None, 0, get(f"Cx{index}"))
        net.branch(z, None, get(f"Gz{index}"), get(f"Cz{index}"))
    return net


# ideal model

@functools.lru_cache(maxsize=None)
def _solve(cls, buffer, sensor):
    values = dict(SYMBOLS)
    if not sensor:
        values.pop("Cs")
    net = _circuit(cls, buffer, values)
    conductance, capacitance, source = net.matrices(sympy.S.Zero, sympy.sympify)
    matrix = sympy.Matrix(conductance) + SYMBOLS["s"] * sympy.Matrix(capacitance)
    source = sympy.Matrix(source)

    # Cramer's rule over rational functions, because Matrix.LUsolve swells past what cancel can take
    domain = DomainMatrix.from_Matrix(matrix.row_join(source)).domain
    determinant = domain.to_sympy(DomainMatrix.from_Matrix(matrix).convert_to(domain).det())
    responses = {}
    for node in RESPONSES:
        replaced = matrix.copy()
        replaced[:, net.unknowns[node.lower()]] = source
        numerator = domain.to_sympy(DomainMatrix.from_Matrix(replaced).convert_to(domain).det())
        responses[node] = sympy.factor(numerator / determinant / SYMBOLS["Ii"])
    return responses


def transfer_functions(cls="I", buffer=False, sensor=False):
    """V1/Ii, V2/Ii and V3/Ii of the ideal biquad solved from its nodal matrix, with its monic D(s), w0 and Q."""
    s = SYMBOLS["s"]
    responses = _solve(cls, buffer, sensor)

    # loop denominator, apart from the input pole of Cs and Riso
    _, denominator = sympy.fraction(responses["V3"])
    _, factors = sympy.factor_list(denominator)
    loops = [factor for factor, power in factors if sympy.degree(factor, s) == 2 and power == 1]
    if len(loops) != 1 or sympy.degree(denominator, s) > 3:
        raise ModelError(f"no single second-order loop in the denominator {denominator}")
    loop = sympy.Poly(loops[0], s)
    rest = sympy.Mul(*(factor**power for factor, power in factors if factor.has(s) and factor != loops[0]))
    leading, middle, constant = (sympy.factor(coefficient / loop.LC()) for coefficient in loop.all_coeffs())
    result = dict(responses)
    result["D"] = s**2 + middle * s + constant
    result["input"] = sympy.expand(rest / rest.subs(s, 0))
    result["coefficients"] = (leading, middle, constant)
    result["w0"] = sympy.sqrt(constant / leading)
    result["Q"] = sympy.sqrt(constant * leading) / middle

    # every output over the same denominator
    result["numerators"] = {}
    for node, response in responses.items():
        numerator = sympy.factor(response * loops[0] * rest) / (loop.LC() * rest.subs(s, 0))
        if not numerator.is_polynomial(s):
            raise ModelError(f"{node}/Ii does not share the lowpass denominator")
        result["numerators"][node] = sympy.factor(numerator)
    return result


# sensitivities and signs

def _point(signs):
    point = {SYMBOLS[f"B{index}"]: 1 for index in range(5)}
    point.update({SYMBOLS[name]: signs[name] for name in ("K1", "K2", "K3")})
    return point


def _sensitivities(cls, names, signs):
    leading, middle, constant = transfer_functions(cls)["coefficients"]
    point = _point(signs if signs is not None else sign_table(cls)["A"])
    result = {}
    for name in names:
        x = SYMBOLS[name]
        slope = {part: sympy.diff(part, x) / part for part in (leading, middle, constant)}
        derived = {
            "w0": x * (slope[constant] - slope[leading]) / 2,
            "Q": x * ((slope[constant] + slope[leading]) / 2 - slope[middle]),
        }
        for quantity, value in derived.items():
            value = sympy.simplify(value.subs(point))
            if not value.is_Rational:
                raise ModelError(f"S({quantity}, {name}) of class {cls} is not a number at the ideal point: {value}")
            result[(quantity, name)] = value
    return result


def sensitivities(cls="I", signs=None):
    """Normalised sensitivities of w0 and Q to K1..K3 and B1..B4 at B = 1 and the given (default type A) signs."""
    return _sensitivities(cls, ACTIVE, signs)


def passive_sensitivities(cls="I", signs=None):
    """Normalised sensitivities of w0 and Q to R1..R4, C1 and C2 at the ideal point."""
    return _sensitivities(cls, PASSIVE, signs)


def sign_table(cls="I"):
    """Stable K1, K2, K3 sign sets of the model, with the HP, BP and LP numerator signs, keyed by type."""
    model = transfer_functions(cls)
    s = SYMBOLS["s"]
    degrees = {"V1": 2, "V2": 1, "V3": 0}
    rows = []
    for signs in itertools.product((-1, 1), repeat=3):
        signs = dict(zip(("K1", "K2", "K3"), signs))
        point = _point(signs)
        loop = {sympy.sign(sympy.factor(coefficient.subs(point))) for coefficient in model["coefficients"]}
        if not loop <= {-1, 1}:
            raise ModelError(f"denominator coefficient of undetermined sign for class {cls} at {signs}")
        if len(loop) != 1:
            continue
        row = dict(signs)
        for node, response in RESPONSES.items():
            numerator = sympy.Poly(model["numerators"][node].subs(point), s)
            if numerator.monoms() != [(degrees[node],)]:
                raise ModelError(f"{node}/Ii of class {cls} is not a single s^{degrees[node]} term")
            sign = sympy.sign(sympy.factor(numerator.LC()))
            if sign not in (-1, 1):
                raise ModelError(f"{node}/Ii of class {cls} has a numerator of undetermined sign")
            row[response] = int(sign)
        rows.append(row)
    table = {("A" if row["K1"] < 0 else "B"): row for row in rows}
    if len(rows) != 2 or len(table) != 2:
        raise ModelError(f"class {cls} has {len(rows)} stable sign sets, not one with each sign of K1")
    return table


# reference text

_SUBSCRIPTS = str.maketrans("₀₁₂₃₄₅₆₇₈₉−", "0123456789-")


def _cells(line):
    return [" ".join(cell.split()).translate(_SUBSCRIPTS) for cell in line.split("\t")]


def _table(lines, title):
    starts = [index for index, line in enumerate(lines) if line.startswith(title + " ")]
    if len(starts) != 1:
        raise ReferenceTextError(f"{title} is found {len(starts)} times in the reference text")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.strip():
            body.append(_cells(line))
        elif body:
            break
    return body


def _header(row, expected, title):
    if [cell.replace(" ", "") for cell in row] != [cell.replace(" ", "") for cell in expected]:
        raise ReferenceTextError(f"{title} header {row} is not {expected}")


def _class(cell, previous, prefix, title):
    if not cell:
        if previous is None:
            raise ReferenceTextError(f"{title} starts without a class")
        return previous
    match = re.fullmatch(prefix + r"(I|II) Fig\. ?(\d)", cell)
    if not match or match[2] != {"I": "2", "II": "3"}[match[1]]:
        raise ReferenceTextError(f"{title} class {cell!r} is not class I (Fig. 2) or class II (Fig. 3)")
    return match[1]


def _table_1(lines):
    title = "TABLE 1"
    body = _table(lines, title)
    if len(body) < 2:
        raise ReferenceTextError(f"{title} has no header")
    _header([cell for cell in body[0] if cell], ["Biquad Circuit", "CC II polarity", "Transfer function sign"], title)
    columns = ("K1", "K2", "K3", "HP", "BP", "LP")
    _header(body[1], ["Class", "Type", *columns], title)
    signs = {"+": 1, "-": -1}
    table = {}
    cls = None
    for row in body[2:]:
        if len(row) != 8:
            raise ReferenceTextError(f"{title} row {row} has {len(row)} cells, not 8")
        cls = _class(row[0], cls, "", title)
        if row[1] not in ("A", "B") or (cls, row[1]) in table:
            raise ReferenceTextError(f"{title} type {row[1]!r} of class {cls} is unknown or repeated")
        if any(cell not in signs for cell in row[2:]):
            raise ReferenceTextError(f"{title} row {row} has a sign that is neither + nor -")
        table[(cls, row[1])] = {name: signs[cell] for name, cell in zip(columns, row[2:])}
    if len(table) != 4:
        raise ReferenceTextError(f"{title} has {len(table)} rows, not 4")
    return table


def _table_2(lines):
    title = "TABLE 2"
    body = _table(lines, title)
    if not body:
        raise ReferenceTextError(f"{title} has no header")
    _header(body[0], ["Biquad Circuit", "S _x", "X", *ACTIVE], title)
    labels = {"ω_0 S _x": "w0", "Q S _x": "Q"}
    table = {}
    cls = None
    for row in body[1:]:
        if len(row) != 10:
            raise ReferenceTextError(f"{title} row {row} has {len(row)} cells, not 10")
        cls = _class(row[0], cls, "Class ", title)
        quantity = labels.get(row[1])
        if quantity is None or row[2] or (cls, quantity, ACTIVE[0]) in table:
            raise ReferenceTextError(f"{title} row label {row[1]!r} of class {cls} is unknown or repeated")
        for name, cell in zip(ACTIVE, row[3:]):
            if not re.fullmatch(r"-?\d+(/\d+)?", cell):
                raise ReferenceTextError(f"{title} entry {cell!r} for {name} is not a fraction")
            table[(cls, quantity, name)] = sympy.Rational(cell)
    if len(table) != 4 * len(ACTIVE):
        raise ReferenceTextError(f"{title} has {len(table) // len(ACTIVE)} rows, not 4")
    return table


def _passive(text):
    sentence = r"ω_0 and the Q sensitivities to all resistors and capacitors are [a-z ]*equal to ± ?(\d+(?:\.\d+)?) ?\."
    found = re.findall(sentence, " ".join(text.split()))
    if len(found) != 1:
        raise ReferenceTextError(f"the passive sensitivity sentence is found {len(found)} times")
    return sympy.Rational(found[0])


def read_reference(path):
    """Table 1 signs, Table 2 active sensitivities and the passive sensitivity magnitude of the reference text."""
    text = Path(path).read_text(encoding="utf-8")
    lines = text.splitlines()
    return {"signs": _table_1(lines), "sensitivities": _table_2(lines), "passive": _passive(text)}


# numeric model with non-ideal conveyors

Prediction = namedtuple("Prediction", "f0 q")

# names carry the conveyor index (B2, Rx4, fp0). CCII4 has no K, Cz or Rz because its Z
# is tied to the analog ground. CCII0 and Riso are needed only with the buffer, and are
# left unused without it, so that one set of values serves both cases. The terminations
# Rt0 and Rt4 may be left out, which leaves x0 and x4 without a load to ground.
_PASSIVES = {"R1": "positive", "R2": "positive", "R3": "positive", "R4": "positive",
             "C1": "positive", "C2": "positive", "Cs": "at least zero", "Rs": "open"}
_TERMINATIONS = {"Rt0": "positive", "Rt4": "positive", "C3": "at least zero"}
_CONVEYOR = {"B": "nonzero", "K": "nonzero", "Rx": "at least zero", "Cx": "at least zero",
             "Cz": "at least zero", "Rz": "open"}
_FOLLOWER = {"B": "nonzero", "Rx": "at least zero", "Cx": "at least zero"}
_KINDS = {
    "positive": lambda number: math.isfinite(number) and number > 0,
    "at least zero": lambda number: math.isfinite(number) and number >= 0,
    "nonzero": lambda number: math.isfinite(number) and number != 0,
    "open": lambda number: number > 0,
}


def _schema(buffer):
    required = dict(_PASSIVES)
    for index in range(1, 5):
        parameters = _FOLLOWER if index == 4 else _CONVEYOR
        required.update({f"{name}{index}": kind for name, kind in parameters.items()})
    buffered = {"Riso": "positive", **{f"{name}0": kind for name, kind in _CONVEYOR.items()}}
    optional = {**{f"fp{index}": "open" for index in range(5)}, **_TERMINATIONS}
    (required if buffer else optional).update(buffered)
    return required, optional


def _checked(values, buffer):
    required, optional = _schema(buffer)
    unknown = sorted(set(values) - set(required) - set(optional))
    if unknown:
        raise ModelError(f"unknown values {unknown}")
    missing = sorted(set(required) - set(values))
    if missing:
        raise ModelError(f"missing values {missing}")
    checked = {}
    for name, value in values.items():
        kind = required.get(name) or optional[name]
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"value {name} = {value!r} is not a number") from None
        if not _KINDS[kind](number):
            raise ModelError(f"value {name} = {value!r} is not {'above zero' if kind == 'open' else kind}")
        checked[name] = number
    return checked


def _scaled(values):
    # ohms in units of R1 and time in units of 1/w0, so that the pencil entries are near one
    resistance = values["R1"]
    omega = 1 / math.sqrt(values["R1"] * values["R2"] * values["C1"] * values["C2"])
    scaled = {"Ii": 1.0}
    for name, value in values.items():
        if name.startswith("fp"):
            if math.isfinite(value):
                scaled["tau" + name[2:]] = omega / (2 * math.pi * value)
        elif name.startswith(("Rs", "Rz")):
            scaled["G" + name[1:]] = resistance / value
        elif name.startswith("R"):
            scaled[name] = value / resistance
        elif name.startswith("C"):
            scaled[name] = value * resistance * omega
        else:
            scaled[name] = value
    return scaled, omega


def _poles(net):
    conductance, capacitance, _ = net.matrices(0.0, float)
    conductance, capacitance = numpy.array(conductance), numpy.array(capacitance)

    # shift and invert, so that the pencil's infinite eigenvalues land at zero
    shift = 1.0
    try:
        inverse = numpy.linalg.solve(conductance + shift * capacitance, capacitance)
    except numpy.linalg.LinAlgError:
        raise ModelError("the nodal matrix is singular") from None
    eigenvalues = numpy.linalg.eigvals(inverse)
    finite = eigenvalues[numpy.abs(eigenvalues) > 1e-9 * numpy.abs(eigenvalues).max()]
    return shift - 1 / finite


def _dominant(poles, cls):
    unstable = poles[poles.real >= 0]
    if unstable.size:
        pole = unstable[numpy.argmax(unstable.real)]
        raise ModelError(f"class {cls} is unstable, with a pole at ({pole.real:.4g} {pole.imag:+.4g}j) w0")
    pairs = poles[poles.imag > 1e-9 * numpy.abs(poles)]
    if not pairs.size:
        raise ModelError(f"class {cls} has no complex pole pair, so Q is at or below 0.5")
    return pairs[numpy.argmin(numpy.abs(pairs))]


def predict(values, cls="I", buffer=True):
    """f0 (Hz) and Q of the dominant complex pole pair of V3/Ii with non-ideal conveyors, sensor and input buffer."""
    scaled, omega = _scaled(_checked(values, buffer))
    pole = _dominant(_poles(_circuit(cls, buffer, scaled)), cls)
    return Prediction(float(abs(pole) * omega / (2 * math.pi)), float(abs(pole) / (2 * abs(pole.real))))


# numeric model with measured conveyor matrices

# wrdata writes nine digits, so a grid read back is off the exact one by up to 5e-9
GRID_TOLERANCE = 1e-7


class _Terminals(_Network):
    # conveyors are kept out of the pencil, their terminals noted for a stamp at each frequency

    def __init__(self):
        super().__init__()
        self.terminals = {}

    def conveyor(self, name, y, x, z, *parameters, **options):
        self.terminals[name] = (y, x, z)
        for node in (y, x, z):
            if node is not None:
                self.unknown(node)


def _measured_inputs(values, matrices, frequency, buffer):
    kinds = {**_PASSIVES, **({"Riso": "positive"} if buffer else {})}
    optional = _TERMINATIONS if buffer else {name: _TERMINATIONS[name] for name in ("Rt4", "C3")}
    unknown = sorted(set(values) - set(kinds) - set(optional))
    if unknown:
        raise ModelError(f"unknown values {unknown}")
    missing = sorted(set(kinds) - set(values))
    if missing:
        raise ModelError(f"missing values {missing}")
    checked = {}
    for name in values:
        kind = kinds.get(name) or optional[name]
        try:
            number = float(values[name])
        except (TypeError, ValueError):
            raise ModelError(f"value {name} = {values[name]!r} is not a number") from None
        if not _KINDS[kind](number):
            raise ModelError(f"value {name} = {values[name]!r} is not {'above zero' if kind == 'open' else kind}")
        checked[name] = number

    frequency = numpy.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or not numpy.all(numpy.isfinite(frequency)) \
            or frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise ModelError("frequencies are not positive, finite and strictly rising")
    expected = [str(index) for index in range(0 if buffer else 1, 5)]
    if sorted(matrices) != expected:
        raise ModelError(f"conveyor matrices {sorted(matrices)} where the network has {expected}")
    stamps = {}
    for name in expected:
        grid, matrix = (numpy.asarray(part) for part in matrices[name])
        if grid.shape != frequency.shape or not numpy.allclose(grid, frequency, rtol=GRID_TOLERANCE, atol=0):
            start = f" from {grid.flat[0]:g} Hz" if grid.size else ""
            raise ModelError(f"the matrix of CCII{name} is sampled on another frequency grid "
                             f"({grid.size} points{start}) than the model "
                             f"({frequency.size} points from {frequency[0]:g} Hz)")
        if matrix.shape != (frequency.size, 3, 3):
            raise ModelError(f"the matrix of CCII{name} has shape {matrix.shape}, not ({frequency.size}, 3, 3)")
        if not numpy.all(numpy.isfinite(matrix)):
            point = numpy.argwhere(~numpy.isfinite(matrix))[0]
            raise ModelError(f"the matrix of CCII{name} is not finite at {frequency[point[0]]:g} Hz")
        stamps[name] = matrix.astype(complex)
    return checked, stamps, frequency


def measured_network(values, matrices, frequency, cls="I", buffer=True):
    """The nodal network with measured conveyors: the net, its matrix at each frequency, the source vector of
    Ii and the checked frequencies."""
    values, stamps, frequency = _measured_inputs(values, matrices, frequency, buffer)
    placeholders = {f"{name}{index}": 1.0 for index in range(5) for name in ("B", "K")}
    network = {**values, **placeholders, "Ii": 1.0, "Gs": 1 / values["Rs"]}
    net = _circuit(cls, buffer, network, _Terminals())
    conductance, capacitance, source = net.matrices(0.0, float)
    omega = 2 * math.pi * frequency
    pencil = numpy.array(conductance)[None] + 1j * omega[:, None, None] * numpy.array(capacitance)[None]

    # measured stamps, currents into the terminals
    for name, matrix in stamps.items():
        rows = [None if node is None else net.unknowns[node] for node in net.terminals[name]]
        for i, row in enumerate(rows):
            for j, column in enumerate(rows):
                if row is not None and column is not None:
                    pencil[:, row, column] += matrix[:, i, j]
    return net, pencil, source, frequency


def measured_response(values, matrices, frequency, cls="I", buffer=True):
    """HP, BP and LP over Ii at each frequency, each conveyor stamped by its measured y, x, z admittance matrix.

    values holds R1 to R4, C1, C2, Cs, Rs and, with the buffer, Riso in ohms and farads, and may hold the
    terminations Rt4 and, with the buffer, Rt0; matrices maps the conveyor index ("0" to "4") to its
    frequencies and its matrix of currents into y, x and z.
    """
    net, pencil, source, frequency = measured_network(values, matrices, frequency, cls, buffer)
    try:
        solution = numpy.linalg.solve(pencil, numpy.broadcast_to(numpy.array(source, dtype=complex)[:, None],
                                                                 (frequency.size, len(source), 1)))
    except numpy.linalg.LinAlgError:
        raise ModelError("the nodal matrix with the measured conveyors is singular") from None
    return {response: solution[:, net.unknowns[node.lower()], 0] for node, response in RESPONSES.items()}
