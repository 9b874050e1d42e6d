import itertools
import math
import time
from pathlib import Path

import numpy
import pytest
import sympy

from samplechain import symbolic
from samplechain.symbolic import ACTIVE, CLASSES, PASSIVE, SYMBOLS, ModelError, ReferenceTextError

FIXTURE = Path(__file__).parent / "fixtures" / "soliman-1996-mixed-mode-biquad-circuits.txt"

s = SYMBOLS["s"]
R1, R2, R3, R4, C1, C2, Cs, Riso = (SYMBOLS[name] for name in ("R1", "R2", "R3", "R4", "C1", "C2", "Cs", "Riso"))
K0, K1, K2, K3 = (SYMBOLS[f"K{index}"] for index in range(4))
UNIT_B = {SYMBOLS[f"B{index}"]: 1 for index in range(5)}

# "Mixed-mode biquad circuits" (Soliman), section 2, as printed
D6 = s**2 + (-K1 * K2 * R4) / (C1 * R1 * R3) * s + K1 * K2 * K3 * R4 / (C1 * C2 * R1 * R2 * R3)
PRINTED = {
    "V1": -K1 * R4 * s**2 / D6,
    "V2": -K1 * K2 * R4 * s / (C1 * R1 * D6),
    "V3": -K1 * K2 * K3 * R4 / (C1 * C2 * R1 * R2 * D6),
}
EQUATION = {"V1": "(3)", "V2": "(4)", "V3": "(5)"}
W0 = sympy.sqrt(R4 / (C1 * C2 * R1 * R2 * R3))
Q = sympy.sqrt(C1 * R1 * R3 / (C2 * R2 * R4))

TYPE_A = {"I": {"K1": -1, "K2": 1, "K3": -1}, "II": {"K1": -1, "K2": -1, "K3": -1}}


def same(a, b):
    return sympy.simplify(a - b) == 0


def at(signs):
    return {**UNIT_B, **{SYMBOLS[name]: sign for name, sign in signs.items() if name.startswith("K")}}


@pytest.fixture(scope="module")
def reference():
    return symbolic.read_reference(FIXTURE)


@pytest.fixture(scope="module")
def derived():
    return {cls: symbolic.sensitivities(cls) for cls in CLASSES}


# transfer functions against eqs. (3) to (8)

@pytest.mark.parametrize("node", ["V1", "V2", "V3"])
def test_class_one_transfer_function_is_the_printed_one(node):
    model = symbolic.transfer_functions("I")
    assert same(model[node].subs(UNIT_B), PRINTED[node]), f"eq. {EQUATION[node]}"


def test_class_one_denominator_is_eq_6():
    assert same(symbolic.transfer_functions("I")["D"].subs(UNIT_B), D6)


@pytest.mark.parametrize("node", ["V1", "V2", "V3"])
def test_inverting_buffer_keeps_the_printed_transfer_functions(node):
    model = symbolic.transfer_functions("I", buffer=True)
    assert same(model[node].subs(UNIT_B).subs(K0, -1), PRINTED[node])
    assert same(model[node].subs(UNIT_B).subs(K0, 1), -PRINTED[node])


@pytest.mark.parametrize("cls, kind", list(itertools.product(CLASSES, "AB")))
def test_w0_and_q_are_eqs_7_and_8(cls, kind):
    model = symbolic.transfer_functions(cls)
    point = at(symbolic.sign_table(cls)[kind])
    assert same(model["w0"].subs(point), W0)
    assert same(model["Q"].subs(point), Q)


def test_sensor_at_x1_scales_the_s2_term():
    model = symbolic.transfer_functions("I", sensor=True)
    leading = 1 - K1 * K2 * R4 * Cs / (C1 * R1)
    by_hand = (leading * s**2 - K1 * K2 * R4 / (C1 * R1 * R3) * s + K1 * K2 * K3 * R4 / (C1 * C2 * R1 * R2 * R3)) / leading
    assert same(model["D"].subs(UNIT_B), by_hand)
    assert model["input"] == 1


def test_sensor_behind_the_buffer_adds_only_an_input_pole():
    model = symbolic.transfer_functions("I", buffer=True, sensor=True)
    assert same(model["D"].subs(UNIT_B), D6)
    assert same(model["input"], 1 + s * Cs * Riso)
    assert same(model["V3"].subs(UNIT_B).subs(K0, -1), PRINTED["V3"] / (1 + s * Cs * Riso))


def test_unknown_class_is_refused():
    with pytest.raises(ModelError, match="III"):
        symbolic.transfer_functions("III")


