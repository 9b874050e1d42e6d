import dataclasses
import math
from pathlib import Path

import pytest

from samplechain import assembly, biquad, equations, kit, prediction, spec as specification, spice

ROOT = Path(__file__).resolve().parents[1]
SPEC = specification.load(ROOT / "specs" / "biquad_class1a.toml")
DESIGN = equations.design(SPEC)
FIGURES = equations.read_figures(ROOT / "cells")


@pytest.mark.parametrize("ratio, pair", [(12 / 17, (12, 17)), (0.5, (4, 8)), (1.0, (4, 4))])
def test_nearest_units(ratio, pair):
    assert biquad.nearest_units(ratio) == pair


def test_nearest_units_takes_the_lesser_error_in_either_order():
    # 0.7 lies between 7/10 (exact) and 12/17; a little above 0.7 prefers 7/10 still
    assert biquad.nearest_units(0.7) == (7, 10)
    assert biquad.nearest_units(12 / 17 * 1.0001) == (12, 17)
    assert biquad.nearest_units(0.7 * 0.9999) == (7, 10)


def test_resized_scales_f0_through_the_unit_value():
    f0, q = DESIGN.ideal_response
    slower = biquad.resized(DESIGN, 1.1, DESIGN.r13_units / DESIGN.r24_units)
    assert (slower.r13_units, slower.r24_units) == (12, 17)
    assert slower.ideal_response[0] == pytest.approx(f0 / 1.1, rel=5e-4)
    other = biquad.resized(DESIGN, 1.0, 0.7)
    assert (other.r13_units, other.r24_units) == (7, 10)
    assert other.ideal_response[0] == pytest.approx(f0, rel=1e-3)
    assert other.ideal_response[1] == pytest.approx(0.7, rel=1e-12)


@pytest.mark.parametrize("scale", [1.05, 0.95])
def test_rescaled_keeps_the_unit_counts(scale):
    # 12 and 23 units, which nearest_units would not pick for their own ratio
    committed = dataclasses.replace(DESIGN, r13_units=12, r24_units=23)
    assert biquad.nearest_units(12 / 23) != (12, 23)
    other = biquad.rescaled(committed, scale)
    assert (other.r13_units, other.r24_units) == (12, 23)
    assert other.resistor_unit == pytest.approx(committed.resistor_unit * scale, rel=5e-4)
    assert (other.resistor_length > committed.resistor_length) == (scale > 1)
    assert other.resistor_unit == pytest.approx(kit.resistor_value(other.resistor_width, other.resistor_length,
                                                                   biquad.SIZING_CORNER))
    assert other.ideal_response[0] == pytest.approx(committed.ideal_response[0] / scale, rel=5e-4)
    assert other.ideal_response[1] == pytest.approx(committed.ideal_response[1], rel=1e-12)
    assert (other.capacitor_units, other.capacitor_side) == (committed.capacitor_units, committed.capacitor_side)


def test_supply_current_against_the_op_bench():
    title, body = (ROOT / "benches" / "op.sp").read_text().split("\n", 1)
    conveyors = "".join((ROOT / path).read_text() for path in assembly.CELL_NETLISTS)
    for corner in spice.CORNERS:
        deck = f"{title}\n{spice.header(corner)}{conveyors}{assembly.netlist(SPEC, DESIGN)}{body}"
        measured = spice.run(deck, Path("build/test_biquad/op") / corner, ["idd_ua"])["idd_ua"]
        assert biquad.supply_current(SPEC, FIGURES, corner) * 1e6 == pytest.approx(measured, rel=0.10)


def test_supply_current_by_hand():
    # two ccii_pos and three ccii_neg scaled to the generator's output, five outputs and its own current
    from samplechain import bias

    generator = bias.predict(bias.size(SPEC), "tt")
    scale = generator["output"] / 10e-6
    hand = (2 * FIGURES["ccii_pos"]["iq_ua_tt"] + 3 * FIGURES["ccii_neg"]["iq_ua_tt"]) * 1e-6 * scale \
        + 5 * generator["output"] + generator["own"]
    assert biquad.supply_current(SPEC, FIGURES, "tt") == pytest.approx(hand)
    assert 9.5e-6 < generator["output"] < 10.5e-6
    with pytest.raises(biquad.BiquadError, match="nokit"):
        biquad.supply_current(SPEC, FIGURES, "nokit")


