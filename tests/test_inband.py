import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from samplechain import spice
from test_powerup import figures, refused, steps, wrdata_text
from test_tran import deck

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 0.99e6
START = 1e-6
END = START + 10 / FREQUENCY
WINDOW = (END + 20e-6, END + 30e-6)
NODES = ("lp", "bp", "hp")
VCM = 1.4999
# the normal state: each output a little off VCM
OFFSETS = {"lp": 0.0004, "bp": -0.0005, "hp": 0.0007}
# peak of each node in a linear burst of half full scale at tt
PEAKS = {"lp": 0.175, "bp": 0.25, "hp": 0.18}


def rows():
    table = tomllib.loads((ROOT / "signoff" / "biquad_class1a.toml").read_text())["spec"]
    return {entry["name"]: entry for entry in table if entry["name"].startswith("inband_")}


def row(name="inband_settle"):
    return rows()[name]


def linear_text(swings):
    """linear.dat as the deck's wrdata writes it: the frequency and the swing of each node, on one line."""
    return " ".join(f"{FREQUENCY:.8e} {swings[node]:.9e}" for node in NODES) + "\n"


def burst_folder(folder, extra=None, vcm=None, end=WINDOW[1] + 0.1e-6, start=0.0, longest=2e-9, peaks=PEAKS,
                 state="ac {v} {v} {v} {v}\ntran {v} {v} {v} {v}\n".format(v=1.5), linear=None):
    """A linear burst that rings out within a few us of its end; `extra` maps a node to a function of time added
    to it, `vcm` is a function of time added to VCM, and `linear` is the text of linear.dat (by default the
    burst's own swing)."""
    folder.mkdir(parents=True, exist_ok=True)
    time = steps(end, longest=longest, start=start)
    burst = (time >= START) & (time <= END)
    after = np.maximum(time - END, 0)
    reference = VCM + (vcm(time) if vcm else 0 * time)
    columns = []
    for node in NODES:
        values = reference + OFFSETS[node] + np.where(burst, peaks[node] * np.sin(2 * np.pi * FREQUENCY * (time - START)),
                                                      0)
        values = values + np.where(time > END, 0.1 * np.exp(-after / 0.3e-6) * np.sin(2 * np.pi * 1e6 * after), 0)
        if extra and node in extra:
            values = values + extra[node](time)
        columns.append(values)
    columns.append(reference)
    (folder / "inband.dat").write_text(wrdata_text(time, columns))
    if state is not None:
        (folder / "dc_state.dat").write_text("analysis lp bp hp vcm\n" + state)
    if linear is None:
        linear = linear_text({node: 2 * PEAKS[node] for node in NODES})
    if linear is not False:
        (folder / "linear.dat").write_text(linear)
    return folder


def post(folder):
    environment = dict(os.environ)
    environment.pop("PYTHONPATH", None)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "benches/inband_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def step(size, moment):
    return lambda time: np.where(time >= moment, size, 0.0)


# row

def test_rows_hold_every_corner():
    found = rows()
    assert set(found) == {"inband_settle"} | {f"inband_follow_{node}" for node in NODES}
    assert (found["inband_settle"]["figure"], found["inband_settle"]["max"]) == ("inband.settle_mv", 5)
    assert "min" not in found["inband_settle"]
    for node in NODES:
        entry = found[f"inband_follow_{node}"]
        assert (entry["figure"], entry["min"], entry["max"]) == (f"inband.follow_{node}", 0.67, 1.5)
    for entry in found.values():
        assert entry["cell"] == "biquad_class1a"
        assert "corners" not in entry


def test_bench_writes_the_columns_in_this_order():
    # the post script reads the columns by place
    lines = [line for line in (ROOT / "benches" / "inband.sp").read_text().splitlines() if line.startswith("wrdata")]
    assert lines == ["wrdata linear.dat " + " ".join(f"linear_{node}" for node in NODES),
                     "wrdata inband.dat " + " ".join(f"v({node})" for node in NODES) + " v(vcm)"]


# measurement

def test_settled_burst_passes(tmp_path):
    found = figures(post(burst_folder(tmp_path)))
    assert set(found) == {"settle_mv"} | {f"settle_mv_{node}" for node in NODES} \
        | {f"{node}_{figure}" for figure in ("vpp_burst", "vpp_linear") for node in NODES} \
        | {f"follow_{node}" for node in NODES}
    assert found["settle_mv"] < 1e-4
    for node in NODES:
        assert found[f"{node}_vpp_burst"] == pytest.approx(2 * PEAKS[node], rel=1e-3)
        assert found[f"follow_{node}"] == pytest.approx(1, rel=1e-3)


