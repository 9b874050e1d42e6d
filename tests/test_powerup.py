import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$")
SUPPLY = 3.3
RUNS = {"1u_tracking": (1e-6, True), "1u_first": (1e-6, False),
        "100u_tracking": (100e-6, True), "100u_first": (100e-6, False)}
NODES = ("lp", "bp", "hp")
# the normal state: each output a little off VCM, and 260 uA from the supply
VCM = 1.4999
OFFSETS = {"lp": 0.0004, "bp": -0.0005, "hp": 0.0007}
IDD = -260e-6


def rows():
    table = tomllib.loads((ROOT / "signoff" / "biquad_class1a.toml").read_text())["spec"]
    return {row["name"]: row for row in table if row["name"].startswith("powerup_")}


def steps(end, longest=20e-9, seed=3, start=0.0):
    # uneven steps no longer than `longest`, as ngspice takes them under a maximum step
    rng = np.random.default_rng(seed)
    gaps = longest * (0.6 + 0.4 * rng.random(int(2 * (end - start) / longest) + 10))
    time = start + np.concatenate([[0.0], np.cumsum(gaps)])
    time = time[time < end * (1 - 1e-9)]
    return np.append(time, end)


def wrdata_text(time, columns):
    lines = []
    for index, moment in enumerate(time):
        lines.append("".join(f" {moment:.8e}  {column[index]:.8e} " for column in columns))
    return "\n".join(lines) + "\n"


def write_op(folder, levels=None, supply=SUPPLY):
    levels = {**{node: VCM + OFFSETS[node] for node in NODES}, "vcm": VCM, "idd": IDD, "vdd": supply, **(levels or {})}
    values = [levels[name] for name in ("lp", "bp", "hp", "vcm", "idd", "vdd")]
    # wrdata of an op plot repeats one value as the scale of every vector
    (folder / "powerup_op.dat").write_text("".join(f" {supply:.8e}  {value:.8e} " for value in values) + "\n")


def write_run(folder, name, extra=None, current=None, end=None, start=0.0, supply=SUPPLY, ramp=None, tracking=None,
              edges=()):
    """A power-up that settles into the normal state within a few us of the ramp's end.

    `extra` maps a node to a function of time added to it, and `current` is a function of time that replaces
    the supply current after the ramp.
    """
    nominal, nominal_tracking = RUNS[name]
    ramp = nominal if ramp is None else ramp
    tracking = nominal_tracking if tracking is None else tracking
    end = nominal + 60e-6 if end is None else end
    # ngspice lands a step on the pwl's corner at the ramp's end
    time = steps(end, start=start)
    time = np.union1d(time[np.abs(time - ramp) > 1e-11], [ramp]) if start < ramp < end else time
    if edges:
        # two samples 2 ps apart at each edge, which wrdata's nine digits still tell apart below 100 us
        edges = np.asarray(edges)
        distance = np.min(np.abs(time[:, None] - edges[None, :]), axis=1)
        time = np.sort(np.concatenate([time[distance > 1e-11], edges - 1e-12, edges + 1e-12]))

    rising = np.minimum(time / ramp, 1)
    reference = 1.5 * (rising if tracking else np.ones_like(time))
    vcm = reference * VCM / 1.5
    after = np.maximum(time - ramp, 0)
    decay = np.exp(-after / 2e-6)
    columns = []
    for number, node in enumerate(NODES):
        values = vcm + OFFSETS[node] * rising + 0.3 * (number + 1) * decay * np.cos(2 * np.pi * 0.8e6 * after)
        if extra and node in extra:
            values = values + extra[node](time)
        columns.append(values)
    idd = IDD * rising - 400e-6 * decay * rising
    if current is not None:
        idd = np.where(time >= ramp, current(time), idd)
    columns += [vcm, idd, supply * rising, reference]
    (folder / f"powerup_{name}.dat").write_text(wrdata_text(time, columns))


