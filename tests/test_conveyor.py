import math
import re
from pathlib import Path

import pytest

from samplechain import conveyor, spice

SPEC = """[filter]
f0_hz = 1.0e6
q = 0.707
vdd = 3.3
vdd_min = 3.0

[conveyor]
bias_current = 10e-6
window = 0.75
full_scale_current = 55e-6
output_quiescent_current = 5e-6
"""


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
    groups = conveyor.write_cell(path, out, folder / "work")
    return conveyor.load_spec(path), groups, out, folder


def test_spec_loads(tmp_path):
    spec = conveyor.load_spec(write(tmp_path, SPEC))
    assert spec["conveyor"]["window"] == 0.75
    assert conveyor.common_mode(spec) == 1.5


@pytest.mark.parametrize("change, message", [
    (("window = 0.75", "window = 0.75\nspare = 1"), "unknown key spare"),
    (("bias_current = 10e-6", "bias_current = \"10u\""), "bias_current must be a number"),
    (("bias_current = 10e-6", "bias_current = true"), "bias_current must be a number"),
    (("f0_hz = 1.0e6", "f0_hz = nan"), "f0_hz must be finite"),
    (("f0_hz = 1.0e6", "f0_hz = inf"), "f0_hz must be finite"),
    (("q = 0.707", "q = 0"), "q must be finite and above zero"),
    (("q = 0.707", "q = -0.707"), "q must be finite and above zero"),
    (("[conveyor]", "[buffer]"), r"\[conveyor\] is missing"),
    (("window = 0.75", "window = "), "spec.toml"),
])
def test_spec_refused(tmp_path, change, message):
    with pytest.raises(conveyor.SizingError, match=message):
        conveyor.load_spec(write(tmp_path, SPEC.replace(*change)))


def test_missing_spec_refused(tmp_path):
    with pytest.raises(conveyor.SizingError, match="no such specification"):
        conveyor.load_spec(tmp_path / "absent.toml")


def test_headroom_just_inside_and_past():
    spec = {"filter": {"vdd_min": 3.0}, "conveyor": {"window": 1.29}}
    assert conveyor.headroom(spec) == pytest.approx(0.105)
    spec["conveyor"]["window"] = 1.30
    with pytest.raises(conveyor.SizingError, match="leaves"):
        conveyor.headroom(spec)


def test_output_width_takes_first_width_within_share(monkeypatch, tmp_path):
    budget = 0.4
    limit = conveyor.HEADROOM_SHARE * budget
    # 1 finger just past the share, 2 fingers just inside
    table = {10.0: limit + 1e-4, 20.0: limit - 1e-4, 30.0: limit - 0.05}
    monkeypatch.setattr(conveyor, "saturation_voltage", lambda kind, w, l, i, wd: table[w])
    assert conveyor.output_width("n", 60e-6, budget, tmp_path) == 20.0


def test_output_width_refused_when_no_width_fits(monkeypatch, tmp_path):
    monkeypatch.setattr(conveyor, "saturation_voltage", lambda kind, w, l, i, wd: 1.0)
    with pytest.raises(conveyor.SizingError, match="32 fingers"):
        conveyor.output_width("p", 60e-6, 0.375, tmp_path)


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


def test_predicted_quiescent_against_ngspice(sized):
    spec, groups, out, folder = sized
    predicted = conveyor.predicted_quiescent(spec, groups)
    deck = (f"quiescent\n{spice.header('tt')}.include {out}\n"
            "vdd vdd 0 {vdd}\nib vdd ib 10u\nvy y 0 1.5\nrl x r 13.3k\nvr r 0 1.5\nvz z 0 1.5\n"
            "xdut y x z ib vdd 0 ccii_pos\n"
            ".control\nop\nlet iq = -i(vdd) - 10u\nprint iq\n.endc\n.end\n")
    measured = spice.run(deck, folder / "op", ["iq"])["iq"]
    assert measured == pytest.approx(predicted, rel=0.10)


def test_z_output_resistance_meets_rule(sized):
    _, _, out, _ = sized
    assert re.search(r"least z output resistance at ff_hot_high: (\d+) MOhm", out.read_text())