@pytest.mark.parametrize("node", NODES)
@pytest.mark.parametrize("ratio", [0.665, 0.675, 1.49, 1.51])
def test_follow_either_side_of_its_row(tmp_path, node, ratio):
    # the burst as before, against a prediction that makes its swing `ratio` times the linear one
    predicted = {other: 2 * PEAKS[other] for other in NODES}
    predicted[node] /= ratio
    found = figures(post(burst_folder(tmp_path, linear=linear_text(predicted))))
    assert found[f"follow_{node}"] == pytest.approx(ratio, rel=1e-3)
    assert found[f"{node}_vpp_linear"] == pytest.approx(predicted[node], rel=1e-6)
    entry = row(f"inband_follow_{node}")
    assert (entry["min"] <= found[f"follow_{node}"] <= entry["max"]) == (0.67 < ratio < 1.5)


def test_overswing_in_the_burst_fails_the_follow_row(tmp_path):
    # deliberate test input: the 0.79 MHz oscillation rides on the tone and triples the swing of HP
    ride = {"hp": lambda time: np.where((time >= START) & (time <= END),
                                        2 * PEAKS["hp"] * np.sin(2 * np.pi * 0.79e6 * (time - START)), 0)}
    found = figures(post(burst_folder(tmp_path, extra=ride)))
    assert found["follow_hp"] > row("inband_follow_hp")["max"]
    assert found["follow_lp"] == pytest.approx(1, rel=1e-3)


@pytest.mark.parametrize("node", NODES)
@pytest.mark.parametrize("departure", [4.9e-3, 5.1e-3])
def test_departure_either_side_of_the_row(tmp_path, node, departure):
    found = figures(post(burst_folder(tmp_path, extra={node: step(departure, WINDOW[0] + 1e-6)})))
    assert found["settle_mv"] == pytest.approx(departure * 1e3, rel=1e-5)
    assert found[f"settle_mv_{node}"] == found["settle_mv"]
    assert (found["settle_mv"] <= row()["max"]) == (departure < 5e-3)


@pytest.mark.parametrize("sizes", [(1e-3, 2e-3, 3e-3), (3e-3, 2e-3, 1e-3), (2e-3, 3e-3, -1e-3)])
def test_greatest_node_is_taken(tmp_path, sizes):
    extra = {node: step(size, WINDOW[0] + 2e-6) for node, size in zip(NODES, sizes)}
    found = figures(post(burst_folder(tmp_path, extra=extra)))
    for node, size in zip(NODES, sizes):
        assert found[f"settle_mv_{node}"] == pytest.approx(abs(size) * 1e3, rel=1e-5)
    assert found["settle_mv"] == pytest.approx(3, rel=1e-5)


def test_only_the_window_counts(tmp_path):
    # 50 mV before the window and after it count for nothing; inside it, even for 4 ns at its start, they count
    outside = {"lp": lambda time: np.where((time < WINDOW[0] - 0.1e-6) & (time > END + 1e-6), 0.05, 0)
               + np.where(time > WINDOW[1] + 0.02e-6, 0.05, 0)}
    assert figures(post(burst_folder(tmp_path / "outside", extra=outside)))["settle_mv"] < 1e-4
    early = {"bp": lambda time: np.where(time < WINDOW[0] + 4e-9, 0.05, 0) * (time > END + 1e-6)}
    assert figures(post(burst_folder(tmp_path / "early", extra=early)))["settle_mv"] == pytest.approx(50, rel=1e-5)


def test_exponential_tail_matches_its_closed_form(tmp_path):
    # 0.1 V left at the burst's end, decaying with 5 us: e^-4 of it at the window's start
    tail = {"hp": lambda time: np.where(time > END, 0.1 * np.exp(-(time - END) / 5e-6), 0)}
    found = figures(post(burst_folder(tmp_path, extra=tail)))
    assert found["settle_mv"] == pytest.approx(100 * math.exp(-4), rel=1e-4)


def test_departure_is_taken_against_vcm_and_the_operating_point(tmp_path):
    # VCM moves by 50 mV and every output with it, which is no departure, and the offsets at t = 0 are none
    found = figures(post(burst_folder(tmp_path, vcm=step(0.05, WINDOW[0] - 1e-6))))
    assert found["settle_mv"] < 1e-4
    # the same step on LP alone is one
    found = figures(post(burst_folder(tmp_path / "alone", extra={"lp": step(0.05, WINDOW[0] - 1e-6)})))
    assert found["settle_mv"] == pytest.approx(50, rel=1e-5)


def test_lasting_oscillation_fails_the_row(tmp_path):
    # deliberate test input: LP swings 2.6 V peak to peak at 0.8 MHz after the burst
    swing = {"lp": lambda time: np.where(time > END, 1.3 * np.sin(2 * np.pi * 0.8e6 * (time - END)), 0)}
    found = figures(post(burst_folder(tmp_path, extra=swing)))
    assert found["settle_mv"] == pytest.approx(1300, rel=1e-3)
    assert found["settle_mv"] > row()["max"]


