import dataclasses
import itertools
import math
import re
from pathlib import Path

import pytest

from samplechain import equations, kit, spec as specification, symbolic

VALID = {(-1, 1, -1): "A", (1, -1, -1): "B"}


@pytest.mark.parametrize("signs", list(itertools.product((1, -1), repeat=3)))
def test_loop_signs_of_every_choice(signs):
    k1, k2, k3 = signs
    if signs in VALID:
        assert equations.check_loop_signs(*signs) == VALID[signs]
        return
    # the first condition is named when both fail
    condition = "K1 K2 K3 > 0" if k1 * k2 * k3 < 0 else "K1 K2 < 0"
    with pytest.raises(equations.LoopSignError, match=f"loop-sign condition {condition} fails"):
        equations.check_loop_signs(*signs)


@pytest.mark.parametrize("signs", [(-1, 1, 0), (-1, 2, -1), (-1.0, 1, -1.5)])
def test_signs_other_than_one_refused(signs):
    with pytest.raises(equations.LoopSignError, match="not 1 or -1"):
        equations.check_loop_signs(*signs)


def test_sign_table_rows_meet_the_loop_conditions():
    for kind, (signs, transfer) in equations.SIGN_TABLE.items():
        assert equations.check_loop_signs(*signs) == kind
        k1, k2, k3 = signs
        # numerators of eqs. (3) to (5): -K1, -K1 K2 and -K1 K2 K3
        assert transfer == (-k1, -k1 * k2, -k1 * k2 * k3)


def test_ideal_values_by_hand():
    r13, r24 = equations.ideal(1e6, 0.707, 12e-12)
    assert r13 == pytest.approx(13263, rel=1e-4)
    assert r24 == pytest.approx(18760, rel=1e-3)
    assert r24 / r13 == pytest.approx(1 / 0.707)


def test_natural_frequency_and_q_by_hand():
    # unequal values, so a swap of R2 and R4 or of C1 and C2 shows
    r1, r2, r3, r4, c1, c2 = 10e3, 20e3, 30e3, 40e3, 1e-12, 2e-12
    f0, q = equations.natural(r1, r2, r3, r4, c1, c2)
    assert f0 == pytest.approx(math.sqrt(40e3 / (1e-12 * 2e-12 * 10e3 * 20e3 * 30e3)) / (2 * math.pi))
    assert q == pytest.approx(math.sqrt(1e-12 * 10e3 * 30e3 / (2e-12 * 20e3 * 40e3)))
    swapped = equations.natural(r1, r4, r3, r2, c1, c2)
    assert swapped[0] != pytest.approx(f0)
    assert equations.natural(r1, r2, r3, r4, c2, c1)[1] != pytest.approx(q)


def test_ideal_values_meet_the_design_point():
    r13, r24 = equations.ideal(1e6, 0.707, 12e-12)
    f0, q = equations.natural(r13, r24, r13, r24, 12e-12, 12e-12)
    assert f0 == pytest.approx(1e6, rel=1e-12)
    assert q == pytest.approx(0.707, rel=1e-12)


def test_ratio_units_of_the_design_point():
    # 12 and 17 units give Q = 0.7059 for 0.707
    assert equations.ratio_units(1.0, 1 / 0.707) == (12, 17)
    assert equations.ratio_units(13.26e3, 13.26e3) == (4, 4)


def test_ratio_units_just_inside_and_past_the_budget():
    assert equations.ratio_units(0.5 * 1.0019, 1.0) == (4, 8)
    with pytest.raises(ValueError, match="no unit counts up to 40"):
        equations.ratio_units(0.5 * 1.0021, 1.0)


SPEC_PATH = Path(__file__).resolve().parents[1] / "specs" / "biquad_class1a.toml"
CELLS = Path(__file__).resolve().parents[1] / "cells"
IDEAL_FIGURES = {"b": 1.0, "k": 1.0, "rx": 0.0, "rz_mohm": 1e9, "cx_pf": 0.0,
                 "iq_ua_tt": 30.0, "iq_ua_ss_cold_low": 25.0, "iq_ua_ff_hot_high": 35.0}


@pytest.fixture(scope="module")
def design_point():
    spec = specification.load(SPEC_PATH)
    return spec, equations.design(spec)


