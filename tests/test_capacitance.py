import dataclasses
import math
import re
import tomllib
from pathlib import Path

import pytest

from samplechain import biquad, conveyor, equations, noise, spec as specification, spice

ROOT = Path(__file__).resolve().parents[1]
SPEC_TEXT = (ROOT / "specs" / "biquad_class1a.toml").read_text()
OWN_POINT = ROOT / "tests" / "cases" / "biquad_700k_q06.toml"
BUDGETS = dict(biquad.CONVEYOR_BUDGETS)
TARGET = 0.9 * 150e-6


def without_capacitance(tmp_path):
    """A copy of the committed specification with the capacitance left out."""
    text = SPEC_TEXT.replace("capacitance = 12e-12\n", "")
    assert text != SPEC_TEXT
    path = tmp_path / "biquad_without_c.toml"
    path.write_text(text)
    return path


class FakeNoise:
    def __init__(self, total):
        self.total = total

    def integrated(self):
        return self.total


def fake_noise(monkeypatch, level):
    """The noise model as level(units, corner), with the units of C1 counted in the netlist."""
    calls = []

    def model(corner, workdir, netlist=None):
        units = len(re.findall(r"^XC1_\d+ ", Path(netlist).read_text(), re.M))
        calls.append((units, corner))
        return FakeNoise(level(units, corner))

    monkeypatch.setattr(noise, "model", model)
    # the search's own logic, without the model correction of each count
    monkeypatch.setattr(biquad, "corrected_on_model", lambda spec, design, workdir, log=None: (design, None))
    return calls


# rows and units

def test_area_row_and_budgets_are_the_configuration_rows():
    limits = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "biquad_class1a.limits.toml").read_text())["spec"]}
    assert limits["area"]["max"] == equations.AREA_ROW
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "biquad_class1a.toml").read_text())["spec"]}
    assert {cell: rows[f"{cell}_area"]["max"] for cell in BUDGETS} == BUDGETS


def test_unit_range_is_what_the_specification_accepts():
    unit = biquad.unit_capacitance()
    assert unit == pytest.approx(0.99994e-12, rel=1e-5)
    # one unit falls just under the 1 pF floor of the range
    assert biquad.unit_range() == range(2, 21)
    with pytest.raises(specification.SpecError, match="is outside"):
        specification.number("filter", "capacitance", unit)
    assert specification.number("filter", "capacitance", 20 * unit) == 20 * unit
    with pytest.raises(specification.SpecError, match="is outside"):
        specification.number("filter", "capacitance", 21 * unit)


def test_twelve_units_give_the_design_of_the_committed_capacitance(tmp_path):
    spec = specification.load(without_capacitance(tmp_path))
    chosen, design = biquad.with_units(spec, 12)
    committed = equations.design(specification.load(ROOT / "specs" / "biquad_class1a.toml"))
    assert design == committed
    assert chosen.filter.capacitance == pytest.approx(12e-12, rel=1e-4)
    assert dataclasses.replace(chosen.filter, capacitance=None) == spec.filter


def test_equations_and_conveyor_writer_refuse_a_missing_capacitance(tmp_path):
    spec = specification.load(without_capacitance(tmp_path))
    assert spec.filter.capacitance is None
    with pytest.raises(ValueError, match=r"\[filter\] capacitance is not given"):
        equations.design(spec)
    with pytest.raises(conveyor.SizingError, match=r"\[filter\] capacitance is not given"):
        conveyor.output_resistance("", spec, tmp_path)


# the search, on a faked noise model

@pytest.mark.parametrize("worst", list(spice.CORNERS))
def test_margin_just_inside_and_past(monkeypatch, tmp_path, worst):
    spec = specification.load(without_capacitance(tmp_path))
    for factor, refused in ((1 - 1e-6, False), (1 + 1e-6, True)):
        fake_noise(monkeypatch, lambda units, corner: TARGET * factor if corner == worst else 100e-6)
        if refused:
            # every count misses, so the search runs on until the mim array leaves the area row
            with pytest.raises(biquad.BiquadError) as caught:
                biquad.choose_units(spec, BUDGETS, tmp_path / "past", lambda line: None)
            assert str(caught.value) == (
                "row noise_lp or row area: no whole number of MIM units meets the noise row with 10% margin at "
                f"every corner within the area row (2 units: 135.0 uVrms at {worst} over 135.0 uVrms, box 39,359 um2; "
                "18 units: box 44,087 um2 over 40,000 um2)")
        else:
            chosen, design, found, plan = biquad.choose_units(spec, BUDGETS, tmp_path / "inside", lambda line: None)
            assert design.capacitor_units == 2 and found[worst] == TARGET * factor
            assert plan["box"] == pytest.approx(39359, abs=1)