# refusals

def test_missing_or_garbled_input_is_refused(tmp_path):
    refused(post(None), "SIGNOFF_DIR is not set")
    refused(post(burst_folder(tmp_path / "no_state", state=None)), "dc_state.dat: no such file")
    folder = burst_folder(tmp_path / "no_record")
    (folder / "inband.dat").unlink()
    refused(post(folder), "inband.dat: no such file")
    for name, column, text, pattern in (("garbled", 5, "1.5q-00", "1001: not a number"),
                                        ("nan", 7, "nan", "1001: value not finite")):
        folder = burst_folder(tmp_path / name)
        lines = (folder / "inband.dat").read_text().splitlines()
        fields = lines[1000].split()
        fields[column] = text
        lines[1000] = " ".join(fields)
        (folder / "inband.dat").write_text("\n".join(lines) + "\n")
        refused(post(folder), f"inband.dat:{pattern}")
    refused(post(burst_folder(tmp_path / "no_linear", linear=False)), "linear.dat: no such file")
    good = linear_text({"lp": 0.35, "bp": 0.5, "hp": 0.36})
    for name, text, pattern in (("linear_short", good.rsplit(" ", 2)[0] + "\n", ":1: 4 columns where"),
                                ("linear_two_lines", good + good.replace("9.9", "9.95"),
                                 ": 2 lines, where an operating point takes one"),
                                ("linear_scales", good.replace("9.9", "9.8", 1), ":1: scale columns differ"),
                                ("linear_garbled", good.replace("5.0", "5.0q", 1), ":1: not a number"),
                                ("linear_nan", good.replace("5.000000000e-01", "nan"), ":1: value not finite"),
                                ("linear_zero", good.replace("3.600000000e-01", "0"), ": predicted swing of HP is 0")):
        refused(post(burst_folder(tmp_path / name, linear=text)), f"linear.dat{pattern}")
    folder = burst_folder(tmp_path / "cut")
    lines = (folder / "inband.dat").read_text().splitlines()
    (folder / "inband.dat").write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    refused(post(folder), "inband.dat:.*columns")


def test_state_away_from_vcm_or_missing_is_refused(tmp_path):
    refused(post(burst_folder(tmp_path / "off", state="ac 1.5 1.5 1.5 1.5\ntran 1.5 1.35 1.5 1.5\n")),
            "tran started from BP at 1.3500 V, -150.0 mV from VCM")
    refused(post(burst_folder(tmp_path / "short", state="ac 1.5 1.5 1.5 1.5\n")), "levels for ac, where ac, tran")


def test_short_late_or_coarse_record_is_refused(tmp_path):
    refused(post(burst_folder(tmp_path / "short", end=WINDOW[1] - 0.01e-6)),
            "inband.dat: the record is .* shorter than the burst and 30 us after it")
    refused(post(burst_folder(tmp_path / "late", start=1e-9)), "inband.dat: the record starts at 1e-09 s")
    refused(post(burst_folder(tmp_path / "coarse", longest=3e-9)), "inband.dat: time step .* longer than 2e-09 s")


def test_burst_that_did_not_arrive_is_refused(tmp_path):
    weak = {"lp": 0.0049, "bp": 0.2, "hp": 0.2}
    refused(post(burst_folder(tmp_path / "weak", peaks=weak)), "LP swings 0.0098 V peak to peak in the burst")
    figures(post(burst_folder(tmp_path / "enough", peaks={**weak, "lp": 0.0051})))


# the bench on the schematic at tt

def test_small_burst_follows_the_ac_gain_and_settles(tmp_path):
    # a twentieth of the bench's input, 1.25 % of full scale, keeps the filter linear
    gains = ["ac lin 1 0.99meg 0.99meg", *(f"let {node}_ohm = abs(v({node}) - v(vcm))" for node in NODES),
             "print " + " ".join(f"{node}_ohm" for node in NODES)]
    text = deck("benches/inband.sp", "tt", gains, [("0.25 / abs(v(lp))", "0.0125 / abs(v(lp))")])
    printed = spice.run(text, tmp_path, ["iin_burst_ua", *(f"{node}_ohm" for node in NODES)])
    found = figures(post(tmp_path))
    for node in NODES:
        expected = 2 * printed["iin_burst_ua"] * 1e-6 * printed[f"{node}_ohm"]
        assert found[f"{node}_vpp_burst"] == pytest.approx(expected, rel=0.01)
        assert found[f"{node}_vpp_linear"] == pytest.approx(expected, rel=1e-4)
        assert found[f"follow_{node}"] == pytest.approx(1, abs=0.01)
    assert found["settle_mv"] < row()["max"]