def fake_bench(monkeypatch, f0_factor, q_factor, model=(1.0, 1.0)):
    # the circuit as a fixed error on the ideal response of whatever design it is given; the loop
    # steers on the bandpass, so the lowpass fit is left unmeasured
    calls = []

    def predicted(spec, design, corner, workdir, buffer=True, root=None):
        f0, q = design.ideal_response
        return {"f0_hz": f0 * model[0], "q": q * model[1], "fit_f0_hz": math.nan, "fit_q": math.nan}

    def ac_response(spec, design, workdir, corner=biquad.SIZING_CORNER, root=biquad.ROOT):
        f0, q = design.ideal_response
        factor = f0_factor(len(calls)) if callable(f0_factor) else f0_factor
        calls.append(design)
        return {"f0_hz": f0 * factor, "q": q * q_factor, "fit_f0_hz": math.nan, "fit_q": math.nan}

    monkeypatch.setattr(prediction, "predict_measured", predicted)
    monkeypatch.setattr(biquad, "ac_response", ac_response)
    monkeypatch.setattr(biquad, "check_conveyors", lambda spec, workdir: {})
    return calls


def test_closed_loop_lands_f0_and_q(monkeypatch, tmp_path):
    calls = fake_bench(monkeypatch, 1.08, 0.95, model=(1.05, 1.03))
    design, measured, history = biquad.close_loop(SPEC, tmp_path, lambda line: None)
    assert measured["f0_hz"] == pytest.approx(1e6, rel=biquad.F0_TOLERANCE)
    assert measured["q"] == pytest.approx(0.707, rel=biquad.Q_TOLERANCE)
    assert 1 < len(calls) <= biquad.ITERATIONS


@pytest.mark.parametrize("f0_factor, q_factor, refused", [
    (1.099, 1.0, False), (1.101, 1.0, True), (0.901, 1.0, False), (0.899, 1.0, True),
    (1.0, 1.099, False), (1.0, 1.103, True),
])
def test_closed_loop_bound_just_inside_and_past(monkeypatch, tmp_path, f0_factor, q_factor, refused):
    fake_bench(monkeypatch, f0_factor, q_factor)
    if refused:
        with pytest.raises(biquad.BiquadError, match=r"where the model predicts .* is refused \(the bound is 10%\)"):
            biquad.close_loop(SPEC, tmp_path, lambda line: None)
    else:
        biquad.close_loop(SPEC, tmp_path, lambda line: None)


def test_closed_loop_refuses_when_it_does_not_land(monkeypatch, tmp_path):
    # a circuit that swings about the target by 5 % on every run
    fake_bench(monkeypatch, lambda run: 1.05 if run % 2 == 0 else 0.95, 1.0)
    with pytest.raises(biquad.BiquadError, match="did not land within 1% and 2% in 6 ac runs"):
        biquad.close_loop(SPEC, tmp_path, lambda line: None)


@pytest.mark.parametrize("stage, message", [
    ("model", r"^the model's bandpass at tt has no single -3 dB width"),
    ("ac", r"^ac 0: the bandpass at tt has no single -3 dB width"),
])
def test_closed_loop_refuses_a_bandpass_without_a_single_width(monkeypatch, tmp_path, stage, message):
    def figures(design, width):
        f0, q = design.ideal_response
        return {"f0_hz": f0, "q": q if width else math.nan, "fit_f0_hz": f0, "fit_q": q}

    monkeypatch.setattr(prediction, "predict_measured",
                        lambda spec, design, corner, workdir, buffer=True, root=None: figures(design, stage != "model"))
    monkeypatch.setattr(biquad, "ac_response",
                        lambda spec, design, workdir, corner=None, root=None: figures(design, stage != "ac"))
    monkeypatch.setattr(biquad, "check_conveyors", lambda spec, workdir: {})
    with pytest.raises(biquad.BiquadError, match=message) as refused:
        biquad.close_loop(SPEC, tmp_path, lambda line: None)
    assert "\n" not in str(refused.value)


def test_model_stage_takes_half_steps(monkeypatch, tmp_path):
    # a model 8 % fast whose f0 goes as 1/R1, so each half step halves the error in log
    target_f0, target_q = DESIGN.ideal_response
    models = []

    def figures(design):
        f0 = 1.08 * target_f0 * DESIGN.resistors[0] / design.resistors[0]
        return {"f0_hz": f0, "q": design.ideal_response[1], "fit_f0_hz": math.nan, "fit_q": math.nan}

    def predicted(spec, design, corner, workdir, buffer=True, root=None):
        models.append(figures(design)["f0_hz"])
        return figures(design)

    monkeypatch.setattr(prediction, "predict_measured", predicted)
    monkeypatch.setattr(biquad, "ac_response", lambda spec, design, workdir, corner=None, root=None: figures(design))
    monkeypatch.setattr(biquad, "check_conveyors", lambda spec, workdir: {})
    design, measured, history = biquad.close_loop(SPEC, tmp_path, lambda line: None)

    # the unit length sits on a grid, which leaves up to 0.07 % off each half step
    errors = [math.log(f0 / target_f0) for f0 in models]
    assert errors[0] == pytest.approx(math.log(1.08))
    assert len(errors) <= 7
    assert abs(errors[-1]) <= math.log(1 + biquad.F0_TOLERANCE / 4)
    assert all(abs(later - earlier / 2) < 1e-3 for earlier, later in zip(errors, errors[1:]))
    assert (design.r13_units, design.r24_units) == (DESIGN.r13_units, DESIGN.r24_units)
    assert len(history) == 1 and measured["q"] == pytest.approx(target_q)


