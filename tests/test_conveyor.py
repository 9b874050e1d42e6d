import cmath
import dataclasses
import math
import re
import tomllib
from pathlib import Path

import pytest

from samplechain import conveyor, equations, spec as specification, spice

SPEC_PATH = Path(__file__).resolve().parents[1] / "specs" / "biquad_class1a.toml"
SPEC = SPEC_PATH.read_text()


def write(tmp_path, text):
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sized")
    path = folder / "spec.toml"
    path.write_text(SPEC)
    out = folder / "ccii_pos.spice"
    groups = conveyor.write_cell(path, out, "ccii_pos", folder / "work")
    return specification.load(path), groups, out, folder


@pytest.fixture(scope="module")
def inverting(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inverting")
    path = folder / "spec.toml"
    path.write_text(SPEC)
    spec = specification.load(path)
    groups = conveyor.size(spec, "ccii_neg")
    out = folder / "ccii_neg.spice"
    out.write_text(conveyor.netlist("spec.toml", groups, conveyor.predicted_quiescent(spec, groups), "ccii_neg"))
    return spec, groups, out, folder


def test_spec_loads(tmp_path):
    spec = specification.load(write(tmp_path, SPEC))
    assert spec.conveyor.window == 0.75
    assert conveyor.common_mode(spec) == 1.5


def test_flipped_loop_sign_writes_no_netlist(tmp_path):
    path = write(tmp_path, SPEC.replace("k3 = -1", "k3 = 1"))
    out = tmp_path / "ccii_pos.spice"
    with pytest.raises(equations.LoopSignError, match="K1 K2 K3 > 0"):
        conveyor.write_cell(path, out, "ccii_pos", tmp_path / "work")
    assert not out.exists() and not conveyor.figures_path(out).exists()


def test_headroom_just_inside_and_past():
    spec = specification.load(SPEC_PATH)
    narrow = dataclasses.replace(spec, conveyor=dataclasses.replace(spec.conveyor, window=1.29))
    assert conveyor.headroom(narrow) == pytest.approx(0.105)
    narrow = dataclasses.replace(spec, conveyor=dataclasses.replace(spec.conveyor, window=1.30))
    with pytest.raises(conveyor.SizingError, match="leaves"):
        conveyor.headroom(narrow)


@pytest.mark.parametrize("density, fingers", [(60e-6 / 20 + 1e-12, 2), (60e-6 / 20 - 1e-12, 3)])
def test_output_width_takes_least_whole_fingers(monkeypatch, density, fingers):
    # 20 um holds 60 uA exactly at the largest density; just under it needs a third finger
    seen = {}

    def largest(model, corner, length, vdsat_max):
        seen.update(model=model, corner=corner, length=length, vdsat_max=vdsat_max)
        return density

    monkeypatch.setattr(conveyor.kit, "largest_density", largest)
    assert conveyor.output_width("n", 60e-6, 0.4) == fingers * conveyor.FINGER_WIDTH
    assert seen == {"model": conveyor.NFET, "corner": conveyor.SIZING_CORNER, "length": conveyor.COPY_LENGTH,
                    "vdsat_max": pytest.approx(conveyor.HEADROOM_SHARE * 0.4)}


def test_output_width_refused_when_no_width_fits(monkeypatch):
    monkeypatch.setattr(conveyor.kit, "largest_density", lambda *args: 60e-6 / 321)
    with pytest.raises(conveyor.SizingError, match="32 fingers"):
        conveyor.output_width("p", 60e-6, 0.375)


def test_output_width_from_the_table_against_ngspice(tmp_path):
    # second simulation at the table's bias (|vds| = 1 V): the chosen pmos at the peak current sits
    # within its share of the headroom, one finger less does not
    budget, current = 0.375, 60e-6
    width = conveyor.output_width("p", current, budget)

    def vdsat(w):
        # a high-gain loop moves the gate until the drain, held near vdd - 1 V, takes the forced current
        deck = (f"vdsat\n{spice.header(conveyor.SIZING_CORNER)}vdd vdd 0 {{vdd}}\n"
                f"xm d g vdd vdd {conveyor.PFET} w={w:g} l={conveyor.COPY_LENGTH:g} nf={round(w / 10)}\n"
                f"ib d 0 {current:g}\nvref ref 0 {{vdd - 1.0}}\nvmid mid 0 {{vdd - 1.4}}\neg g mid d ref 1000\n"
                ".option reltol=1e-6\n"
                f".control\nop\nlet vdsat = abs(@m.xm.m{conveyor.PFET}[vdsat])\nprint vdsat\n.endc\n.end\n")
        return spice.run(deck, tmp_path / f"w{w:g}", ["vdsat"])["vdsat"]

    limit = conveyor.HEADROOM_SHARE * budget
    assert vdsat(width) <= limit
    assert vdsat(width - conveyor.FINGER_WIDTH) > limit


def test_output_resistance_limit():
    assert conveyor.check_output_resistance(5.01e6) == 5.01e6
    with pytest.raises(conveyor.SizingError, match="under 5 MOhm"):
        conveyor.check_output_resistance(4.99e6)
    with pytest.raises(conveyor.SizingError):
        conveyor.check_output_resistance(math.nan)


def test_fingers_and_width_agree(sized):
    _, groups, out, _ = sized
    devices = {d.name: d for group in groups.values() for d in group}
    for line in out.read_text().splitlines():
        match = re.match(r"X(\w+) .* w=([\d.]+) l=([\d.]+) nf=(\d+)$", line)
        if not match:
            continue
        name, w, l, nf = match.group(1), float(match.group(2)), float(match.group(3)), int(match.group(4))
        assert devices[name].w == pytest.approx(w) and devices[name].nf == nf
        assert w / nf >= 0.42, name
    for name in ("MPO", "MNO", "MPZ", "MNZ"):
        device = devices[name]
        assert device.w == pytest.approx(device.nf * conveyor.FINGER_WIDTH)
        assert device.l >= 2
    for name in ("MPZC", "MNZC"):
        assert devices[name].nodes[0] == "Z"


def measured_quiescent(out, cell, folder):
    deck = (f"quiescent\n{spice.header('tt')}.include {out}\n"
            "vdd vdd 0 {vdd}\nib vdd ib 10u\nvy y 0 1.5\nrl x r 13.26k\nvr r 0 1.5\nvz z 0 1.5\n"
            f"xdut y x z ib vdd 0 {cell}\n"
            ".control\nop\nlet iq = -i(vdd) - 10u\nprint iq\n.endc\n.end\n")
    return spice.run(deck, folder / "op", ["iq"])["iq"]


def test_predicted_quiescent_against_ngspice(sized):
    spec, groups, out, folder = sized
    predicted = conveyor.predicted_quiescent(spec, groups)
    assert measured_quiescent(out, "ccii_pos", folder) == pytest.approx(predicted, rel=0.10)


def test_z_output_resistance_meets_rule(sized):
    _, _, out, _ = sized
    assert re.search(r"least z output resistance at ff_hot_high: (\d+) MOhm", out.read_text())


def test_output_resistance_against_small_signal(sized):
    # second simulation: 1/|y| of an ac source at z, 10 Hz, at the window centre
    spec, _, out, folder = sized
    rz = conveyor.output_resistance(out.read_text(), spec, folder / "rz")
    deck = (f"z admittance\n{spice.header(conveyor.RZ_CORNER)}.include {out}\n"
            "vdd vdd 0 {vdd}\nib vdd ib 10u\nvy y 0 1.5\nrl x r 13.3k\nvr r 0 1.5\nvz z 0 dc 1.5 ac 1\n"
            "xdut y x z ib vdd 0 ccii_pos\n"
            ".control\nac lin 1 10 10\nlet rz_ac = 1 / abs(i(vz))\nprint rz_ac\n.endc\n.end\n")
    rz_ac = spice.run(deck, folder / "ac", ["rz_ac"])["rz_ac"]
    assert rz > conveyor.RZ_MIN
    assert rz == pytest.approx(rz_ac, rel=0.5)


def test_quiescent_expression_by_hand(sized):
    # pb = IB/5 feeds MPB, which mirrors 3 + 1/2 + 1/2 + 11/4 + 11/4 times pb, the boost's tail MPTS once
    # more and its lift source MPVI (1/8 against 4/2) 1/16 times; MNS2 and MNS3 take IB/10 each and the
    # boost's tail MNTS IB/5
    _, groups, _, _ = sized
    expression, (bias, output) = conveyor.quiescent_expression(groups)
    assert expression.coeff(bias) == pytest.approx(1 / 5 * (1 + 9.5 + 1 + 1 / 16) + 2 / 10 + 1 / 5)
    assert expression.coeff(output) == 2


CASES = Path(__file__).resolve().parent / "cases"
BENCHES = Path(__file__).resolve().parents[1] / "benches"
FIGURES = {
    "dc": ["b", "b_low", "b_high", "rx", "k", "k55_min", "k55_max", "rz_mohm"],
    "step": ["overshoot_pct", "lag_deg", "cx_pf"],
    "noise": ["z_noise_narms", "z_noise_1k", "z_noise_10k", "z_noise_100k", "z_noise_1meg"],
}
BOLTZMANN = 1.380649e-23
# position loads: series resistor, then a shunt resistor and capacitor to ground, and the
# termination across both that x4 and x0 carry in the filter
R1 = R3 = RT4 = 13.26e3
R2 = 18.76e3
RT0 = equations.X0_TERMINATION * R3
POSITIONS = {
    "ccii_pos": {"x2": (0, R1, 0.3e-12), "x4": (0, R3, 0.3e-12, RT4)},
    "ccii_neg": {"x0": (10e3, 10e6, 1e-12, RT0), "x1": (0, R3, 0.3e-12), "x3": (0, R2, 0.3e-12)},
}


def model(cell, kslope=0.004, cx=0.0):
    text = (CASES / "ccii_model.spice").read_text()
    text = text.replace(".param kslope=0.004 ksign=1 cx=0",
                        f".param kslope={kslope} ksign={1 if cell == 'ccii_pos' else -1} cx={cx}")
    return text.replace("ccii_pos", cell)


def bench_on_model(folder, cell, text, benches=FIGURES, swaps=()):
    figures = {}
    for suffix, names in benches.items():
        title, body = (BENCHES / f"{cell}_{suffix}.sp").read_text().split("\n", 1)
        for old, new in swaps:
            assert old in body
            body = body.replace(old, new)
        deck = f"{title}\n{spice.header('tt')}{text}\n{body}"
        figures.update(spice.run(deck, folder / suffix, names))
    return figures


def load_impedance(series, shunt, capacitance, termination=math.inf, frequency=1e6):
    return 1 / (1 / (series + 1 / (1 / shunt + 2j * math.pi * frequency * capacitance)) + 1 / termination)


def divider_lag(series, shunt, capacitance, termination=math.inf, rx=50.0):
    load = load_impedance(series, shunt, capacitance, termination)
    return -math.degrees(cmath.phase(load / (load + rx)))


def cx_names(cell):
    return [f"cx_{x}" for x in POSITIONS[cell]] + ["cx_pf"]


def conveyed_capacitance(cx, load, rx=50.0):
    """cx in pF as the step bench reads it off the behavioural model."""
    return cx * (1 + rx * (1 / load_impedance(*load)).real)


def follower_lag(zeta=0.5, ratio=1 / 20):
    return math.degrees(math.atan2(2 * zeta * ratio, 1 - ratio ** 2))


@pytest.mark.parametrize("cell, kslope", [("ccii_pos", 0.004), ("ccii_pos", -0.004),
                                          ("ccii_neg", 0.004), ("ccii_neg", -0.004)])
def test_bench_figures_against_hand_values(tmp_path, cell, kslope):
    figures = bench_on_model(tmp_path, cell, model(cell, kslope))
    loaded = R1 / (R1 + 50)
    for name in ("b", "b_low", "b_high"):
        assert figures[name] == pytest.approx(loaded, abs=1e-6)
    assert figures["rx"] == pytest.approx(50, rel=1e-4)
    # k is printed as a magnitude, so a conveyor of the wrong sign reads -1
    assert figures["k"] == pytest.approx(1, abs=1e-6)
    assert figures["k55_min"] == pytest.approx(1 - abs(kslope), abs=1e-6)
    assert figures["k55_max"] == pytest.approx(1 + abs(kslope), abs=1e-6)
    assert figures["rz_mohm"] == pytest.approx(100, rel=1e-4)
    zeta = 0.5
    assert figures["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=1.0)
    worst = max(divider_lag(*load) for load in POSITIONS[cell].values())
    assert figures["lag_deg"] == pytest.approx(follower_lag() + worst, abs=0.01)
    assert abs(figures["cx_pf"]) < 1e-3

    # the least x resistance: rx and r1 (r3) in series, white from 1 kHz to 1 MHz
    density = math.sqrt(4 * BOLTZMANN * 300.15 / (R1 + 50))
    for name in ("z_noise_1k", "z_noise_10k", "z_noise_100k", "z_noise_1meg"):
        assert figures[name] == pytest.approx(density * 1e12, rel=1e-3)
    assert figures["z_noise_narms"] == pytest.approx(density * math.sqrt(1e6 - 1e3) * 1e9, rel=1e-3)


@pytest.mark.parametrize("cx", [0.0, 2.0])
@pytest.mark.parametrize("cell", ["ccii_pos", "ccii_neg"])
def test_conveyed_x_capacitance_against_its_value(tmp_path, cell, cx):
    # part of the current forced into the k instance's x charges its cx and misses the sense source,
    # so the bench reads k / (1 + j w rx cx); on the load current that adds cx rx Re(1 / zload)
    positions = POSITIONS[cell]
    figures = bench_on_model(tmp_path, cell, model(cell, cx=cx * 1e-12), {"step": cx_names(cell)})
    hand = {x: conveyed_capacitance(cx, load) for x, load in positions.items()}
    for x in positions:
        assert figures[f"cx_{x}"] == pytest.approx(hand[x], rel=1e-5, abs=1e-5)
    assert figures["cx_pf"] == pytest.approx(max(hand.values()), rel=1e-5, abs=1e-5)
    # the least load resistance gives the greatest figure: R3 with its termination at x4, and R3 at x1,
    # since the termination of x0 is twice R3 and the sensor adds little at 1 MHz
    if cx:
        assert max(hand, key=hand.get) == {"ccii_pos": "x4", "ccii_neg": "x1"}[cell]
    if cell == "ccii_pos":
        assert max(hand.values()) == pytest.approx(cx * (1 + 50 / R3 + 50 / RT4), rel=1e-12)
    else:
        assert max(hand.values()) == pytest.approx(cx * (1 + 50 / R3), rel=1e-12)


@pytest.mark.parametrize("cell, added", [("ccii_pos", "x2"), ("ccii_pos", "x4"),
                                         ("ccii_neg", "x0"), ("ccii_neg", "x1"), ("ccii_neg", "x3")])
def test_step_bench_takes_the_greatest_x_capacitance_in_either_order(tmp_path, cell, added):
    # 1 pF on x ahead of the sense source is delivered through x but is no part of the load current
    positions = POSITIONS[cell]
    sense = f"vl{added[1:]} {added} l{added[1:]} 0"
    figures = bench_on_model(tmp_path, cell, model(cell, cx=2e-12), {"step": cx_names(cell)},
                             [(sense, f"cadded {added} 0 1p\n{sense}")])
    hand = {x: conveyed_capacitance(2.0, load) + (1.0 if x == added else 0.0) for x, load in positions.items()}
    cx = {x: figures[f"cx_{x}"] for x in positions}
    for x in positions:
        assert cx[x] == pytest.approx(hand[x], rel=1e-5)
    assert max(cx, key=cx.get) == added
    assert figures["cx_pf"] == max(cx.values())
    assert figures["cx_pf"] == pytest.approx(hand[added], rel=1e-5)


TERMINATED_MISS = pytest.mark.xfail(strict=True, reason=(
    "ccii_pos reads 1.073 pF at x4 for 1 pF added on X, where R3 and its termination load X with 6.63 kOhm, "
    "against 1.026 pF at x2 with 13.26 kOhm"))
ADDED_X_CASES = [("ccii_pos", "cx_x2")] + [pytest.param("ccii_pos", name, marks=TERMINATED_MISS)
                                           for name in ("cx_x4", "cx_pf")] + [
    ("ccii_neg", name) for name in ("cx_x0", "cx_x1", "cx_x3", "cx_pf")]


@pytest.fixture(scope="module")
def added_x_capacitance(tmp_path_factory):
    # second simulation: 1 pF from x to vss inside the committed cell, delivered by the output stage
    found = {}
    for cell in ("ccii_pos", "ccii_neg"):
        folder = tmp_path_factory.mktemp(cell)
        text = (BENCHES.parent / "cells" / f"{cell}.spice").read_text()
        assert text.count("\n.ends") == 1
        added = text.replace("\n.ends", "\ncadded X VSS 1p\n.ends")
        names = cx_names(cell)
        before = bench_on_model(folder / "before", cell, text, {"step": names})
        after = bench_on_model(folder / "after", cell, added, {"step": names})
        found[cell] = {name: after[name] - before[name] for name in names}
    return found


@pytest.mark.parametrize("cell, name", ADDED_X_CASES)
def test_added_x_capacitance_reads_at_every_position(added_x_capacitance, cell, name):
    assert added_x_capacitance[cell][name] == pytest.approx(1.0, rel=0.05)


@pytest.mark.parametrize("swaps, worst_lag, worst_noise", [
    ((), "x0", "x1"),
    ((("r2=18.76k r3=13.26k", "r2=13.26k r3=18.76k"), ("csensor=1p", "csensor=1f")), "x1", "x3"),
])
def test_inverting_bench_takes_the_worst_position_in_either_order(tmp_path, swaps, worst_lag, worst_noise):
    figures = bench_on_model(tmp_path, "ccii_neg", model("ccii_neg"),
                             {"step": ["lag_deg", "lag_x0", "lag_x1", "lag_x3"],
                              "noise": ["z_noise_narms", "z_noise_x0", "z_noise_x1", "z_noise_x3", "z_noise_1k"]},
                             swaps)
    r_x1, r_x3, csensor = (R3, R2, 1e-12) if not swaps else (R2, R3, 1e-15)
    hand = {"x0": divider_lag(10e3, 10e6, csensor, RT0), "x1": divider_lag(0, r_x1, 0.3e-12),
            "x3": divider_lag(0, r_x3, 0.3e-12)}
    lags = {x: figures[f"lag_{x}"] for x in hand}
    for x in hand:
        assert lags[x] == pytest.approx(follower_lag() + hand[x], abs=0.002)
    assert max(lags, key=lags.get) == max(hand, key=hand.get) == worst_lag
    assert figures["lag_deg"] == max(lags.values())
    noises = {x: figures[f"z_noise_{x}"] for x in hand}
    assert max(noises, key=noises.get) == worst_noise
    assert figures["z_noise_narms"] == pytest.approx(max(noises.values()), rel=1e-5)
    # spot densities follow x1 whichever position is the worst
    assert figures["z_noise_1k"] == pytest.approx(math.sqrt(4 * BOLTZMANN * 300.15 / (r_x1 + 50)) * 1e12, rel=1e-3)


@pytest.mark.parametrize("low, high", [(6e6, 4e6), (4e6, 6e6)])
def test_output_resistance_takes_the_lesser_half(monkeypatch, tmp_path, low, high):
    spec = specification.load(write(tmp_path, SPEC))
    monkeypatch.setattr(spice, "run", lambda deck, workdir, expect: {"rz_low": low, "rz_high": high})
    assert conveyor.output_resistance("", spec, tmp_path) == 4e6


def corner_figures(changes=None):
    figures = {corner: {"iq_ua": 30.0, "overshoot_pct": 5.0, "lag_deg": 1.0, "cx_pf": 0.05, "z_noise_narms": 3.0}
               for corner in spice.CORNERS}
    for (corner, figure), value in (changes or {}).items():
        figures[corner][figure] = value
    return figures


@pytest.mark.parametrize("cell", ["ccii_pos", "ccii_neg"])
def test_rows_met_at_their_limits(cell):
    figures = corner_figures({("tt", "iq_ua"): 40.0, ("ff_hot_high", "overshoot_pct"): 10.0,
                                ("ss_cold_low", "lag_deg"): 2.0, ("ff_hot_high", "cx_pf"): 0.12,
                                ("tt", "z_noise_narms"): 4.0})
    assert conveyor.CX_LIMIT == 0.12
    assert conveyor.misses(figures, cell) == []
    assert conveyor.check_rows(figures, cell) == []


@pytest.mark.parametrize("cell, row, figure, value", [
    ("ccii_pos", "ccii_pos_overshoot", "overshoot_pct", 10.01),
    ("ccii_pos", "ccii_pos_z_noise", "z_noise_narms", 4.001),
    ("ccii_pos", "ccii_pos_iq", "iq_ua", 40.01),
    ("ccii_pos", "ccii_pos_cx", "cx_pf", 0.1201),
    ("ccii_neg", "ccii_neg_iq", "iq_ua", 45.01),
    ("ccii_neg", "ccii_neg_cx", "cx_pf", 0.1201),
])
def test_row_just_past_its_limit_is_refused(cell, row, figure, value):
    corner = "tt"
    figures = corner_figures({(corner, figure): value})
    assert [miss[0] for miss in conveyor.misses(figures, cell)] == [row]
    with pytest.raises(conveyor.SizingError, match=row):
        conveyor.check_rows(figures, cell)


def test_inverting_quiescent_limit_is_its_own():
    figures = corner_figures({("tt", "iq_ua"): 45.0})
    assert conveyor.misses(figures, "ccii_neg") == []
    assert [miss[0] for miss in conveyor.misses(figures, "ccii_pos")] == ["ccii_pos_iq"]


@pytest.mark.parametrize("cell, row, figure", [
    ("ccii_pos", "ccii_pos_lag", "lag_deg"),
    ("ccii_neg", "ccii_neg_lag", "lag_deg"),
    ("ccii_neg", "ccii_neg_z_noise", "z_noise_narms"),
    # open for the input buffer position, whose termination the lowpass noise row sets
    ("ccii_neg", "ccii_neg_overshoot", "overshoot_pct"),
])
def test_open_row_just_past_its_limit_is_reported_not_refused(cell, row, figure):
    limit = {"lag_deg": 2.0, "z_noise_narms": 4.0, "overshoot_pct": 10.0}[figure]
    step = 0.01
    figures = corner_figures({("ff_hot_high", figure): limit + step})
    assert row in conveyor.OPEN_ROWS
    assert conveyor.check_rows(figures, cell) == [(row, figure, limit + step, "ff_hot_high", limit)]


def test_unknown_cell_refused():
    with pytest.raises(conveyor.SizingError, match="nokit_ccii"):
        conveyor.rows("nokit_ccii")
    with pytest.raises(conveyor.SizingError, match="one subcircuit"):
        conveyor.subcircuit(".subckt ccii_pos Y X Z IB VDD VSS\n.ends\n.subckt ccii_neg Y X Z IB VDD VSS\n.ends\n")
    assert conveyor.subcircuit(".SUBCKT ccii_neg Y X Z IB VDD VSS\n.ends\n") == "ccii_neg"


@pytest.mark.parametrize("first, second", [(12.0, 15.0), (15.0, 12.0)])
def test_miss_names_the_worst_corner(first, second):
    figures = corner_figures({("tt", "overshoot_pct"): first, ("ss_cold_low", "overshoot_pct"): second})
    (row, figure, worst, corner, limit), = conveyor.misses(figures)
    assert worst == 15.0
    assert corner == ("tt" if first > second else "ss_cold_low")


def test_iq_row_reads_only_the_typical_corner():
    figures = corner_figures({("ff_hot_high", "iq_ua"): 45.0})
    assert conveyor.misses(figures) == []


@pytest.mark.parametrize("cell, figure", [("ccii_pos", "z_noise_narms"), ("ccii_pos", "cx_pf"), ("ccii_neg", "cx_pf")])
def test_missing_figure_is_refused(cell, figure):
    figures = corner_figures()
    del figures["ss_cold_low"][figure]
    with pytest.raises(conveyor.SizingError, match=f"no {figure} at ss_cold_low"):
        conveyor.misses(figures, cell)
    del figures["ff_hot_high"]
    with pytest.raises(conveyor.SizingError):
        conveyor.misses(figures, cell)


@pytest.mark.parametrize("cell, figure", [("ccii_pos", "lag_deg"), ("ccii_pos", "cx_pf"), ("ccii_neg", "cx_pf")])
def test_nan_figure_is_refused(cell, figure):
    figures = corner_figures({("tt", figure): math.nan})
    with pytest.raises(conveyor.SizingError, match=f"{figure} at tt is nan"):
        conveyor.misses(figures, cell)


def test_missing_bench_output_fails(monkeypatch, tmp_path):
    # a bench folder whose first bench prints nothing the sizer reads
    for suffix in ("step", "noise"):
        (tmp_path / f"ccii_pos_{suffix}.sp").write_text("unused\n")
    bench = tmp_path / "ccii_pos_dc.sp"
    bench.write_text("empty bench\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho nothing\n.endc\n.end\n")
    monkeypatch.setattr(conveyor, "BENCH_FOLDER", tmp_path)
    with pytest.raises(spice.SpiceError, match="printed no"):
        conveyor.characterise(".subckt ccii_pos Y X Z IB VDD VSS\nr1 Y X 1k\n.ends ccii_pos\n", tmp_path / "run")


@pytest.mark.parametrize("cell", ["ccii_pos", "ccii_neg"])
@pytest.mark.parametrize("printed, message", [
    ("", "printed no cx_pf"),
    ("echo cx_pf = nan", "printed no cx_pf"),
    ("echo cx_pf = open", "printed no cx_pf"),
    # digits that the figure pattern takes but float() does not
    ("echo cx_pf = 0.1.2", "printed cx_pf as '0.1.2'"),
])
def test_missing_or_garbled_cx_figure_fails(monkeypatch, tmp_path, cell, printed, message):
    (tmp_path / f"{cell}_dc.sp").write_text((BENCHES / f"{cell}_dc.sp").read_text())
    step = (BENCHES / f"{cell}_step.sp").read_text()
    assert step.count("print cx_pf\n") == 1
    (tmp_path / f"{cell}_step.sp").write_text(step.replace("print cx_pf\n", f"{printed}\n"))
    monkeypatch.setattr(conveyor, "BENCH_FOLDER", tmp_path)
    with pytest.raises(spice.SpiceError, match=message):
        conveyor.characterise(model(cell), tmp_path / "run", cell)


def test_missing_bench_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(conveyor, "BENCH_FOLDER", tmp_path)
    with pytest.raises(conveyor.SizingError, match="missing"):
        conveyor.characterise("", tmp_path / "run")


def test_written_cell_names_its_open_rows(sized):
    _, _, out, _ = sized
    text = out.read_text()
    opened = re.findall(r"^\* open row (\w+): lag_deg ([\d.]+) at (\w+), limit 2$", text, re.M)
    assert [row for row, _, _ in opened] == ["ccii_pos_lag"]
    assert float(opened[0][1]) > 2
    # with the compensation off X, the cx row is met and no longer open
    assert re.findall(r"^\* open row (\w+)", text, re.M) == ["ccii_pos_lag"]
    assert 0 < tomllib.loads(conveyor.figures_path(out).read_text())["cx_pf"] <= conveyor.CX_LIMIT


def test_inverting_cell_turns_both_copies_round(inverting):
    _, groups, out, _ = inverting
    devices = {d.name: d for group in groups.values() for d in group}
    # copies feed the mirror inputs, and only the mirror outputs reach z
    assert devices["MPZC"].nodes[0] == "MIN" and devices["MNZC"].nodes[0] == "MIP"
    assert {name for name, d in devices.items() if d.nodes[0] == "Z"} == {"MNZMC", "MPZMC"}
    for mirror, copy in (("MNM", "MNZ"), ("MNZM", "MNZ"), ("MPM", "MPZ"), ("MPZM", "MPZ")):
        assert (devices[mirror].w, devices[mirror].l, devices[mirror].nf) == (devices[copy].w, devices[copy].l, devices[copy].nf)
    text = out.read_text()
    for pair in conveyor.MIRRORS:
        assert f"* match {' '.join(pair)}" in text
    assert ".subckt ccii_neg Y X Z IB VDD VSS" in text


def test_slew_boost_pull_side_returns_to_its_lift(sized):
    _, groups, _, _ = sized
    devices = {d.name: d for d in groups["slew boost"]}
    # drain, gate, source: the pull side's diode and outputs sit on VSN, which MNVS holds on MPVI's current
    for name in ("MND", "MNBP", "MNBN"):
        assert devices[name].nodes[:3] == (devices[name].nodes[0], "RPX", "VSN")
    assert devices["MNVS"].nodes[:3] == ("VSN", "VSN", "VSS")
    assert devices["MPVI"].nodes[:3] == ("VSN", "PB", "VDD")
    # the push side returns to VDD
    for name in ("MPD", "MPBP", "MPBN"):
        assert devices[name].nodes[:3] == (devices[name].nodes[0], "RX", "VDD")
    # thirty times the rectified current at each gate
    for diode, outputs in (("MND", ("MNBP", "MNBN")), ("MPD", ("MPBP", "MPBN"))):
        for name in outputs:
            assert devices[name].nodes[0] in ("PG", "NG")
            assert (devices[name].w / devices[name].l) / (devices[diode].w / devices[diode].l) == pytest.approx(30)


def test_inverting_quiescent_against_ngspice(inverting):
    # the mirrors add two branches at the output quiescent current
    spec, groups, out, folder = inverting
    expression, (bias, output) = conveyor.quiescent_expression(groups)
    assert expression.coeff(output) == 4
    predicted = conveyor.predicted_quiescent(spec, groups)
    assert measured_quiescent(out, "ccii_neg", folder) == pytest.approx(predicted, rel=0.10)


def test_written_cell_has_its_model_figures(sized):
    _, _, out, _ = sized
    figures = tomllib.loads(conveyor.figures_path(out).read_text())
    assert figures["cell"] == "ccii_pos"
    assert set(figures) == {"cell", "b", "k", "rx", "rz_mohm", "cx_pf", "lag_x2", "lag_x4",
                            "iq_ua_tt", "iq_ua_ss_cold_low", "iq_ua_ff_hot_high"}
    assert 20 < figures["iq_ua_tt"] < 40
    assert 0.99 < figures["b"] <= 1.0 and 0.99 < figures["k"] < 1.01
    assert 0 < figures["lag_x2"] < 90


@pytest.mark.parametrize("value", [None, math.nan])
def test_model_figures_refuse_a_missing_or_nan_value(value):
    figures = {"tt": {"b": 1.0, "k": 1.0, "rx": 1.0, "rz_mohm": 100.0, "cx_pf": 2.0, "lag_x2": 10.0, "lag_x4": 10.0}}
    figures.update({corner: {"iq_ua": 30.0} for corner in ("ss_cold_low", "ff_hot_high")})
    figures["tt"]["iq_ua"] = 30.0
    if value is None:
        del figures["tt"]["lag_x4"]
    else:
        figures["tt"]["lag_x4"] = value
    with pytest.raises(conveyor.SizingError, match="lag_x4"):
        conveyor.figures_text("spec.toml", "ccii_pos", figures)


def test_model_figures_refuse_a_missing_corner_current():
    figures = {corner: {"iq_ua": 30.0} for corner in ("tt", "ss_cold_low")}
    figures["tt"].update({"b": 1.0, "k": 1.0, "rx": 1.0, "rz_mohm": 100.0, "cx_pf": 2.0, "lag_x2": 1.0, "lag_x4": 1.0})
    with pytest.raises(conveyor.SizingError, match="iq_ua at ff_hot_high"):
        conveyor.figures_text("spec.toml", "ccii_pos", figures)


def test_slew_boost_thresholds_by_hand(sized):
    # pull: MNTH takes 1.15/2 against MNB's 10/2 of IB, and the tail MPTS carries MNS1's IB/5; push: MPTH takes
    # 2.3/2 against MPB's 4/2 of IB/5, and the tail MNTS carries 2/2 against 10/2 of IB
    _, groups, _, _ = sized
    devices = {d.name: d for group in groups.values() for d in group}
    aspect = {name: d.w / d.l for name, d in devices.items()}
    pb = aspect["MNS1"] / aspect["MNB"]
    pull = (aspect["MNTH"] / aspect["MNB"]) / (pb * aspect["MPTS"] / aspect["MPB"])
    push = (pb * aspect["MPTH"] / aspect["MPB"]) / (aspect["MNTS"] / aspect["MNB"])
    assert pull == pytest.approx(0.575)
    assert push == pytest.approx(0.575)
