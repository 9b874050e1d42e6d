import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from samplechain import kit

# "Mixed-mode biquad circuits" (Soliman), Table 1, class I: K1, K2, K3 and the HP, BP, LP signs
SIGN_TABLE = {
    "A": ((-1, 1, -1), (1, 1, -1)),
    "B": ((1, -1, -1), (-1, 1, -1)),
}
# q error budget of the r1 to r2 ratio in whole unit counts
RATIO_ERROR = 0.002
RATIO_UNITS = range(4, 41)
RESISTOR_WIDTH = 1.41
# whole mim units of at most this value make up c1 and c2
CAPACITOR_UNIT_MAX = 1e-12
# row area of the biquad, the bounding box in um2
AREA_ROW = 40000.0


class LoopSignError(ValueError):
    pass


def check_loop_signs(k1, k2, k3):
    """The class I loop-sign conditions of eq. (6); returns the type of Table 1."""
    for value in (k1, k2, k3):
        if value not in (1, -1):
            raise LoopSignError(f"conveyor sign {value!r} is not 1 or -1")
    if not k1 * k2 * k3 > 0:
        raise LoopSignError(f"loop-sign condition K1 K2 K3 > 0 fails: K1 = {k1}, K2 = {k2}, K3 = {k3}")
    if not k1 * k2 < 0:
        raise LoopSignError(f"loop-sign condition K1 K2 < 0 fails: K1 = {k1}, K2 = {k2}")
    return next(kind for kind, (signs, _) in SIGN_TABLE.items() if signs == (k1, k2, k3))


def ideal(f0, q, capacitance):
    """Eqs. (9) to (11): R1 = R3 and R2 = R4 for C1 = C2 = C."""
    w0 = 2 * math.pi * f0
    r13 = 1 / (w0 * capacitance)
    return r13, r13 / q


def natural(r1, r2, r3, r4, c1, c2):
    """Eqs. (7) and (8): f0 and Q of the ideal class I biquad."""
    w0 = math.sqrt(r4 / (c1 * c2 * r1 * r2 * r3))
    return w0 / (2 * math.pi), math.sqrt(c1 * r1 * r3 / (c2 * r2 * r4))


def ratio_units(r13, r24):
    """Least unit counts of R1 and R2 whose ratio, the Q of eq. (8), is within RATIO_ERROR of r13 / r24."""
    target = r13 / r24
    for units in RATIO_UNITS:
        other = max(1, round(units / target))
        if abs(units / (other * target) - 1) <= RATIO_ERROR:
            return units, other
    raise ValueError(f"no unit counts up to {RATIO_UNITS[-1]} give R2/R1 = {1 / target:.4f} within {RATIO_ERROR:.1%}")


@dataclass(frozen=True)
class Design:
    kind: str
    capacitor_units: int
    capacitor_side: float
    capacitance: float
    resistor_width: float
    resistor_length: float
    resistor_unit: float
    r13_units: int
    r24_units: int

    @property
    def resistors(self):
        r13, r24 = self.r13_units * self.resistor_unit, self.r24_units * self.resistor_unit
        return r13, r24, r13, r24

    @property
    def ideal_response(self):
        r1, r2, r3, r4 = self.resistors
        return natural(r1, r2, r3, r4, self.capacitance, self.capacitance)


def design(spec, corner="tt"):
    """Signs, unit counts and unit sizes of the passives, from eqs. (9) to (11) and the kit's units."""
    f = spec.filter
    kind = check_loop_signs(f.k1, f.k2, f.k3)
    if f.capacitance is None:
        raise ValueError("[filter] capacitance is not given, and only the closed-loop sizer "
                         "(python3 -m samplechain.biquad) chooses it from the noise and area rows")

    capacitor_units = math.ceil(f.capacitance / CAPACITOR_UNIT_MAX - 1e-9)
    side = kit.capacitor_side(f.capacitance / capacitor_units, corner)
    capacitance = capacitor_units * kit.capacitor_value(side, side, corner)

    r13, r24 = ideal(f.f0_hz, f.q, capacitance)
    r13_units, r24_units = ratio_units(r13, r24)
    length = kit.resistor_length(RESISTOR_WIDTH, r13 / r13_units, corner)
    unit = kit.resistor_value(RESISTOR_WIDTH, length, corner)
    return Design(kind, capacitor_units, side, capacitance, RESISTOR_WIDTH, length, unit, r13_units, r24_units)


# read-out assumptions of every bench
SENSOR_CAPACITANCE = 1e-12
SENSOR_RESISTANCE = 10e6
ISOLATION_RESISTANCE = 10e3
# the terminations of x0 and x4 in units of r3; the one at x0 turns the input buffer's voltage noise
# into conveyed current, so it is as long as the buffer's step allows
X0_TERMINATION = 2
# capacitor units across r3, whose lead takes part of the conveyors' excess phase out of both loops
LEAD_UNITS = 2
# frequency at which the step benches measure the follower lag
LAG_FREQUENCY = 1e6
CELL_OF_SIGN = {1: "ccii_pos", -1: "ccii_neg"}
FIGURE_NAMES = {"b", "k", "rx", "rz_mohm", "cx_pf"}
CURRENT_NAMES = {"iq_ua_tt", "iq_ua_ss_cold_low", "iq_ua_ff_hot_high"}