def test_search_takes_the_least_passing_count_and_stops(monkeypatch, tmp_path):
    spec = specification.load(without_capacitance(tmp_path))
    calls = fake_noise(monkeypatch, lambda units, corner: 200e-6 - 10e-6 * units)
    chosen, design, found, plan = biquad.choose_units(spec, BUDGETS, tmp_path, lambda line: None)
    # 200 - 10 n <= 135 first at n = 7
    assert design.capacitor_units == 7
    assert max(units for units, _ in calls) == 7
    assert chosen.filter.capacitance == pytest.approx(7 * biquad.unit_capacitance())
    assert found == {corner: pytest.approx(130e-6) for corner in spice.CORNERS}


@pytest.mark.parametrize("falling, nearest", [(True, 17), (False, 2)])
def test_refusal_names_the_nearest_miss_in_either_order(monkeypatch, tmp_path, falling, nearest):
    spec = specification.load(without_capacitance(tmp_path))
    fake_noise(monkeypatch, lambda units, corner: (160e-6 - units * 1e-6) if falling else (140e-6 + units * 1e-6))
    with pytest.raises(biquad.BiquadError, match=rf"\({nearest} units: {(160 - nearest if falling else 140 + nearest):.1f} "
                                                 r"uVrms at tt over 135\.0 uVrms, box [\d,]+ um2; 18 units: box"):
        biquad.choose_units(spec, BUDGETS, tmp_path, lambda line: None)


def test_a_count_the_model_cannot_steer_is_passed_over(monkeypatch, tmp_path):
    spec = specification.load(without_capacitance(tmp_path))
    calls = fake_noise(monkeypatch, lambda units, corner: 100e-6)

    def corrected(spec, design, workdir, log=None):
        if design.capacitor_units < 4:
            raise biquad.BiquadError("the model's bandpass at tt has no single -3 dB width")
        return design, None

    monkeypatch.setattr(biquad, "corrected_on_model", corrected)
    lines = []
    assert biquad.choose_units(spec, BUDGETS, tmp_path, lines.append)[1].capacitor_units == 4
    assert {units for units, _ in calls} == {4}
    assert lines[:2] == [f"{units} units: the model's bandpass at tt has no single -3 dB width" for units in (2, 3)]


def test_noise_that_is_not_a_number_never_passes(monkeypatch, tmp_path):
    spec = specification.load(without_capacitance(tmp_path))
    fake_noise(monkeypatch, lambda units, corner: math.nan if units == 2 and corner == "ss_cold_low" else 100e-6)
    assert biquad.choose_units(spec, BUDGETS, tmp_path, lambda line: None)[1].capacitor_units == 3

    fake_noise(monkeypatch, lambda units, corner: math.nan if corner == "ss_cold_low" else 100e-6)
    with pytest.raises(biquad.BiquadError, match=r"\(2 units: nan uVrms at ss_cold_low over 135\.0 uVrms"):
        biquad.choose_units(spec, BUDGETS, tmp_path, lambda line: None)


def test_over_area_floor_is_refused_without_a_noise_run(monkeypatch, tmp_path):
    spec = specification.load(without_capacitance(tmp_path))
    calls = fake_noise(monkeypatch, lambda units, corner: 100e-6)
    with pytest.raises(biquad.BiquadError, match=r"^row noise_lp or row area: .*\(2 units: box 52,859 um2 over "
                                                 r"40,000 um2\)$") as caught:
        biquad.choose_units(spec, {"ccii_pos": 6000.0, "ccii_neg": 9000.0}, tmp_path, lambda line: None)
    assert calls == [] and "\n" not in str(caught.value)


