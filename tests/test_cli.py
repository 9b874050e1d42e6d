import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "biquad_class1a.toml"


def run(*args):
    return subprocess.run([sys.executable, "-m", "samplechain.cli", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def refused(result, message):
    assert result.returncode == 2
    assert result.stdout == ""
    assert "Traceback" not in result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]


def test_write_refuses_missing_spec():
    refused(run("write", "nonexistent.toml", "--out", "build/skel/x"), "specification not found")


def test_size_prints_the_design():
    result = run("size", SPEC)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    for text in ("class I, type A", "C1 = C2", "12 units of sky130_fd_pr__cap_mim_m3_1", "R1 = R3",
                 "12 units of sky130_fd_pr__res_high_po", "R2 = R4", "17 units",
                 "ideal conveyors", "input buffer", "no input buffer"):
        assert text in result.stdout


def test_size_refuses_a_flipped_loop_sign(tmp_path):
    flipped = tmp_path / "flipped.toml"
    flipped.write_text(SPEC.read_text().replace("k3 = -1", "k3 = 1"))
    refused(run("size", flipped), "loop-sign condition K1 K2 K3 > 0 fails")


def test_size_refuses_a_garbled_spec(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(SPEC.read_text().replace("q = 0.707", "q = nan"))
    refused(run("size", garbled), "[filter] q: is nan")


def test_size_refuses_missing_figures(tmp_path):
    refused(run("size", SPEC, "--figures", tmp_path), "no such figure file")


def test_size_refuses_a_specification_without_capacitance(tmp_path):
    open_c = tmp_path / "open_c.toml"
    open_c.write_text(SPEC.read_text().replace("capacitance = 12e-12\n", ""))
    refused(run("size", open_c), "[filter] capacitance is not given, and only the closed-loop sizer")