def test_design_of_the_specification(design_point):
    spec, design = design_point
    assert design.kind == "A"
    assert design.capacitor_units == 12
    assert design.capacitance == pytest.approx(12e-12, rel=1e-3)
    assert design.capacitance == pytest.approx(12 * kit.capacitor_value(design.capacitor_side, design.capacitor_side))
    assert design.resistor_unit == pytest.approx(kit.resistor_value(design.resistor_width, design.resistor_length))
    assert (design.r13_units, design.r24_units) == (12, 17)
    r1, r2, r3, r4 = design.resistors
    assert r1 == r3 and r2 == r4
    # r1 from the drawn c, to within one 5 nm step of the unit's length
    assert r1 == pytest.approx(equations.ideal(1e6, 0.707, design.capacitance)[0], rel=5e-4)
    f0, q = design.ideal_response
    assert f0 == pytest.approx(1e6, rel=5e-4)
    assert q == pytest.approx(12 / 17, rel=1e-12)


def test_design_refuses_a_flipped_sign(design_point):
    spec, _ = design_point
    flipped = dataclasses.replace(spec, filter=dataclasses.replace(spec.filter, k3=1))
    with pytest.raises(equations.LoopSignError, match="K1 K2 K3 > 0"):
        equations.design(flipped)


def figure_folder(tmp_path, pos=None, neg=None):
    texts = {
        "ccii_pos": 'cell = "ccii_pos"\n' + "".join(f"{k} = {v}\n" for k, v in {**IDEAL_FIGURES, "lag_x2": 0.0,
                                                                                   "lag_x4": 0.0, **(pos or {})}.items()),
        "ccii_neg": 'cell = "ccii_neg"\n' + "".join(f"{k} = {v}\n" for k, v in {**IDEAL_FIGURES, "lag_x0": 0.0,
                                                                                   "lag_x1": 0.0, "lag_x3": 0.0,
                                                                                   **(neg or {})}.items()),
    }
    for cell, text in texts.items():
        (tmp_path / f"{cell}.figures.toml").write_text(text)
    return tmp_path


def test_committed_figures_read():
    figures = equations.read_figures(CELLS)
    assert set(figures) == {"ccii_pos", "ccii_neg"}
    assert {"lag_x2", "lag_x4"} <= set(figures["ccii_pos"])
    assert {"lag_x0", "lag_x1", "lag_x3"} <= set(figures["ccii_neg"])


@pytest.mark.parametrize("change, message", [
    (("ccii_pos", 'cell = "ccii_pos"', 'cell = "ccii_neg"'), "cell must be ccii_pos"),
    (("ccii_neg", "cx_pf = 0.0\n", ""), "missing cx_pf"),
    (("ccii_neg", "iq_ua_ff_hot_high = 35.0\n", ""), "missing iq_ua_ff_hot_high"),
    (("ccii_neg", "b = 1.0", "b = 1.0\nspare = 2"), "unknown spare"),
    (("ccii_pos", "k = 1.0", "k = nan"), "k must be a finite number"),
    (("ccii_pos", "k = 1.0", "k = true"), "k must be a finite number"),
    (("ccii_pos", "rx = 0.0", "rx = "), "ccii_pos.figures.toml"),
    (("ccii_pos", "lag_x2 = 0.0\nlag_x4 = 0.0\n", ""), "no lag"),
])
def test_garbled_figures_refused(tmp_path, change, message):
    folder = figure_folder(tmp_path)
    cell, old, new = change
    path = folder / f"{cell}.figures.toml"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(ValueError, match=message):
        equations.read_figures(folder)


def test_missing_figure_file_refused(tmp_path):
    folder = figure_folder(tmp_path)
    (folder / "ccii_neg.figures.toml").unlink()
    with pytest.raises(ValueError, match="no such figure file"):
        equations.read_figures(folder)


def test_conveyor_values_by_hand(tmp_path, design_point):
    spec, _ = design_point
    figures = equations.read_figures(figure_folder(tmp_path, {"lag_x2": 45.0, "lag_x4": 0.0},
                                                   {"lag_x1": 30.0, "lag_x3": 60.0, "k": 0.99}))
    values = equations.conveyor_values(spec, figures)
    # one pole at 1 MHz gives 45 degrees of lag there
    assert values["fp2"] == pytest.approx(1e6)
    assert values["fp1"] == pytest.approx(1e6 * math.sqrt(3))
    assert values["fp3"] == pytest.approx(1e6 / math.sqrt(3))
    assert values["fp4"] == math.inf
    assert values["K0"] == values["K1"] == values["K3"] == -0.99 and values["K2"] == 1.0
    assert "K4" not in values and "Rz4" not in values
    assert values["Rz2"] == 1e15