# reference text

def test_reference_parses_into_the_known_shape(reference):
    assert set(reference["signs"]) == set(list(itertools.product(CLASSES, "AB")))
    assert reference["signs"][("I", "A")] == {"K1": -1, "K2": 1, "K3": -1, "HP": 1, "BP": 1, "LP": -1}
    assert reference["signs"][("II", "B")] == {"K1": 1, "K2": 1, "K3": -1, "HP": -1, "BP": -1, "LP": 1}
    assert set(reference["sensitivities"]) == set(itertools.product(CLASSES, ("w0", "Q"), ACTIVE))
    assert reference["sensitivities"][("I", "Q", "B1")] == -1
    assert reference["sensitivities"][("II", "w0", "B4")] == 0
    assert reference["sensitivities"][("II", "Q", "K3")] == sympy.Rational(1, 2)
    assert reference["passive"] == sympy.Rational(1, 2)


def without(start):
    def edit(text):
        lines = text.split("\n")
        index = next(index for index, line in enumerate(lines) if line.startswith(start))
        return "\n".join(lines[:index] + lines[index + 1:])
    return edit


def replaced(old, new):
    return lambda text: text.replace(old, new, 1)


def repeated(start):
    def edit(text):
        lines = text.split("\n")
        index = next(index for index, line in enumerate(lines) if line.startswith(start))
        return "\n".join(lines[:index + 1] + lines[index:])
    return edit


GARBLED = {
    "table 1 title cut": without("TABLE 1"),
    "table 1 header cut": without("Class\tType"),
    "table 1 first row cut": without("I Fig.2\tA"),
    "table 1 last row cut": without("\tB\t+\t+\t-"),
    "table 1 row repeated": repeated("\tB\t+\t-\t-"),
    "table 1 sign garbled": replaced("II Fig.3\tA\t-", "II Fig.3\tA\t~"),
    "table 1 cell added": replaced("I Fig.2\tA\t-\t+\t-\t+\t+\t-", "I Fig.2\tA\t-\t+\t-\t+\t+\t-\t+"),
    "table 1 figure garbled": replaced("II Fig.3\tA", "II Fig.2\tA"),
    "table 2 title cut": without("TABLE 2"),
    "table 2 header cut": without("Biquad Circuit\tS _x"),
    "table 2 last row cut": without("\tQ S _x\t\t-1/2\t-1/2\t1/2\t1/2"),
    "table 2 entry garbled": replaced("\t-1\t", "\t-I\t"),
    "table 2 label garbled": replaced("\tQ S _x", "\tQ S _y"),
    "table 2 class garbled": replaced("Class II Fig.3", "Class III Fig.3"),
    "passive sentence garbled": replaced("equal to ± 0.5", "equal to 0.5"),
    "passive value garbled": replaced("± 0.5", "± O.5"),
    "empty text": lambda text: "",
}