def test_saturation_voltage_against_overdrive(tmp_path):
    # second figure from the same kind of operating point: vgs - vth of the diode-connected device
    width, length, current = 30.0, 2.0, 60e-6
    vdsat = conveyor.saturation_voltage("n", width, length, current, tmp_path / "vdsat")
    model = conveyor.NFET
    deck = (f"overdrive\n{spice.header(conveyor.SIZING_CORNER)}vdd vdd 0 {{vdd}}\n"
            f"xm gate gate 0 0 {model} w={width:g} l={length:g} nf=3\nib 0 gate {current:g}\n"
            f".control\nop\nlet overdrive = v(gate) - @m.xm.m{model}[vth]\nprint overdrive\n.endc\n.end\n")
    overdrive = spice.run(deck, tmp_path / "vov", ["overdrive"])["overdrive"]
    assert 0.05 < vdsat < 0.4
    assert vdsat == pytest.approx(overdrive, rel=0.4)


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
    # pb = IB/5 feeds MPB, which mirrors 3 + 1/2 + 1/2 + 11/4 + 11/4 times pb; MNS2 and MNS3 take IB/10 each
    _, groups, _, _ = sized
    expression, (bias, output) = conveyor.quiescent_expression(groups)
    assert expression.coeff(bias) == pytest.approx(1 / 5 * (1 + 9.5) + 2 / 10)
    assert expression.coeff(output) == 2


CASES = Path(__file__).resolve().parent / "cases"
BENCHES = Path(__file__).resolve().parents[1] / "benches"
FIGURES = {
    "ccii": ["b", "b_low", "b_high", "rx", "k", "k55_min", "k55_max"],
    "ccii_step": ["overshoot_pct", "lag_deg"],
    "ccii_noise": ["z_noise_narms", "z_noise_1k", "z_noise_10k", "z_noise_100k", "z_noise_1meg"],
}
BOLTZMANN = 1.380649e-23


def bench_on_model(folder, kslope):
    model = (CASES / "ccii_model.spice").read_text().replace(".param kslope=0.004", f".param kslope={kslope}")
    figures = {}
    for bench, names in FIGURES.items():
        title, body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
        deck = f"{title}\n{spice.header('tt')}{model}\n{body}"
        figures.update(spice.run(deck, folder / bench, names))
    return figures