@pytest.mark.parametrize("lag", [-0.01, 90.0])
def test_lag_outside_a_quarter_turn_refused(tmp_path, design_point, lag):
    spec, _ = design_point
    figures = equations.read_figures(figure_folder(tmp_path, {"lag_x4": lag}))
    with pytest.raises(ValueError, match="outside 0 to 90"):
        equations.conveyor_values(spec, figures)


def test_type_b_has_no_figures_at_its_positions(tmp_path, design_point):
    spec, _ = design_point
    type_b = dataclasses.replace(spec, filter=dataclasses.replace(spec.filter, k1=1, k2=-1, k3=-1))
    with pytest.raises(ValueError, match="ccii_pos has no lag figure at X1"):
        equations.conveyor_values(type_b, equations.read_figures(figure_folder(tmp_path)))


def test_prediction_with_ideal_figures_meets_eqs_7_and_8(tmp_path, design_point):
    spec, design = design_point
    figures = equations.read_figures(figure_folder(tmp_path))
    f0, q = design.ideal_response
    for buffer in (True, False):
        # C3 is set to zero because eqs. (7) and (8) are for the paper's circuit, which has no lead capacitor
        values = {**equations.passive_values(design), **equations.conveyor_values(spec, figures), "C3": 0.0}
        predicted = symbolic.predict(values, "I", buffer)
        if buffer:
            assert predicted.f0 == pytest.approx(f0, rel=1e-6) and predicted.q == pytest.approx(q, rel=1e-6)
        else:
            # the sensor's 1 pF at X1, by hand: f0 over and Q times sqrt(1 + R4 Cs / (C1 R1))
            r1, _, _, r4 = design.resistors
            factor = math.sqrt(1 + r4 * 1e-12 / (design.capacitance * r1))
            assert predicted.f0 == pytest.approx(f0 / factor, rel=2e-3)
            assert predicted.q == pytest.approx(q * factor, rel=2e-3)


def test_prediction_with_ideal_figures_and_the_lead_capacitor(tmp_path, design_point):
    # C3 across R3 turns G3 into G3 + s C3 in D(s) = s^2 C1 C2 R1 R2 + s C2 R2 R4 G3 + R4 G3, so f0 falls
    # by sqrt(1 + C3 R4 / (C1 R1)) and Q is raised by the same root and divided by 1 + C3 R3 / (C2 R2)
    spec, design = design_point
    figures = equations.read_figures(figure_folder(tmp_path))
    f0, q = design.ideal_response
    r1, r2, r3, r4 = design.resistors
    c = design.capacitance
    c3 = equations.passive_values(design)["C3"]
    assert c3 == pytest.approx(2 * c / 12)
    root = math.sqrt(1 + c3 * r4 / (c * r1))
    predicted = equations.predicted(spec, design, figures, True)
    assert predicted.f0 == pytest.approx(f0 / root, rel=1e-6)
    assert predicted.q == pytest.approx(q * root / (1 + c3 * r3 / (c * r2)), rel=1e-6)
    assert predicted.f0 < f0 and predicted.q < q

def test_report_names_every_value(design_point):
    spec, design = design_point
    text = equations.report(spec, design, equations.read_figures(CELLS))
    assert "class I, type A: K1 = -1, K2 = +1, K3 = -1; HP +, BP +, LP -" in text
    assert re.search(r"^C1 = C2 +11\.99\d\d pF +12 units of sky130_fd_pr__cap_mim_m3_1", text, re.M)
    assert re.search(r"^R1 = R3 +13\.2\d+ kOhm +12 units of sky130_fd_pr__res_high_po", text, re.M)
    assert re.search(r"^R2 = R4 +18\.\d+ kOhm +17 units", text, re.M)
    predicted = re.findall(r"^(ideal conveyors|conveyor figures at tt, (?:no )?input buffer).*?([\d.]+) +([\d.]+)$",
                           text, re.M)
    assert [name for name, _, _ in predicted] == ["ideal conveyors", "conveyor figures at tt, input buffer",
                                                   "conveyor figures at tt, no input buffer"]
    assert float(predicted[0][1]) == pytest.approx(1.0, rel=1e-3)