@pytest.mark.parametrize("edit", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_reference_is_refused(tmp_path, edit):
    text = FIXTURE.read_text(encoding="utf-8")
    garbled = edit(text)
    assert garbled != text
    path = tmp_path / "reference.txt"
    path.write_text(garbled, encoding="utf-8")
    with pytest.raises(ReferenceTextError):
        symbolic.read_reference(path)


def test_missing_reference_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        symbolic.read_reference(tmp_path / "reference.txt")


def test_reference_that_is_not_utf8_is_refused(tmp_path):
    path = tmp_path / "reference.txt"
    path.write_bytes(FIXTURE.read_bytes().replace("ω".encode(), b"\xff", 1))
    with pytest.raises(UnicodeDecodeError):
        symbolic.read_reference(path)


# sensitivities and signs against Tables 1 and 2

@pytest.mark.parametrize("cls, quantity, name", list(itertools.product(CLASSES, ("w0", "Q"), ACTIVE)))
def test_active_sensitivity_is_table_2(reference, derived, cls, quantity, name):
    assert derived[cls][(quantity, name)] == reference["sensitivities"][(cls, quantity, name)]


@pytest.mark.parametrize("cls", CLASSES)
def test_active_sensitivities_do_not_depend_on_the_sign_set(derived, cls):
    assert symbolic.sensitivities(cls, symbolic.sign_table(cls)["B"]) == derived[cls]


@pytest.mark.parametrize("cls", CLASSES)
def test_passive_sensitivities_are_half_with_the_signs_of_eqs_7_and_8(reference, cls):
    passive = symbolic.passive_sensitivities(cls)
    assert set(passive) == set(itertools.product(("w0", "Q"), PASSIVE))
    for (quantity, name), value in passive.items():
        x = SYMBOLS[name]
        printed = {"w0": W0, "Q": Q}[quantity]
        assert abs(value) == reference["passive"], (quantity, name)
        assert sympy.sign(value) == sympy.sign(sympy.simplify(x * sympy.diff(printed, x) / printed)), (quantity, name)


@pytest.mark.parametrize("cls, kind", list(itertools.product(CLASSES, "AB")))
def test_sign_table_is_table_1(reference, cls, kind):
    assert symbolic.sign_table(cls)[kind] == reference["signs"][(cls, kind)]


def test_class_one_sign_sets_meet_the_loop_sign_conditions():
    table = symbolic.sign_table("I")
    assert len(table) == 2
    for row in table.values():
        assert row["K1"] * row["K2"] * row["K3"] > 0
        assert row["K1"] * row["K2"] < 0
    assert table["A"]["K1"] < 0 < table["B"]["K1"]


# non-ideal prediction

def design(cls="I", capacitance=12e-12, f0=1e6, q=0.707, **changes):
    omega = 2 * math.pi * f0
    values = {"R1": 1 / (omega * capacitance), "R3": 1 / (omega * capacitance),
              "R2": 1 / (q * omega * capacitance), "R4": 1 / (q * omega * capacitance),
              "C1": capacitance, "C2": capacitance, "Cs": 0.0, "Rs": math.inf, "Riso": 10e3,
              "K0": -1, **TYPE_A[cls]}
    for index in range(5):
        values.update({f"B{index}": 1.0, f"Rx{index}": 0.0, f"Cx{index}": 0.0})
        if index < 4:
            values.update({f"Cz{index}": 0.0, f"Rz{index}": math.inf})
    values.update(changes)
    return values


def printed(values):
    w0 = math.sqrt(values["R4"] / (values["C1"] * values["C2"] * values["R1"] * values["R2"] * values["R3"]))
    q = math.sqrt(values["C1"] * values["R1"] * values["R3"] / (values["C2"] * values["R2"] * values["R4"]))
    return w0 / (2 * math.pi), q


@pytest.mark.parametrize("cls, buffer", list(itertools.product(CLASSES, (True, False))))
def test_ideal_design_lands_on_f0_and_q(cls, buffer):
    prediction = symbolic.predict(design(cls), cls, buffer)
    assert prediction.f0 == pytest.approx(1e6, rel=1e-6)
    assert prediction.q == pytest.approx(0.707, rel=1e-6)


def test_sensor_at_x1_moves_f0_and_q_as_the_s2_term_says():
    values = design(capacitance=5e-12, Cs=1e-12)
    factor = math.sqrt(1 + values["R4"] * values["Cs"] / (values["C1"] * values["R1"]))
    prediction = symbolic.predict(values, buffer=False)
    assert factor == pytest.approx(1.1326, abs=1e-4)
    assert prediction.f0 == pytest.approx(1e6 / factor, rel=1e-3)
    assert prediction.q == pytest.approx(0.707 * factor, rel=1e-3)


def test_buffer_removes_the_sensor_shift():
    prediction = symbolic.predict(design(capacitance=5e-12, Cs=1e-12, Rs=10e6), buffer=True)
    assert prediction.f0 == pytest.approx(1e6, rel=1e-6)
    assert prediction.q == pytest.approx(0.707, rel=1e-6)


def test_sensor_resistance_at_x1_adds_to_the_bandpass_feedback():
    values = design(capacitance=5e-12, Cs=1e-12, Rs=10e6)
    r1, r2, r3, r4, c1, c2 = (values[name] for name in PASSIVE)
    a2 = 1 + r4 * values["Cs"] / (c1 * r1)
    a1 = r4 / (c1 * r1) * (1 / r3 + 1 / values["Rs"])
    a0 = r4 / (c1 * c2 * r1 * r2 * r3)
    prediction = symbolic.predict(values, buffer=False)
    assert prediction.f0 == pytest.approx(math.sqrt(a0 / a2) / (2 * math.pi), rel=1e-6)
    assert prediction.q == pytest.approx(math.sqrt(a0 * a2) / a1, rel=1e-6)
    assert prediction.q / 0.707 - 1 == pytest.approx(0.129, abs=1e-3)


def test_z_capacitance_of_the_first_integrator_adds_to_c1():
    values = design(Cz2=0.7e-12)
    f0, q = printed({**values, "C1": values["C1"] + values["Cz2"]})
    prediction = symbolic.predict(values)
    assert prediction.f0 == pytest.approx(f0, rel=1e-9)
    assert prediction.q == pytest.approx(q, rel=1e-9)
    assert prediction.f0 < 0.98e6


def test_x_resistance_of_the_first_integrator_adds_to_r1():
    values = design(Rx2=300.0)
    f0, q = printed({**values, "R1": values["R1"] + values["Rx2"]})
    prediction = symbolic.predict(values)
    assert prediction.f0 == pytest.approx(f0, rel=1e-9)
    assert prediction.q == pytest.approx(q, rel=1e-9)
    assert prediction.f0 < 0.99e6


def test_x_capacitance_of_the_first_integrator_is_conveyed_to_c1():
    # the integrator becomes K2 (1 + s Cx R1) / (s C1 R1), so with K1 K2 = -1 and K3 = -1
    # D = s^2 (1 + R4 Cx / (C1 R3)) + s (R4 / (C1 R1 R3) + R4 Cx / (C1 C2 R2 R3)) + R4 / (C1 C2 R1 R2 R3)
    values = design(Cx2=0.5e-12)
    r1, r2, r3, r4, c1, c2 = (values[name] for name in PASSIVE)
    cx = values["Cx2"]
    a2 = 1 + r4 * cx / (c1 * r3)
    a1 = r4 / (c1 * r1 * r3) + r4 * cx / (c1 * c2 * r2 * r3)
    a0 = r4 / (c1 * c2 * r1 * r2 * r3)
    prediction = symbolic.predict(values)
    assert prediction.f0 == pytest.approx(math.sqrt(a0 / a2) / (2 * math.pi), rel=1e-9)
    assert prediction.q == pytest.approx(math.sqrt(a0 * a2) / a1, rel=1e-9)


def test_x_capacitance_of_the_summer_acts_as_the_sensor():
    values = design(Cx1=0.5e-12)
    factor = math.sqrt(1 + values["R4"] * values["Cx1"] / (values["C1"] * values["R1"]))
    prediction = symbolic.predict(values)
    assert prediction.f0 == pytest.approx(1e6 / factor, rel=1e-9)
    assert prediction.q == pytest.approx(0.707 * factor, rel=1e-9)


def test_x_capacitance_of_the_second_integrator_lowers_q_only():
    # the lowpass integrator gains a zero (1 + s Cx R2), which adds R4 Cx / (C1 C2 R1 R3) to the s term only
    values = design(Cx3=0.5e-12)
    r1, r2, r3, r4, c1, c2 = (values[name] for name in PASSIVE)
    a1 = r4 / (c1 * r1 * r3) + r4 * values["Cx3"] / (c1 * c2 * r1 * r3)
    a0 = r4 / (c1 * c2 * r1 * r2 * r3)
    prediction = symbolic.predict(values)
    assert prediction.f0 == pytest.approx(1e6, rel=1e-9)
    assert prediction.q == pytest.approx(math.sqrt(a0) / a1, rel=1e-9)
    assert prediction.q < 0.707


def excess_phase(poles, f0=1e6, q=0.707):
    # first-order excess phase: each follower B / (1 + s tau) is taken as 1 - s tau. The class I
    # loop s^2 + (w0/Q) B1 B2 s + w0^2 B2 B3 B4 becomes s^2 (1 - a) + s (w0/Q)(1 - b) + w0^2 with
    # a = (w0/Q)(tau1 + tau2) and b = Q w0 (tau2 + tau3 + tau4), so f0 scales by 1/sqrt(1 - a)
    # and Q by sqrt(1 - a)/(1 - b). With 30 MHz on CCII2 and CCII4, a = b = 0.0471 and both
    # rise by 2.44 %. The dropped terms are of order (f0/fp)^2 relative to one.
    w0 = 2 * math.pi * f0
    tau = {index: 1 / (2 * math.pi * poles.get(index, math.inf)) for index in range(5)}
    a = w0 / q * (tau[1] + tau[2])
    b = q * w0 * (tau[2] + tau[3] + tau[4])
    return 1 / math.sqrt(1 - a), math.sqrt(1 - a) / (1 - b)


POLES = {
    "CCII2 and CCII4": {2: 30e6, 4: 30e6},
    "CCII1": {1: 30e6},
    "CCII2": {2: 30e6},
    "CCII3": {3: 30e6},
    "CCII4": {4: 30e6},
    "CCII0": {0: 30e6},
}


@pytest.mark.parametrize("poles", POLES.values(), ids=POLES.keys())
def test_follower_poles_move_f0_and_q_as_the_excess_phase_estimate(poles):
    values = design(**{f"fp{index}": frequency for index, frequency in poles.items()})
    prediction = symbolic.predict(values)
    f0_ratio, q_ratio = excess_phase(poles)

    # 0.6 % is a quarter of the 2.44 % shift, so a sign error or a factor of 2 fails
    assert prediction.f0 / 1e6 == pytest.approx(f0_ratio, abs=0.006)
    assert prediction.q / 0.707 == pytest.approx(q_ratio, abs=0.006)


def test_excess_phase_estimate_of_the_two_pole_case():
    assert excess_phase(POLES["CCII2 and CCII4"]) == pytest.approx((1.0244, 1.0244), abs=1e-4)


def test_infinite_pole_frequency_means_no_pole():
    prediction = symbolic.predict(design(fp2=math.inf))
    assert prediction == pytest.approx((1e6, 0.707), rel=1e-6)


@pytest.mark.parametrize("q, complex_pair", [(0.49, False), (0.51, True)])
def test_q_just_either_side_of_one_half(q, complex_pair):
    values = design(q=q)
    if complex_pair:
        assert symbolic.predict(values).q == pytest.approx(q, rel=1e-6)
    else:
        with pytest.raises(ModelError, match="no complex pole pair"):
            symbolic.predict(values)


@pytest.mark.parametrize("cls, changes", [("I", {"K3": 1}), ("II", {"K2": 1})])
def test_wrong_loop_sign_is_unstable(cls, changes):
    with pytest.raises(ModelError, match="unstable"):
        symbolic.predict(design(cls, **changes), cls)


@pytest.mark.parametrize("order", [1, -1])
def test_dominant_pair_is_the_one_of_least_magnitude(order):
    poles = numpy.array([-3 + 40j, -3 - 40j, -0.7 + 0.7j, -0.7 - 0.7j, -20 + 0j])[::order]
    assert symbolic._dominant(poles, "I") == -0.7 + 0.7j


@pytest.mark.parametrize("order", [1, -1])
def test_any_right_half_plane_pole_is_unstable(order):
    poles = numpy.array([-0.7 + 0.7j, -0.7 - 0.7j, 5 + 40j, 5 - 40j])[::order]
    with pytest.raises(ModelError, match="unstable"):
        symbolic._dominant(poles, "I")


@pytest.mark.parametrize("name", ["R1", "Rz3", "Riso", "K0", "Cx4"])
def test_missing_value_is_named(name):
    values = design()
    del values[name]
    with pytest.raises(ValueError, match=name):
        symbolic.predict(values)


def test_buffer_values_may_be_left_out_without_the_buffer():
    values = {name: value for name, value in design().items() if not name.endswith("0") and name != "Riso"}
    assert symbolic.predict(values, buffer=False) == pytest.approx((1e6, 0.707), rel=1e-6)


@pytest.mark.parametrize("name, value", [
    ("C1", math.nan), ("Rs", math.nan), ("fp2", math.nan), ("B3", math.inf), ("R2", math.inf),
    ("Cs", -1e-15), ("Rx1", -1.0), ("Rz2", 0.0), ("K1", 0.0), ("B2", "one"),
])
def test_bad_value_is_named(name, value):
    with pytest.raises(ValueError, match=name):
        symbolic.predict(design(**{name: value}))


@pytest.mark.parametrize("name", ["Cs", "Rx1", "Cx2", "Cz3"])
def test_zero_parasitic_is_allowed(name):
    assert symbolic.predict(design(**{name: 0.0})) == pytest.approx((1e6, 0.707), rel=1e-6)


@pytest.mark.parametrize("name", ["K4", "Cz4", "Rx5", "fp"])
def test_unknown_value_is_named(name):
    with pytest.raises(ValueError, match=name):
        symbolic.predict(design(**{name: 1.0}))


def test_full_design_predicts_quickly():
    values = design(Cs=1e-12, Rs=10e6)
    for index in range(5):
        values.update({f"B{index}": 0.995, f"Rx{index}": 80.0, f"Cx{index}": 0.3e-12, f"fp{index}": 40e6})
        if index < 4:
            values.update({f"Cz{index}": 0.1e-12, f"Rz{index}": 5e6})
    start = time.perf_counter()
    prediction = symbolic.predict(values)
    assert time.perf_counter() - start < 1.0
    assert 0.8e6 < prediction.f0 < 1.2e6
    assert 0.6 < prediction.q < 0.9