def read_figures(folder):
    """Schematic figures at tt of both conveyors, as their netlists were written."""
    figures = {}
    for cell in CELL_OF_SIGN.values():
        path = Path(folder) / f"{cell}.figures.toml"
        if not path.is_file():
            raise ValueError(f"{path}: no such figure file")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path}: {error}") from error
        if data.pop("cell", None) != cell:
            raise ValueError(f"{path}: cell must be {cell}")
        lags = {key for key in data if key.startswith("lag_x")}
        missing = sorted((FIGURE_NAMES | CURRENT_NAMES) - set(data))
        unknown = sorted(set(data) - FIGURE_NAMES - CURRENT_NAMES - lags)
        if missing or unknown or not lags:
            raise ValueError(f"{path}: {'missing ' + missing[0] if missing else 'unknown ' + unknown[0] if unknown else 'no lag'}")
        for key, value in data.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{path}: {key} must be a finite number")
        figures[cell] = data
    return figures


def conveyor_values(spec, figures):
    """Model values of CCII0 to CCII4 from the figures of the cell at each position."""
    f = spec.filter
    cells = {0: -1, 1: f.k1, 2: f.k2, 3: f.k3, 4: 1}
    values = {}
    for index, sign in cells.items():
        cell = CELL_OF_SIGN[sign]
        known = figures[cell]
        lag = known.get(f"lag_x{index}")
        if lag is None:
            raise ValueError(f"{cell} has no lag figure at X{index}, the position of CCII{index}")
        if not 0 <= lag < 90:
            raise ValueError(f"{cell} lag {lag:g} degrees at X{index} is outside 0 to 90")
        # z capacitance is not measured yet, and the follower's z is tied to vcm
        values.update({f"B{index}": known["b"], f"Rx{index}": known["rx"], f"Cx{index}": known["cx_pf"] * 1e-12,
                       f"fp{index}": LAG_FREQUENCY / math.tan(math.radians(lag)) if lag > 0 else math.inf})
        if index != 4:
            values.update({f"K{index}": sign * known["k"], f"Cz{index}": 0.0, f"Rz{index}": known["rz_mohm"] * 1e6})
    return values


def passive_values(design):
    r1, r2, r3, r4 = design.resistors
    return {"R1": r1, "R2": r2, "R3": r3, "R4": r4, "C1": design.capacitance, "C2": design.capacitance,
            "Cs": SENSOR_CAPACITANCE, "Rs": SENSOR_RESISTANCE, "Riso": ISOLATION_RESISTANCE, "Rt0": X0_TERMINATION * r3, "Rt4": r3,
            "C3": LEAD_UNITS * design.capacitance / design.capacitor_units}


def predicted(spec, design, figures, buffer=True):
    """f0 and Q of the sized design with the conveyors' figures, from the sympy model."""
    from samplechain import symbolic

    return symbolic.predict({**passive_values(design), **conveyor_values(spec, figures)}, "I", buffer)


def report(spec, design, figures):
    """The sized passives and the predicted f0 and Q, as `samplechain size` prints them."""
    f, devices = spec.filter, spec.devices
    signs, transfer = SIGN_TABLE[design.kind]
    mark = lambda value: "+" if value > 0 else "-"
    r1, r2, _, _ = design.resistors
    unit_c = design.capacitance / design.capacitor_units
    rows = [
        ("C1 = C2", f"{design.capacitance * 1e12:.4f} pF",
         f"{design.capacitor_units} units of {devices.capacitor}, "
         f"{design.capacitor_side:.3f} um x {design.capacitor_side:.3f} um, {unit_c * 1e15:.2f} fF each"),
        ("R1 = R3", f"{r1 / 1e3:.4f} kOhm",
         f"{design.r13_units} units of {devices.resistor}, "
         f"{design.resistor_width:.3f} um x {design.resistor_length:.3f} um, {design.resistor_unit:.2f} Ohm each"),
        ("R2 = R4", f"{r2 / 1e3:.4f} kOhm", f"{design.r24_units} units of the same resistor"),
    ]
    ideal_f0, ideal_q = design.ideal_response
    buffered = predicted(spec, design, figures, True)
    bare = predicted(spec, design, figures, False)
    lines = [f"class I, type {design.kind}: K1 = {f.k1:+d}, K2 = {f.k2:+d}, K3 = {f.k3:+d}; "
             f"HP {mark(transfer[0])}, BP {mark(transfer[1])}, LP {mark(transfer[2])}",
             f"design point: f0 = {f.f0_hz / 1e6:.4f} MHz, Q = {f.q:.4f}, C = {f.capacitance * 1e12:.2f} pF", ""]
    lines += [f"{name:9s}{value:>14s}   {note}" for name, value, note in rows]
    lines += ["", f"{'predicted':42s}{'f0 (MHz)':>10s}{'Q':>9s}"]
    for name, (f0, q) in (("ideal conveyors, eqs. (7) and (8)", (ideal_f0, ideal_q)),
                          ("conveyor figures at tt, input buffer", buffered),
                          ("conveyor figures at tt, no input buffer", bare)):
        lines.append(f"{name:42s}{f0 / 1e6:10.4f}{q:9.4f}")
    return "\n".join(lines)
