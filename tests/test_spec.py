import math
from pathlib import Path

import pytest

from samplechain import kit, spec as specification

SPEC_PATH = Path(__file__).resolve().parents[1] / "specs" / "biquad_class1a.toml"
SPEC = SPEC_PATH.read_text()


def load_text(tmp_path, text):
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return specification.load(path)


def refused(tmp_path, old, new, message):
    assert old in SPEC
    with pytest.raises(specification.SpecError, match=message) as caught:
        load_text(tmp_path, SPEC.replace(old, new, 1))
    # one line that names the file, the field and the rule
    assert "\n" not in str(caught.value)
    assert str(caught.value).startswith(str(tmp_path / "spec.toml"))
    return str(caught.value)


def test_design_point_loads():
    spec = specification.load(SPEC_PATH)
    assert spec.filter.f0_hz == 1e6 and spec.filter.q == 0.707
    assert (spec.filter.k1, spec.filter.k2, spec.filter.k3) == (-1, 1, -1)
    assert spec.filter.vcm == 1.5 and spec.filter.capacitance == 12e-12
    assert spec.devices.resistor == "sky130_fd_pr__res_high_po"
    assert spec.switch.terminal_max_v == 5.5


# one case per refusal class
@pytest.mark.parametrize("old, new, message", [
    ("window = 0.75", "window = 0.75\nspare = 1", r"\[conveyor\] spare: unknown key"),
    ("[switch]", "[trim]\nsteps = 4\n\n[switch]", r"\[trim\]: unknown table"),
    ("bias_current = 10e-6", 'bias_current = "10u"', r"\[conveyor\] bias_current: must be a number, not str"),
    ("q = 0.707", "q = true", r"\[filter\] q: must be a number, not bool"),
    ("k1 = -1", "k1 = -1.0", r"\[filter\] k1: must be the integer 1 or -1, not float"),
    ("k2 = 1", "k2 = 2", r"\[filter\] k2: must be 1 or -1, not 2"),
    ("q = 0.707", "q = nan", r"\[filter\] q: is nan"),
    ("f0_hz = 1.0e6", "f0_hz = inf", r"\[filter\] f0_hz: is infinite"),
    ("f0_hz = 1.0e6", "f0_hz = -inf", r"\[filter\] f0_hz: is infinite"),
    ("f0_hz = 1.0e6", "f0_hz = 0.0", r"\[filter\] f0_hz: must be above zero, not 0"),
    ("f0_hz = 1.0e6", "f0_hz = -1.0", r"\[filter\] f0_hz: must be above zero, not -1"),
    ("q = 0.707", "q = 0", r"\[filter\] q: must be above zero, not 0"),
    ("q = 0.707", "q = -0.707", r"\[filter\] q: must be above zero, not -0.707"),
    ("q = 0.707", "q = 30.0", r"\[filter\] q: 30 is outside 0.3 to 3"),
    ("capacitance = 12e-12", "capacitance = 12e-9", r"\[filter\] capacitance: 1.2e-08 is outside"),
    ('nmos = "sky130_fd_pr__nfet_g5v0d10v5"', 'nmos = "sky130_fd_pr__nfet_01v8"',
     r"\[devices\] nmos: sky130_fd_pr__nfet_01v8 is not one of the four kit devices"),
    ('resistor = "sky130_fd_pr__res_high_po"', 'resistor = "nokit_res"',
     r"\[devices\] resistor: nokit_res is not one of the four"),
    ('pmos = "sky130_fd_pr__pfet_g5v0d10v5"', 'pmos = "sky130_fd_pr__nfet_g5v0d10v5"',
     r"\[devices\] pmos: sky130_fd_pr__nfet_g5v0d10v5 cannot serve as the pmos"),
    ('capacitor = "sky130_fd_pr__cap_mim_m3_1"', "capacitor = 1", r"\[devices\] capacitor: must be a device name"),
    ("swing_vpp = 1.0\n", "", r"\[filter\] swing_vpp: is missing"),
    ("[conveyor]", "[spare_conveyor]", r"\[spare_conveyor\]: unknown table"),
    ("vdd = 3.3", "vdd = 3.7", r"\[filter\] vdd: 3.7 V is outside vdd_min to vdd_max"),
    ("vcm = 1.5", "vcm = 2.5", r"\[filter\] vcm: 2.5 V leaves no room"),
    ("swing_vpp = 1.0", "swing_vpp = 1.6", r"\[filter\] swing_vpp: 1.6 Vpp does not fit"),
    ("noise_low_hz = 1.0e3", "noise_low_hz = 2.0e6", r"\[filter\] noise_low_hz: 2e\+06 Hz must be below"),
    ("terminal_max_v = 5.5", "terminal_max_v = 3.5", r"\[switch\] terminal_max_v: 3.5 V is below vdd_max"),
    ("window = 0.75", "window = ", "spec.toml"),
    ("capacitance = 12e-12", 'capacitance = "12p"', r"\[filter\] capacitance: must be a number, not str"),
    ("capacitance = 12e-12", "capacitance = 12", r"\[filter\] capacitance: 12 is outside 1e-12 to 2e-11"),
    ("capacitance = 12e-12", "capacitance = 0.5e-12", r"\[filter\] capacitance: 5e-13 is outside"),
    ("capacitance = 12e-12", "capacitance = nan", r"\[filter\] capacitance: is nan"),
    ("capacitance = 12e-12", "capacitance = 12e-12 pF", "spec.toml"),
])
def test_refused(tmp_path, old, new, message):
    refused(tmp_path, old, new, message)


