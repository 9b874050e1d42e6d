import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from samplechain import dc_state
from samplechain.dc_state import LIMIT, DcStateError, check, read_levels

ROOT = Path(__file__).resolve().parents[1]
VCM = 1.5
HEADER = "analysis lp bp hp vcm"


def write(folder, text):
    path = Path(folder) / dc_state.FILE
    path.write_text(text)
    return path


def row(analysis, vcm=VCM, **outputs):
    levels = [outputs.get(node, vcm) for node in ("lp", "bp", "hp")]
    return " ".join([analysis, *(f"{level:.7g}" for level in [*levels, vcm])])


def normal(folder, analyses=("ac",)):
    return write(folder, "\n".join([HEADER, *(row(name, 1.499998, lp=1.500012, bp=1.499981, hp=1.500004) for name in analyses)]) + "\n")


def post(folder, *analyses):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("PYTHONPATH", None)
    return subprocess.run([sys.executable, "-m", "samplechain.dc_state", *analyses], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_normal_state_passes(tmp_path):
    levels = check(normal(tmp_path, ("ac", "tran")), ("ac", "tran"))
    assert levels["tran"]["bp"] == pytest.approx(1.499981)
    result = post(tmp_path, "ac", "tran")
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("node", ["lp", "bp", "hp"])
@pytest.mark.parametrize("sign", [1, -1])
def test_limit_on_either_side(tmp_path, node, sign):
    # vcm away from 1.5 V, so the check measures against vcm and not against a fixed level
    vcm = 1.4783
    write(tmp_path, f"{HEADER}\n{row('op', vcm=vcm, **{node: vcm + sign * 0.0999})}\n")
    check(tmp_path / dc_state.FILE, ("op",))
    assert post(tmp_path, "op").returncode == 0

    write(tmp_path, f"{HEADER}\n{row('op', vcm=vcm, **{node: vcm + sign * 0.1001})}\n")
    with pytest.raises(DcStateError, match=re.escape(f"{node.upper()} at {vcm + sign * 0.1001:.4f} V, {sign * 100.1:+.1f} mV")):
        check(tmp_path / dc_state.FILE, ("op",))
    result = post(tmp_path, "op")
    assert result.returncode != 0
    assert len(result.stderr.splitlines()) == 1
    assert f"op started from {node.upper()} at {vcm + sign * 0.1001:.4f} V" in result.stderr


@pytest.mark.parametrize("first,second", [("lp", "bp"), ("bp", "lp"), ("bp", "hp"), ("hp", "bp"), ("lp", "hp"),
                                          ("hp", "lp")])
def test_message_names_the_worst_node(tmp_path, first, second):
    # the smaller departure also lies past the limit, and has the other sign
    write(tmp_path, f"{HEADER}\n{row('tran', **{first: VCM + 0.3, second: VCM - 1.2})}\n")
    with pytest.raises(DcStateError, match=rf"tran started from {second.upper()} at 0.3000 V"):
        check(tmp_path / dc_state.FILE, ("tran",))


def test_worst_analysis_row_is_named(tmp_path):
    write(tmp_path, "\n".join([HEADER, row("ac"), row("tran_5m", bp=1.35)]) + "\n")
    with pytest.raises(DcStateError, match="tran_5m started from BP at 1.3500 V, -150.0 mV"):
        check(tmp_path / dc_state.FILE, ("ac", "tran_5m"))


def test_missing_file(tmp_path):
    with pytest.raises(DcStateError, match="no such file"):
        check(tmp_path / dc_state.FILE, ("ac",))
    result = post(tmp_path, "ac")
    assert result.returncode != 0 and "no such file" in result.stderr


def test_empty_file(tmp_path):
    write(tmp_path, "")
    with pytest.raises(DcStateError, match="empty"):
        read_levels(tmp_path / dc_state.FILE)
    assert post(tmp_path, "ac").returncode != 0


def test_header_alone(tmp_path):
    write(tmp_path, HEADER + "\n")
    with pytest.raises(DcStateError, match="no levels"):
        read_levels(tmp_path / dc_state.FILE)


@pytest.mark.parametrize("text", ["ac 1.5 1.5x 1.5 1.5", "ac 1.5 1.5 [0] 1.5", "ac 1.5 nan 1.5 1.5"])
def test_garbled_number(tmp_path, text):
    write(tmp_path, f"{HEADER}\n{text}\n")
    with pytest.raises(DcStateError, match="not a number|not finite"):
        read_levels(tmp_path / dc_state.FILE)
    assert post(tmp_path, "ac").returncode != 0


def test_missing_column(tmp_path):
    write(tmp_path, f"{HEADER}\nac 1.5 1.5 1.5\n")
    with pytest.raises(DcStateError, match="4 fields"):
        read_levels(tmp_path / dc_state.FILE)
    write(tmp_path, "analysis lp bp vcm\nac 1.5 1.5 1.5\n")
    with pytest.raises(DcStateError, match="columns analysis lp bp vcm"):
        read_levels(tmp_path / dc_state.FILE)
    assert post(tmp_path, "ac").returncode != 0


def test_missing_or_repeated_analysis(tmp_path):
    normal(tmp_path, ("ac",))
    with pytest.raises(DcStateError, match="levels for ac, where ac, tran are expected"):
        check(tmp_path / dc_state.FILE, ("ac", "tran"))
    write(tmp_path, "\n".join([HEADER, row("ac"), row("ac")]) + "\n")
    with pytest.raises(DcStateError, match="a second line for ac"):
        read_levels(tmp_path / dc_state.FILE)


def test_unset_folder():
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, "-m", "samplechain.dc_state", "op"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


def test_limit_is_twenty_millivolts():
    assert LIMIT == pytest.approx(0.1)