def test_long_resistors_over_the_row_do_not_stop_the_search(monkeypatch, tmp_path):
    # at 700 kHz two units need resistors long enough to put the floor over the row, and three fit
    spec = specification.load(OWN_POINT)
    calls = fake_noise(monkeypatch, lambda units, corner: 100e-6)
    chosen, design, found, plan = biquad.choose_units(spec, BUDGETS, tmp_path, lambda line: None)
    assert biquad.floorplan(biquad.with_units(spec, 2)[1], BUDGETS)["box"] > equations.AREA_ROW
    assert design.capacitor_units == 3 and plan["box"] <= equations.AREA_ROW
    assert {units for units, _ in calls} == {3}


def test_drawn_conveyors_refuse_the_committed_point(monkeypatch, tmp_path, capsys):
    # the drawn cells alone put the floor over the row, so no count is tried on noise
    areas = biquad.drawn_areas(ROOT / "build" / "gds")
    assert areas == {"ccii_pos": pytest.approx(7234, abs=1), "ccii_neg": pytest.approx(11931, abs=1)}
    calls = fake_noise(monkeypatch, lambda units, corner: 100e-6)
    status = biquad.main([str(without_capacitance(tmp_path)), str(tmp_path / "out.spice"),
                          "--gds", str(ROOT / "build" / "gds")])
    error = capsys.readouterr().err
    assert status == 2 and calls == [] and not (tmp_path / "out.spice").exists()
    assert error.count("\n") == 1
    assert error.startswith("error: row noise_lp or row area: no whole number of MIM units meets the noise row "
                            "with 10% margin at every corner within the area row (2 units: box 64,121 um2 over "
                            "40,000 um2)")


def fake_loop(monkeypatch, length_scale):
    """close_loop as the equations' design with the resistor units stretched by length_scale."""
    def close_loop(spec, workdir, log=print):
        design = equations.design(spec)
        design = dataclasses.replace(design, resistor_length=design.resistor_length * length_scale)
        return design, {"f0_hz": 1e6, "q": 0.707}, []

    monkeypatch.setattr(biquad, "close_loop", close_loop)


def test_write_notes_the_chosen_units(monkeypatch, tmp_path):
    fake_noise(monkeypatch, lambda units, corner: 100e-6 if units >= 4 else 140e-6)
    fake_loop(monkeypatch, 1.0)
    out = tmp_path / "biquad.spice"
    design, _ = biquad.write(without_capacitance(tmp_path), out, workdir=tmp_path / "sizing")
    assert design.capacitor_units == 4
    text = out.read_text()
    assert "* C chosen from the noise and area rows: 4 units, box 35,575 um2 with conveyors of 4,500, 5,500 um2\n" in text
    assert text.count("sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21") == 2 * 4 + equations.LEAD_UNITS


def test_write_refuses_a_closed_loop_design_over_the_area_row(monkeypatch, tmp_path):
    # resistor units ten times as long push the floor of the chosen 12 units from 33,092 um2 over the row
    fake_noise(monkeypatch, lambda units, corner: 100e-6 if units >= 12 else 140e-6)
    fake_loop(monkeypatch, 10.0)
    with pytest.raises(biquad.BiquadError, match=r"^row area: the closed-loop design's box is [\d,]+ um2, over 40,000 um2$"):
        biquad.write(without_capacitance(tmp_path), tmp_path / "biquad.spice", workdir=tmp_path / "sizing")
    assert not (tmp_path / "biquad.spice").exists()


# the noise model on real candidates, one to two minutes of ngspice each

def test_committed_point_with_the_budgets(tmp_path):
    spec = specification.load(without_capacitance(tmp_path))
    lines = []
    chosen, design, found, plan = biquad.choose_units(spec, BUDGETS, tmp_path, lines.append)
    assert design.capacitor_units == 15
    assert max(found.values()) <= TARGET and plan["box"] <= equations.AREA_ROW
    # fourteen units keep less than the margin at ff_hot_high
    assert re.fullmatch(r"14 units: .*ff_hot_high 13[5-9]\.\d uVrms, box [\d,]+ um2", lines[-2])


def test_own_point_meets_the_margin(tmp_path):
    spec = specification.load(OWN_POINT)
    chosen, design, found, plan = biquad.choose_units(spec, BUDGETS, tmp_path, lambda line: None)
    assert design.capacitor_units == 16
    assert max(found.values()) <= TARGET and plan["box"] <= equations.AREA_ROW