def powerup_folder(folder, extras=None, currents=None, op=None, runs=None, supply=SUPPLY):
    """Every record of the bench, settled unless `extras`, `currents` or `runs` (keyword arguments of
    write_run by run) say otherwise."""
    folder.mkdir(parents=True, exist_ok=True)
    write_op(folder, op, supply)
    for name in RUNS:
        options = dict((runs or {}).get(name, {}))
        options.setdefault("extra", (extras or {}).get(name))
        options.setdefault("current", (currents or {}).get(name))
        write_run(folder, name, **options)
    return folder


def post(folder, supply=SUPPLY):
    environment = dict(os.environ)
    environment.pop("PYTHONPATH", None)
    environment.pop("SIGNOFF_DIR", None)
    environment.pop("SIGNOFF_VDD", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if supply is not None:
        environment["SIGNOFF_VDD"] = str(supply)
    return subprocess.run([sys.executable, "benches/powerup_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    matches = [FIGURE.match(line) for line in result.stdout.splitlines()]
    assert matches and all(matches), result.stdout
    return {match.group(1): float(match.group(2)) for match in matches}


def refused(result, pattern):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert re.search(pattern, result.stderr), result.stderr


def window(name):
    ramp = RUNS[name][0]
    return ramp + 40e-6, ramp + 60e-6


def oscillation(amplitude, frequency=0.79e6):
    return lambda time: amplitude * np.sin(2 * np.pi * frequency * time)


# rows

def test_rows_hold_every_corner():
    found = rows()
    assert set(found) == {"powerup_settle", "powerup_idd"}
    assert (found["powerup_settle"]["figure"], found["powerup_settle"]["max"]) == ("powerup.settle_mv", 5)
    assert (found["powerup_idd"]["figure"], found["powerup_idd"]["max"]) == ("powerup.idd_pct", 2)
    for row in found.values():
        assert row["cell"] == "biquad_class1a"
        assert "corners" not in row and "min" not in row


# measurement

def test_settled_power_up_passes(tmp_path):
    found = figures(post(powerup_folder(tmp_path)))
    names = {"settle_mv", "idd_pct", "idd_op_ua"} | {f"{figure}_{name}" for figure in ("settle_mv", "idd_pct", "idd_ua")
                                                      for name in RUNS}
    assert set(found) == names
    # the settling ring is below the 10 nV that wrdata resolves at 1.5 V by the window's start
    assert found["settle_mv"] < 1e-4
    assert found["idd_pct"] < 1e-4
    assert found["idd_op_ua"] == pytest.approx(260, rel=1e-6)
    for name in RUNS:
        assert found[f"idd_ua_{name}"] == pytest.approx(260, rel=1e-6)
    assert found["settle_mv"] <= rows()["powerup_settle"]["max"]
    assert found["idd_pct"] <= rows()["powerup_idd"]["max"]


@pytest.mark.parametrize("name, node", list(zip(RUNS, NODES + NODES[:1])))
@pytest.mark.parametrize("departure", [4.9e-3, 5.1e-3])
def test_departure_either_side_of_the_row(tmp_path, name, node, departure):
    limit = rows()["powerup_settle"]["max"]
    found = figures(post(powerup_folder(tmp_path, extras={name: {node: oscillation(departure, 100e3)}})))
    assert found["settle_mv"] == pytest.approx(departure * 1e3, rel=1e-4)
    assert found[f"settle_mv_{name}"] == found["settle_mv"]
    assert (found["settle_mv"] <= limit) == (departure < 5e-3)
    assert sum(found[f"settle_mv_{other}"] > 1e-4 for other in RUNS) == 1


def test_departure_is_taken_against_vcm(tmp_path):
    # vcm and every output move together by 50 mV, which is no departure
    common = {node: oscillation(0.05, 100e3) for node in NODES}
    folder = powerup_folder(tmp_path, extras={"1u_first": common})
    text = (folder / "powerup_1u_first.dat").read_text().splitlines()
    table = np.array([[float(field) for field in line.split()] for line in text])
    table[:, 7] += 0.05 * np.sin(2 * np.pi * 100e3 * table[:, 0])
    (folder / "powerup_1u_first.dat").write_text(wrdata_text(table[:, 0], [table[:, 2 * index + 1]
                                                                           for index in range(7)]))
    assert figures(post(folder))["settle_mv"] < 1e-4


@pytest.mark.parametrize("amplitudes", [(1e-3, 2e-3, 3e-3), (3e-3, 2e-3, 1e-3), (2e-3, 3e-3, 1e-3)])
def test_greatest_node_is_taken(tmp_path, amplitudes):
    extra = {node: oscillation(amplitude) for node, amplitude in zip(NODES, amplitudes)}
    found = figures(post(powerup_folder(tmp_path, extras={"100u_tracking": extra})))
    assert found["settle_mv_100u_tracking"] == pytest.approx(3, rel=1e-3)
    assert found["settle_mv"] == found["settle_mv_100u_tracking"]


@pytest.mark.parametrize("amplitudes", [(1e-3, 4e-3, 2e-3, 3e-3), (3e-3, 2e-3, 4e-3, 1e-3)])
def test_greatest_run_is_taken(tmp_path, amplitudes):
    extras = {name: {"bp": oscillation(amplitude)} for name, amplitude in zip(RUNS, amplitudes)}
    found = figures(post(powerup_folder(tmp_path, extras=extras)))
    for name, amplitude in zip(RUNS, amplitudes):
        assert found[f"settle_mv_{name}"] == pytest.approx(amplitude * 1e3, rel=1e-3)
    assert found["settle_mv"] == pytest.approx(4, rel=1e-3)


def test_damped_ring_matches_its_closed_form(tmp_path):
    # 0.5 V at the ramp's end, decaying with 15 us at 0.79 MHz, in the 100 us run with the reference first
    amplitude, decay, frequency = 0.5, 15e-6, 0.79e6
    ramp = RUNS["100u_first"][0]
    omega = 2 * np.pi * frequency

    def ring(time):
        after = np.maximum(time - ramp, 0)
        return amplitude * np.exp(-after / decay) * np.sin(omega * after)

    # the extrema of the ring fall where tan(omega u) = omega decay; the window holds the first one after 40 us
    # and its start, which can lie higher on the falling side of the extremum before
    first = math.ceil((40e-6 * omega - math.atan(omega * decay)) / math.pi)
    extremum = (math.atan(omega * decay) + first * math.pi) / omega
    assert 40e-6 <= extremum <= 60e-6
    expected = max(abs(amplitude * math.exp(-after / decay) * math.sin(omega * after)) for after in (40e-6, extremum))
    assert expected == pytest.approx(0.0345, rel=0.02)

    found = figures(post(powerup_folder(tmp_path, extras={"100u_first": {"lp": ring}})))
    assert found["settle_mv_100u_first"] == pytest.approx(expected * 1e3, rel=0.01)
    assert found["settle_mv"] == found["settle_mv_100u_first"]


def test_square_ripple_gives_its_mean(tmp_path):
    # over each 2 us period the current is 6 % above the operating point for 0.5 us and 1 % below for 1.5 us,
    # 0.75 % on average, and the window holds ten whole periods from its start
    start, _ = window("1u_tracking")
    period, high = 2e-6, 0.5e-6

    def square(time):
        phase = np.mod(time - start, period)
        return IDD * np.where(phase < high, 1.06, 0.99)

    edges = [start + count * period + shift for count in range(-1, 11) for shift in (0, high)]
    found = figures(post(powerup_folder(tmp_path, currents={"1u_tracking": square},
                                        runs={"1u_tracking": {"edges": edges}})))
    assert found["idd_pct_1u_tracking"] == pytest.approx(0.75, rel=1e-3)
    assert found["idd_pct"] == found["idd_pct_1u_tracking"]
    assert found["idd_ua_1u_tracking"] == pytest.approx(260 * 1.0075, rel=1e-5)


@pytest.mark.parametrize("name, sign", list(zip(RUNS, (1, -1, -1, 1))))
@pytest.mark.parametrize("size", [1.9, 2.1])
def test_supply_current_either_side_of_the_row(tmp_path, name, sign, size):
    limit = rows()["powerup_idd"]["max"]
    percent = sign * size
    found = figures(post(powerup_folder(tmp_path, currents={name: lambda time: IDD * (1 + percent / 100)
                                                                      + 0 * time})))
    assert found["idd_pct"] == pytest.approx(abs(percent), rel=1e-4)
    assert found[f"idd_pct_{name}"] == found["idd_pct"]
    assert (found["idd_pct"] <= limit) == (abs(percent) < 2)


@pytest.mark.parametrize("ripples", [(0.5, 3.0, 1.0, 2.0), (2.0, 1.0, 3.0, 0.5)])
def test_greatest_supply_current_is_taken(tmp_path, ripples):
    currents = {name: (lambda percent: lambda time: IDD * (1 + percent / 100) + 0 * time)(percent)
                for name, percent in zip(RUNS, ripples)}
    found = figures(post(powerup_folder(tmp_path, currents=currents)))
    for name, percent in zip(RUNS, ripples):
        assert found[f"idd_pct_{name}"] == pytest.approx(percent, rel=1e-4)
    assert found["idd_pct"] == pytest.approx(3.0, rel=1e-4)


def test_lasting_oscillation_fails_both_rows(tmp_path):
    # deliberate test input: LP swings 1.24 V peak to peak at 0.79 MHz and the supply draws 387 uA
    found = figures(post(powerup_folder(tmp_path, extras={"1u_first": {"lp": oscillation(0.62)}},
                                        currents={"1u_first": lambda time: -387e-6 + 0 * time})))
    assert found["settle_mv"] == pytest.approx(620, rel=1e-3)
    assert found["idd_pct"] == pytest.approx((387 - 260) / 260 * 100, rel=1e-4)
    assert found["settle_mv"] > rows()["powerup_settle"]["max"]
    assert found["idd_pct"] > rows()["powerup_idd"]["max"]


# refusals

def test_missing_or_garbled_files_are_refused(tmp_path):
    refused(post(tmp_path / "empty"), "powerup_op.dat: no such file")
    folder = powerup_folder(tmp_path / "missing")
    (folder / "powerup_100u_first.dat").unlink()
    refused(post(folder), "powerup_100u_first.dat: no such file")
    refused(post(None), "SIGNOFF_DIR is not set")
    refused(post(powerup_folder(tmp_path / "unset"), supply=None), "SIGNOFF_VDD is not set")

    # the time of v(bp), the value of i(vdd), and two lines swapped, which shows at the second
    for name, line, column, text, pattern in (("garbled", 1000, 2, "1.5q-00", "1001: not a number"),
                                              ("nan", 2000, 9, "nan", "2001: value not finite"),
                                              ("backward", 3000, None, None, "3002: time .* does not rise")):
        folder = powerup_folder(tmp_path / name)
        lines = (folder / "powerup_1u_first.dat").read_text().splitlines()
        if column is None:
            lines[line], lines[line + 1] = lines[line + 1], lines[line]
        else:
            fields = lines[line].split()
            fields[column] = text
            lines[line] = " ".join(fields)
        (folder / "powerup_1u_first.dat").write_text("\n".join(lines) + "\n")
        refused(post(folder), f"powerup_1u_first.dat:{pattern}")

    folder = powerup_folder(tmp_path / "cut")
    lines = (folder / "powerup_1u_tracking.dat").read_text().splitlines()
    (folder / "powerup_1u_tracking.dat").write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    refused(post(folder), "powerup_1u_tracking.dat:.*columns")

    folder = powerup_folder(tmp_path / "op_columns")
    (folder / "powerup_op.dat").write_text(" ".join((folder / "powerup_op.dat").read_text().split()[:10]) + "\n")
    refused(post(folder), "powerup_op.dat:1: 10 columns")
    folder = powerup_folder(tmp_path / "op_lines")
    (folder / "powerup_op.dat").write_text((folder / "powerup_op.dat").read_text() * 2)
    refused(post(folder), "powerup_op.dat")
    folder = powerup_folder(tmp_path / "op_empty")
    (folder / "powerup_op.dat").write_text("")
    refused(post(folder), "powerup_op.dat: 0 points")


@pytest.mark.parametrize("name", list(RUNS))
def test_short_record_is_refused(tmp_path, name):
    ramp = RUNS[name][0]
    folder = powerup_folder(tmp_path, runs={name: {"end": ramp + 59.9e-6}})
    refused(post(folder), f"powerup_{name}.dat: the record is .* shorter than the ramp and 60 us")


def test_longer_record_is_judged_in_its_window(tmp_path):
    # a departure after the window does not count
    late = {"lp": lambda time: np.where(time > 62e-6, 0.1, 0)}
    folder = powerup_folder(tmp_path, runs={"1u_first": {"end": 70e-6, "extra": late}})
    assert figures(post(folder))["settle_mv"] < 1e-4


def test_record_must_start_at_zero(tmp_path):
    folder = powerup_folder(tmp_path, runs={"100u_tracking": {"start": 1e-9}})
    refused(post(folder), "powerup_100u_tracking.dat: the record starts at 1e-09 s, not at t = 0")


def test_supply_must_reach_the_corner(tmp_path):
    # the records ramp to 3.0 V, and the corner is at 3.3 V
    folder = powerup_folder(tmp_path, runs={name: {"supply": 3.0} for name in RUNS})
    refused(post(folder), r"the supply is 1.5 V at 5e-07 s, not 1.65 V")
    folder = powerup_folder(tmp_path / "one", runs={"1u_first": {"supply": 3.2}})
    refused(post(folder), r"powerup_1u_first.dat: the supply is 1.6 V at 5e-07 s")
    folder = powerup_folder(tmp_path / "op", op={"vdd": 3.0})
    refused(post(folder), r"powerup_op.dat: the operating point has the supply at 3 V, not at the corner's 3.3 V")


def test_ramp_time_and_reference_are_checked(tmp_path):
    # a 1 us ramp written where the 100 us run belongs
    folder = powerup_folder(tmp_path / "ramp", runs={"100u_tracking": {"ramp": 1e-6}})
    refused(post(folder), r"powerup_100u_tracking.dat: the supply is 3.3 V at 5e-05 s, not 1.65 V")
    folder = powerup_folder(tmp_path / "tracking", runs={"1u_tracking": {"tracking": False}})
    refused(post(folder), r"powerup_1u_tracking.dat: the reference is 1.5 V at 0 s, not 0 V")
    folder = powerup_folder(tmp_path / "first", runs={"100u_first": {"tracking": True}})
    refused(post(folder), r"powerup_100u_first.dat: the reference is 0 V at 0 s, not 1.5 V")


@pytest.mark.parametrize("node", NODES)
@pytest.mark.parametrize("sign", [1, -1])
def test_operating_point_away_from_vcm_is_refused(tmp_path, node, sign):
    folder = powerup_folder(tmp_path / "inside", op={node: VCM + sign * 0.0999})
    figures(post(folder))
    folder = powerup_folder(tmp_path / "past", op={node: VCM + sign * 0.1001})
    refused(post(folder), rf"powerup_op.dat: v\({node}\) lies {sign * 100.1:g} mV from VCM .* normal state was not found")


def test_operating_point_without_supply_current_is_refused(tmp_path):
    refused(post(powerup_folder(tmp_path, op={"idd": 0.0})), "supply delivers")
