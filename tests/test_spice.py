import tomllib
from pathlib import Path

import pytest

from samplechain import spice

ROOT = Path(__file__).resolve().parents[1]

DIVIDER = """divider
v1 a 0 2
r1 a b 1k
r2 b 0 3k
.control
op
let half = v(b)
print half
.endc
.end
"""


def test_corners_equal_locked_limits():
    limits = tomllib.loads((ROOT / "signoff" / "biquad_class1a.limits.toml").read_text())
    locked = {c["name"]: (c["process"], float(c["vdd"]), float(c["temp"]), c.get("res", "nom"))
              for c in limits["corner"]}
    assert spice.CORNERS == locked
    assert all(c.get("res", "nom") == c.get("cap", "nom") for c in limits["corner"])


def test_run_reads_figures(tmp_path):
    assert spice.run(DIVIDER, tmp_path, ["half"])["half"] == pytest.approx(1.5)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="printed no whole"):
        spice.run(DIVIDER, tmp_path, ["half", "whole"])


def test_garbled_figure_fails(tmp_path):
    deck = DIVIDER.replace(".endc", "echo half = 1.5.0\n.endc")
    assert deck != DIVIDER
    with pytest.raises(spice.SpiceError, match="printed half as '1.5.0'"):
        spice.run(deck, tmp_path, ["half"])


def test_garbled_deck_fails(tmp_path):
    deck = DIVIDER.replace("r2 b 0 3k", "r2 b 0 3k\nq9 b b")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, ["half"])


def test_unknown_model_fails(tmp_path):
    deck = "bad model\n" + spice.header("tt") + "xm d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.1 l=0.1\nvd d 0 1\n" \
        ".control\nop\nprint v(d)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, ["d"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(DIVIDER, tmp_path, ["half"])


def test_missing_models_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="kit models not found"):
        spice.header("tt")


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="unknown corner"):
        spice.header("nokit_corner")