@pytest.mark.parametrize("kslope", [0.004, -0.004])
def test_bench_figures_against_hand_values(tmp_path, kslope):
    figures = bench_on_model(tmp_path, kslope)
    loaded = 13.3e3 / (13.3e3 + 50)
    for name in ("b", "b_low", "b_high"):
        assert figures[name] == pytest.approx(loaded, abs=1e-6)
    assert figures["rx"] == pytest.approx(50, rel=1e-4)
    assert figures["k"] == pytest.approx(1, abs=1e-6)
    # least and greatest over the z window, whichever end holds them
    assert figures["k55_min"] == pytest.approx(1 - abs(kslope), abs=1e-6)
    assert figures["k55_max"] == pytest.approx(1 + abs(kslope), abs=1e-6)
    zeta = 0.5
    assert figures["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=1.0)

    # second-order lag at 1 MHz plus the rx divider into 13.3 kOhm and 0.3 pF
    ratio = 1e6 / 20e6
    second_order = math.degrees(math.atan2(2 * zeta * ratio, 1 - ratio ** 2))
    divider = math.degrees(2 * math.pi * 1e6 * 0.3e-12 * (50 * 13.3e3 / (50 + 13.3e3)))
    assert figures["lag_deg"] == pytest.approx(second_order + divider, abs=0.01)

    # rx and the load in series: 4kT / (13.3k + 50), white from 1 kHz to 1 MHz
    density = math.sqrt(4 * BOLTZMANN * 300.15 / (13.3e3 + 50))
    for name in ("z_noise_1k", "z_noise_10k", "z_noise_100k", "z_noise_1meg"):
        assert figures[name] == pytest.approx(density * 1e12, rel=1e-3)
    assert figures["z_noise_narms"] == pytest.approx(density * math.sqrt(1e6 - 1e3) * 1e9, rel=1e-3)


@pytest.mark.parametrize("low, high", [(6e6, 4e6), (4e6, 6e6)])
def test_output_resistance_takes_the_lesser_half(monkeypatch, tmp_path, low, high):
    spec = conveyor.load_spec(write(tmp_path, SPEC))
    monkeypatch.setattr(spice, "run", lambda deck, workdir, expect: {"rz_low": low, "rz_high": high})
    assert conveyor.output_resistance("", spec, tmp_path) == 4e6


def corner_figures(changes=None):
    figures = {corner: {"iq_ua": 30.0, "overshoot_pct": 5.0, "lag_deg": 1.0, "z_noise_narms": 3.0}
               for corner in spice.CORNERS}
    for (corner, figure), value in (changes or {}).items():
        figures[corner][figure] = value
    return figures


def test_rows_met_at_their_limits():
    figures = corner_figures({("tt", "iq_ua"): 40.0, ("ff_hot_high", "overshoot_pct"): 10.0,
                                ("ss_cold_low", "lag_deg"): 2.0, ("tt", "z_noise_narms"): 4.0})
    assert conveyor.misses(figures) == []
    assert conveyor.check_rows(figures) == []


@pytest.mark.parametrize("row, figure, value", [
    ("ccii_pos_overshoot", "overshoot_pct", 10.01),
    ("ccii_pos_z_noise", "z_noise_narms", 4.001),
    ("ccii_pos_iq", "iq_ua", 40.01),
])
def test_row_just_past_its_limit_is_refused(row, figure, value):
    corner = "tt"
    figures = corner_figures({(corner, figure): value})
    assert [miss[0] for miss in conveyor.misses(figures)] == [row]
    with pytest.raises(conveyor.SizingError, match=row):
        conveyor.check_rows(figures)


def test_open_row_just_past_its_limit_is_reported_not_refused():
    figures = corner_figures({("ff_hot_high", "lag_deg"): 2.01})
    assert "ccii_pos_lag" in conveyor.OPEN_ROWS
    assert conveyor.check_rows(figures) == [("ccii_pos_lag", "lag_deg", 2.01, "ff_hot_high", 2.0)]


@pytest.mark.parametrize("first, second", [(12.0, 15.0), (15.0, 12.0)])
def test_miss_names_the_worst_corner(first, second):
    figures = corner_figures({("tt", "overshoot_pct"): first, ("ss_cold_low", "overshoot_pct"): second})
    (row, figure, worst, corner, limit), = conveyor.misses(figures)
    assert worst == 15.0
    assert corner == ("tt" if first > second else "ss_cold_low")


def test_iq_row_reads_only_the_typical_corner():
    figures = corner_figures({("ff_hot_high", "iq_ua"): 45.0})
    assert conveyor.misses(figures) == []


def test_missing_figure_is_refused():
    figures = corner_figures()
    del figures["ss_cold_low"]["z_noise_narms"]
    with pytest.raises(conveyor.SizingError, match="no z_noise_narms at ss_cold_low"):
        conveyor.misses(figures)
    del figures["ff_hot_high"]
    with pytest.raises(conveyor.SizingError):
        conveyor.misses(figures)


def test_nan_figure_is_refused():
    figures = corner_figures({("tt", "lag_deg"): math.nan})
    with pytest.raises(conveyor.SizingError, match="nan"):
        conveyor.misses(figures)


def test_missing_bench_output_fails(monkeypatch, tmp_path):
    # a bench folder whose first bench prints nothing the sizer reads
    bench = tmp_path / "ccii.sp"
    bench.write_text("empty bench\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho nothing\n.endc\n.end\n")
    monkeypatch.setattr(conveyor, "BENCH_FOLDER", tmp_path)
    with pytest.raises(spice.SpiceError, match="printed no"):
        conveyor.characterise(".subckt ccii_pos Y X Z IB VDD VSS\nr1 Y X 1k\n.ends ccii_pos\n", tmp_path / "run")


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
