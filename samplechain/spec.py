import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from samplechain import kit


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Filter:
    f0_hz: float
    q: float
    vdd: float
    vdd_min: float
    vdd_max: float
    vcm: float
    swing_vpp: float
    noise_uvrms: float
    noise_low_hz: float
    noise_high_hz: float
    capacitance: float | None
    k1: int
    k2: int
    k3: int


@dataclass(frozen=True)
class Switch:
    sample_rate_hz: float
    noise_uvrms: float
    boost_v: float
    terminal_max_v: float


@dataclass(frozen=True)
class Devices:
    nmos: str
    pmos: str
    resistor: str
    capacitor: str


@dataclass(frozen=True)
class Conveyor:
    bias_current: float
    window: float
    full_scale_current: float
    output_quiescent_current: float


@dataclass(frozen=True)
class Spec:
    filter: Filter
    switch: Switch
    devices: Devices
    conveyor: Conveyor


SECTIONS = {"filter": Filter, "switch": Switch, "devices": Devices, "conveyor": Conveyor}

# closed ranges; f0 and q are refused at or below zero before their range is read
RANGES = {
    "filter": {
        "f0_hz": (1e3, 10e6),
        "q": (0.3, 3.0),
        "vdd": (1.8, 5.5),
        "vdd_min": (1.8, 5.5),
        "vdd_max": (1.8, 5.5),
        "vcm": (0.5, 3.0),
        "swing_vpp": (0.01, 3.0),
        "noise_uvrms": (1.0, 10e3),
        "noise_low_hz": (1.0, 100e6),
        "noise_high_hz": (1.0, 100e6),
        "capacitance": (1e-12, 20e-12),
    },
    "switch": {
        "sample_rate_hz": (1e3, 100e6),
        "noise_uvrms": (1.0, 10e3),
        "boost_v": (0.5, 5.5),
        "terminal_max_v": (1.8, 5.5),
    },
    "conveyor": {
        "bias_current": (1e-6, 100e-6),
        "window": (0.1, 1.5),
        "full_scale_current": (1e-6, 1e-3),
        "output_quiescent_current": (0.1e-6, 100e-6),
    },
}
SIGNS = ("k1", "k2", "k3")
# left out, C is chosen by the closed-loop sizer from the noise and area rows
OPTIONAL = {"filter": ("capacitance",)}
# each role takes exactly one of the kit's four devices
ROLES = dict(zip(("nmos", "pmos", "resistor", "capacitor"), kit.DEVICES))


def refuse(section, key, rule):
    raise SpecError(f"[{section}] {key}: {rule}")


def number(section, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        refuse(section, key, f"must be a number, not {type(value).__name__}")
    if math.isnan(value):
        refuse(section, key, "is nan")
    if math.isinf(value):
        refuse(section, key, "is infinite")
    if key in ("f0_hz", "q") and value <= 0:
        refuse(section, key, f"must be above zero, not {value:g}")
    low, high = RANGES[section][key]
    if not low <= value <= high:
        refuse(section, key, f"{value:g} is outside {low:g} to {high:g}")
    return float(value)


def sign(section, key, value):
    if isinstance(value, bool) or not isinstance(value, int):
        refuse(section, key, f"must be the integer 1 or -1, not {type(value).__name__}")
    if value not in (1, -1):
        refuse(section, key, f"must be 1 or -1, not {value}")
    return value


def device(section, key, value):
    if not isinstance(value, str):
        refuse(section, key, f"must be a device name, not {type(value).__name__}")
    if value not in kit.DEVICES:
        refuse(section, key, f"{value} is not one of the four kit devices ({', '.join(kit.DEVICES)})")
    if value != ROLES[key]:
        refuse(section, key, f"{value} cannot serve as the {key}; it must be {ROLES[key]}")
    return value


def section_of(data, name):
    table = data.get(name)
    if not isinstance(table, dict):
        raise SpecError(f"[{name}]: table is missing")
    keys = [field.name for field in fields(SECTIONS[name])]
    unknown = sorted(set(table) - set(keys))
    if unknown:
        refuse(name, unknown[0], "unknown key")
    missing = [key for key in keys if key not in table and key not in OPTIONAL.get(name, ())]
    if missing:
        refuse(name, missing[0], "is missing")
    values = {}
    for key in keys:
        if key not in table:
            values[key] = None
        elif name == "devices":
            values[key] = device(name, key, table[key])
        elif key in SIGNS:
            values[key] = sign(name, key, table[key])
        else:
            values[key] = number(name, key, table[key])
    return SECTIONS[name](**values)


def cross_checks(spec):
    f, c = spec.filter, spec.conveyor
    if not f.vdd_min <= f.vdd <= f.vdd_max:
        refuse("filter", "vdd", f"{f.vdd:g} V is outside vdd_min to vdd_max ({f.vdd_min:g} V to {f.vdd_max:g} V)")
    if not f.noise_low_hz < f.noise_high_hz:
        refuse("filter", "noise_low_hz", f"{f.noise_low_hz:g} Hz must be below noise_high_hz ({f.noise_high_hz:g} Hz)")
    if not c.window < f.vcm < f.vdd_min - c.window:
        refuse("filter", "vcm", f"{f.vcm:g} V leaves no room for the +/-{c.window:g} V window inside 0 V to {f.vdd_min:g} V")
    if not f.swing_vpp <= 2 * c.window:
        refuse("filter", "swing_vpp", f"{f.swing_vpp:g} Vpp does not fit the +/-{c.window:g} V window")
    if not spec.switch.terminal_max_v >= f.vdd_max:
        refuse("switch", "terminal_max_v", f"{spec.switch.terminal_max_v:g} V is below vdd_max ({f.vdd_max:g} V)")
    return spec


def parse(text, source="specification"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{source}: {error}") from error
    try:
        unknown = sorted(set(data) - set(SECTIONS))
        if unknown:
            raise SpecError(f"[{unknown[0]}]: unknown table")
        spec = Spec(**{name: section_of(data, name) for name in SECTIONS})
        return cross_checks(spec)
    except SpecError as error:
        raise SpecError(f"{source}: {error}") from None


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such specification")
    return parse(path.read_text(), str(path))