def test_capacitance_may_be_left_out(tmp_path):
    spec = load_text(tmp_path, SPEC.replace("capacitance = 12e-12\n", ""))
    assert spec.filter.capacitance is None
    committed = specification.load(SPEC_PATH)
    assert spec.filter.f0_hz == committed.filter.f0_hz and spec.filter.k3 == committed.filter.k3
    assert spec.conveyor == committed.conveyor


def test_missing_table_refused(tmp_path):
    text = SPEC[:SPEC.index("[switch]")] + SPEC[SPEC.index("[devices]"):]
    with pytest.raises(specification.SpecError, match=r"\[switch\]: table is missing"):
        load_text(tmp_path, text)


def test_missing_file_refused(tmp_path):
    with pytest.raises(specification.SpecError, match="no such specification"):
        specification.load(tmp_path / "absent.toml")


def test_error_is_a_value_error():
    assert issubclass(specification.SpecError, ValueError)


RANGED = [(section, key, low, high) for section, keys in specification.RANGES.items()
          for key, (low, high) in keys.items()]


@pytest.mark.parametrize("section, key, low, high", RANGED)
def test_range_just_inside_and_past(section, key, low, high):
    assert specification.number(section, key, low) == low
    assert specification.number(section, key, high) == high
    for past in (low * (1 - 1e-9), high * (1 + 1e-9)):
        with pytest.raises(specification.SpecError, match=rf"\[{section}\] {key}: .* is outside"):
            specification.number(section, key, past)


@pytest.mark.parametrize("key", ["f0_hz", "q"])
def test_zero_and_negative_are_refused_before_the_range(key):
    for value in (0.0, -0.0, -1e-30):
        with pytest.raises(specification.SpecError, match="must be above zero"):
            specification.number("filter", key, value)
    assert specification.number("filter", key, specification.RANGES["filter"][key][0]) > 0


@pytest.mark.parametrize("value, message", [(math.nan, "is nan"), (math.inf, "is infinite"), (-math.inf, "is infinite")])
def test_non_finite_refused_for_every_number(value, message):
    for section, key, _, _ in RANGED:
        with pytest.raises(specification.SpecError, match=message):
            specification.number(section, key, value)


def test_window_cross_checks_just_inside(tmp_path):
    # vcm must sit strictly inside window to vdd_min - window
    spec = load_text(tmp_path, SPEC.replace("vcm = 1.5", "vcm = 2.2499"))
    assert spec.filter.vcm == 2.2499
    refused(tmp_path, "vcm = 1.5", "vcm = 2.25", "leaves no room")
    spec = load_text(tmp_path, SPEC.replace("swing_vpp = 1.0", "swing_vpp = 1.5"))
    assert spec.filter.swing_vpp == 1.5
    refused(tmp_path, "swing_vpp = 1.0", "swing_vpp = 1.5001", "does not fit")


def test_every_role_is_one_kit_device():
    assert sorted(specification.ROLES.values()) == sorted(kit.DEVICES)
