import math
from dataclasses import dataclass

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


def ratio_units(q):
    """Least unit counts of R1 and R2 whose ratio, the Q of eq. (8), is within RATIO_ERROR of q."""
    for units in RATIO_UNITS:
        other = max(1, round(units / q))
        if abs(units / (other * q) - 1) <= RATIO_ERROR:
            return units, other
    raise ValueError(f"no unit counts up to {RATIO_UNITS[-1]} give 1/Q = {1 / q:.4f} within {RATIO_ERROR:.1%}")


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

    capacitor_units = math.ceil(f.capacitance / CAPACITOR_UNIT_MAX - 1e-9)
    side = kit.capacitor_side(f.capacitance / capacitor_units, corner)
    capacitance = capacitor_units * kit.capacitor_value(side, side, corner)

    r13, _ = ideal(f.f0_hz, f.q, capacitance)
    r13_units, r24_units = ratio_units(f.q)
    length = kit.resistor_length(RESISTOR_WIDTH, r13 / r13_units, corner)
    unit = kit.resistor_value(RESISTOR_WIDTH, length, corner)
    return Design(kind, capacitor_units, side, capacitance, RESISTOR_WIDTH, length, unit, r13_units, r24_units)
