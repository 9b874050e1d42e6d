import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from samplechain import boost_rest
from samplechain.boost_rest import CONVEYORS, BoostRestError, figures, greatest, read_drives

ROOT = Path(__file__).resolve().parents[1]
HEADER = "conveyor pull push"
# the schematic at tt without mismatch
REST = {name: (-0.314828, 0.120961) for name in CONVEYORS}


def write(folder, drives=REST, header=HEADER, order=CONVEYORS):
    lines = [header, *(f"{name} {drives[name][0]:.7g} {drives[name][1]:.7g}" for name in order)]
    path = Path(folder) / boost_rest.FILE
    path.write_text("\n".join(lines) + "\n")
    return path


def with_drive(conveyor, pull=None, push=None):
    drives = dict(REST)
    old_pull, old_push = drives[conveyor]
    drives[conveyor] = (old_pull if pull is None else pull, old_push if push is None else push)
    return drives


def row():
    rows = tomllib.loads((ROOT / "signoff" / "biquad_class1a.toml").read_text())["spec"]
    (found,) = [entry for entry in rows if entry["name"] == "boost_rest"]
    return found


def test_rest_state(tmp_path):
    assert figures(write(tmp_path)) == pytest.approx(
        {"boost_pull_v": -0.314828, "boost_push_v": 0.120961, "boost_rest_v": 0.120961})


@pytest.mark.parametrize("order", [CONVEYORS, tuple(reversed(CONVEYORS))])
def test_greatest_drive_in_either_order(tmp_path, order):
    # xccii2 of the extracted die in mismatch sample 1, and a push side near its edge elsewhere
    drives = with_drive("xccii2", pull=0.662)
    drives = {**drives, "xccii4": (drives["xccii4"][0], 0.449)}
    path = write(tmp_path, drives, order=order)
    assert greatest(read_drives(path), "pull") == ("xccii2", pytest.approx(0.662))
    assert greatest(read_drives(path), "push") == ("xccii4", pytest.approx(0.449))
    assert figures(path)["boost_rest_v"] == pytest.approx(0.662)


@pytest.mark.parametrize("pull, push, expected", [(0.58, 0.12, 0.58), (-0.31, 0.59, 0.59)])
def test_rest_figure_is_the_greater_side(tmp_path, pull, push, expected):
    assert figures(write(tmp_path, with_drive("xccii1", pull=pull, push=push)))["boost_rest_v"] == pytest.approx(expected)


def test_limit_and_a_die_just_past_it(tmp_path):
    limit = row()
    assert limit["figure"] == "ac.boost_rest_v" and limit["max"] == 0.6 and limit["samples"] == 30
    assert figures(write(tmp_path, with_drive("xccii3", pull=0.6001)))["boost_rest_v"] > limit["max"]
    assert figures(write(tmp_path, with_drive("xccii3", pull=0.5999)))["boost_rest_v"] < limit["max"]


@pytest.mark.parametrize("text, pattern", [
    ("", "empty"),
    ("conveyor pull\nxccii0 0.1\n", "columns conveyor pull, where"),
    (HEADER + "\n", "no line for xccii0"),
    (HEADER + "\nxccii0 0.1\n", "2 fields where"),
    (HEADER + "\nxccii0 0.1 high\n", "not a number"),
    (HEADER + "\nxccii0 nan 0.1\n", "not finite"),
    (HEADER + "\nxccii5 0.1 0.1\n", "xccii5 is none of"),
    (HEADER + "\nxccii0 0.1 0.1\nxccii0 0.1 0.1\n", "a second line for xccii0"),
    (HEADER + "\n" + "\n".join(f"xccii{index} 0.1 0.1" for index in range(4)) + "\n", "no line for xccii4"),
])
def test_garbled_file_is_refused(tmp_path, text, pattern):
    path = Path(tmp_path) / boost_rest.FILE
    path.write_text(text)
    with pytest.raises(BoostRestError, match=pattern):
        figures(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(BoostRestError, match="no such file"):
        figures(Path(tmp_path) / boost_rest.FILE)


def test_post_refuses_a_run_without_the_rest_state(tmp_path):
    # the other files of a good run, then the rest state taken away
    (tmp_path / "dc_state.dat").write_text("analysis lp bp hp vcm\nac 1.5 1.50003 1.49998 1.5\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment.pop("PYTHONPATH", None)
    result = subprocess.run([sys.executable, "benches/ac_post.py"], cwd=ROOT, env=environment, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "boost_rest.dat: no such file" in result.stderr
    assert result.stdout == ""