def test_wrong_design_equation_is_refused_not_corrected(monkeypatch, tmp_path):
    # eq. (11) with Q in place of 1/Q: the model follows the same values, so only the bench sees the error
    fake_bench(monkeypatch, 1.0, 1.0, model=(1.02, 1.05))
    monkeypatch.setattr(equations, "ideal", lambda f0, q, c: (1 / (2 * math.pi * f0 * c), q / (2 * math.pi * f0 * c)))
    with pytest.raises(biquad.BiquadError, match=r"Q is refused"):
        biquad.close_loop(SPEC, tmp_path, lambda line: None)


# conveyor K rows

def test_k_row_is_the_configuration_rows():
    import tomllib

    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "biquad_class1a.toml").read_text())["spec"]}
    for cell in biquad.SIGN_OF_CELL:
        assert (rows[f"{cell}_k"]["min"], rows[f"{cell}_k"]["max"]) == biquad.K_ROW


@pytest.mark.parametrize("cell", ["ccii_pos", "ccii_neg"])
@pytest.mark.parametrize("magnitude, refused", [(0.9899, True), (0.9901, False), (1.0099, False), (1.0101, True)])
def test_k_just_inside_and_past_its_row(cell, magnitude, refused):
    k = complex(biquad.SIGN_OF_CELL[cell] * magnitude, 0.001)
    if refused:
        with pytest.raises(biquad.BiquadError, match=rf"row {cell}_k: .* outside 0.99 to 1.01"):
            biquad.judge_k(cell, k, 1e4)
    else:
        assert biquad.judge_k(cell, k, 1e4) == pytest.approx(abs(k))


@pytest.mark.parametrize("cell, k, message", [
    ("ccii_pos", complex(-1.0, 0), "wrong sign"),
    ("ccii_neg", complex(1.0, 0), "wrong sign"),
    ("ccii_pos", complex(math.nan, 0), "not a number"),
    ("ccii_neg", complex(-1.0, math.inf), "not a number"),
    ("ccii_nokit", complex(1.0, 0), "not one of"),
])
def test_k_refusals(cell, k, message):
    with pytest.raises(biquad.BiquadError, match=message):
        biquad.judge_k(cell, k, 1e4)


def test_committed_conveyors_meet_their_k_rows(tmp_path):
    found = biquad.check_conveyors(SPEC, tmp_path)
    assert set(found) == {"ccii_pos", "ccii_neg"}
    assert all(abs(k - 1) < 1e-3 for k in found.values())


def test_halved_z_copies_are_refused_before_any_ac_run(tmp_path):
    # the fault k2_mirror_halved, applied to a copy of the cells
    import shutil
    import subprocess

    root = tmp_path / "root"
    for folder in ("cells", "benches"):
        shutil.copytree(ROOT / folder, root / folder)
    fault = ROOT / "tests" / "faults" / "k2_mirror_halved.patch"
    assert fault.read_text().startswith("deliberate test bug")
    subprocess.run(["patch", "-s", "-p1", "-i", str(fault)], cwd=root, check=True)
    with pytest.raises(biquad.BiquadError, match=r"row ccii_pos_k: .* is 0\.5\d+ in magnitude"):
        biquad.check_conveyors(SPEC, tmp_path / "run", root)


def test_floorplan_by_hand():
    areas = {"ccii_pos": 5000.0, "ccii_neg": 7000.0}
    plan = biquad.floorplan(DESIGN, areas)
    # 12 units for R1, R3 and the x4 termination, 24 for the x0 termination, 17 for R2 and R4,
    # 9 for the isolation string and 2 dummies
    units = 3 * 12 + 24 + 2 * 17 + 9 + 2
    resistors = units * (1.41 + 1.3) * (DESIGN.resistor_length + 2.0)
    assert plan["resistors"] == pytest.approx(resistors)
    assert plan["floor"] == pytest.approx(2 * 5000 + 3 * 7000 + 1500 + resistors + 4500)
    # 24 units of c1 and c2 and the lead units in a 6 x 6 square and a dummy ring: 8 x 8 pitches
    assert plan["mim"] == pytest.approx((8 * (DESIGN.capacitor_side + 0.84 + 0.28)) ** 2)
    assert plan["box"] == max(plan["floor"], plan["mim"])


@pytest.mark.parametrize("areas, message", [
    ({"ccii_pos": 5000.0}, "no drawn area for ccii_neg"),
    ({"ccii_pos": 5000.0, "ccii_neg": math.nan}, "ccii_neg = nan"),
    ({"ccii_pos": 0.0, "ccii_neg": 7000.0}, "ccii_pos = 0.0"),
    ({"ccii_pos": 5000.0, "ccii_neg": 7000.0, "nokit_conveyor": 1.0}, "nokit_conveyor"),
])
def test_floorplan_refusals(areas, message):
    with pytest.raises(biquad.BiquadError, match=message):
        biquad.floorplan(DESIGN, areas)


def test_drawn_areas_refuse_a_missing_drawing(tmp_path):
    with pytest.raises(biquad.BiquadError, match="no drawn conveyor"):
        biquad.drawn_areas(tmp_path)


def figures_with_currents(tt, ss, ff):
    changed = {cell: dict(values) for cell, values in FIGURES.items()}
    for cell in changed:
        changed[cell].update(iq_ua_tt=tt, iq_ua_ss_cold_low=ss, iq_ua_ff_hot_high=ff)
    return changed


@pytest.mark.parametrize("worst", ["tt", "ss_cold_low", "ff_hot_high"])
def test_supply_budget_just_inside_and_past(worst):
    # the conveyor current at which five equal conveyors, the generator's outputs and its own current reach 360 uA
    from samplechain import bias

    generator = bias.predict(bias.size(SPEC), worst)
    scale = generator["output"] / 10e-6
    edge = (360e-6 - 5 * generator["output"] - generator["own"]) / (5 * scale) * 1e6
    for current, refused in ((edge * 0.9999, False), (edge * 1.0001, True)):
        values = {corner: (current if corner == worst else 40.0) for corner in spice.CORNERS}
        figures = figures_with_currents(values["tt"], values["ss_cold_low"], values["ff_hot_high"])
        if refused:
            with pytest.raises(biquad.BiquadError, match=f"row idd: .* at {worst}, over the filter's budget of 360 uA"):
                biquad.check_supply(SPEC, figures)
        else:
            assert max(biquad.check_supply(SPEC, figures).values()) < 360e-6


class FakeNoise:
    def __init__(self, total):
        self.total = total

    def integrated(self):
        return self.total


@pytest.mark.parametrize("worst", ["ss_cold_low", "ff_hot_high"])
def test_noise_budget_just_inside_and_past(monkeypatch, tmp_path, worst):
    from samplechain import noise

    for total, refused in ((149.99e-6, False), (150.01e-6, True)):
        levels = {corner: (total if corner == worst else 120e-6) for corner in spice.CORNERS}
        monkeypatch.setattr(noise, "model", lambda corner, workdir, netlist=None: FakeNoise(levels[corner]))
        if refused:
            with pytest.raises(biquad.BiquadError, match=f"row noise_lp: .* 150.0 uVrms at {worst}, over 150 uVrms"):
                biquad.check_noise(SPEC, tmp_path / "x.spice", tmp_path)
        else:
            assert biquad.check_noise(SPEC, tmp_path / "x.spice", tmp_path)[worst] == total


def test_noise_budget_refuses_a_nan_total(monkeypatch, tmp_path):
    from samplechain import noise

    monkeypatch.setattr(noise, "model", lambda corner, workdir, netlist=None: FakeNoise(math.nan))
    with pytest.raises(biquad.BiquadError, match="row noise_lp"):
        biquad.check_noise(SPEC, tmp_path / "x.spice", tmp_path)


@pytest.mark.parametrize("missing", ["tt", "ss_cold_low", "ff_hot_high"])
def test_noise_budget_refuses_a_nan_at_one_corner(monkeypatch, tmp_path, missing):
    from samplechain import noise

    levels = {corner: (math.nan if corner == missing else 120e-6) for corner in spice.CORNERS}
    monkeypatch.setattr(noise, "model", lambda corner, workdir, netlist=None: FakeNoise(levels[corner]))
    with pytest.raises(biquad.BiquadError, match=f"row noise_lp: the noise model gives nan uVrms at {missing}"):
        biquad.check_noise(SPEC, tmp_path / "x.spice", tmp_path)


def test_worst_corner_in_either_order():
    assert biquad.worst_corner({"tt": 1.0, "ss_cold_low": 2.0}) == ("ss_cold_low", 2.0)
    assert biquad.worst_corner({"tt": 2.0, "ss_cold_low": 1.0}) == ("tt", 2.0)
    assert biquad.worst_corner({"tt": 2.0, "ss_cold_low": math.nan}) == ("ss_cold_low", math.inf)
