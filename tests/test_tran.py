import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from samplechain import spice, spectrum

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("cells/ccii_pos.spice", "cells/ccii_neg.spice", "cells/bias_gen.spice", "cells/biquad_class1a.spice")
FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$")
# lowpass transimpedance of the schematic at tt at 1 kHz, from the ac bench. It is 2.7 % over R3 because
# LP is read against ground, and the 100 Ohm vcm reference carries the input current, RT4's and the follower's Z
R3 = 14.86e3


def deck(bench, corner, before_end=(), replace=()):
    """The bench as sign-off runs it: kit header with klu, the cells, then the bench body."""
    title, body = (ROOT / bench).read_text().split("\n", 1)
    for old, new in replace:
        assert old in body
        body = body.replace(old, new)
    body = body.replace(".endc", "\n".join([*before_end, ".endc"]))
    cells = "".join((ROOT / path).read_text() for path in CELLS)
    return f"{title}\n{spice.header(corner)}.option klu\n{cells}{body}"


def post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("PYTHONPATH", None)
    result = subprocess.run([sys.executable, f"benches/{script}"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    matches = [FIGURE.match(line) for line in result.stdout.splitlines()]
    assert matches and all(matches), result.stdout
    return {match.group(1): float(match.group(2)) for match in matches}


@pytest.fixture(scope="module")
def tran_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tran_tt")
    printed = spice.run(deck("benches/tran.sp", "tt", ["fourier 100k v(lp)"]), folder, ["iin_peak_ua"])
    return folder, printed


def test_tran_amplitude_gives_one_volt_peak_to_peak(tran_tt):
    folder, printed = tran_tt
    found = post("tran_post.py", folder)
    assert found["lp_vpp"] == pytest.approx(1.0, rel=0.01)
    # the ac bench's lowpass at 100 kHz is 0.9996 times its gain at 1 kHz, the lead across R3 included
    assert printed["iin_peak_ua"] == pytest.approx(0.5 / (R3 * 0.9996) * 1e6, rel=0.02)


def test_tran_thd_agrees_with_ngspice_fourier(tran_tt):
    folder, _ = tran_tt
    found = post("tran_post.py", folder)
    percent, magnitudes = spectrum.read_fourier((folder / "ngspice.out").read_text(), "v(lp)")
    # fourier's thd counts harmonics 2 to 9, as the post script does
    assert len(magnitudes) == 10
    assert found["thd_db"] == pytest.approx(20 * math.log10(percent / 100), abs=0.5)
    assert found["hd2_db"] == pytest.approx(20 * math.log10(magnitudes[2] / magnitudes[1]), abs=0.5)
    assert found["hd3_db"] == pytest.approx(20 * math.log10(magnitudes[3] / magnitudes[1]), abs=0.5)
    assert found["lp_nonharmonic_db"] < -100


@pytest.fixture(scope="module")
def stopband_small(tmp_path_factory):
    # a twentieth of full scale, with the ac gain of each node
    folder = tmp_path_factory.mktemp("stopband_small")
    gains = []
    for case, frequency in (("1m9", "1.9meg"), ("5m", "5meg")):
        gains += [f"ac lin 1 {frequency} {frequency}", f"let hp_{case}_ohm = abs(v(hp))",
                  f"let bp_{case}_ohm = abs(v(bp))", f"print hp_{case}_ohm bp_{case}_ohm"]
    text = deck("benches/stopband.sp", "tt", gains, [("0.5 / abs(v(lp))", "0.025 / abs(v(lp))")])
    printed = spice.run(text, folder, ["iin_full_scale_ua", "hp_1m9_ohm", "bp_1m9_ohm", "hp_5m_ohm", "bp_5m_ohm"])
    return printed, post("stopband_post.py", folder)


def test_stopband_input_is_set_from_the_lowpass_gain(stopband_small):
    printed, _ = stopband_small
    assert printed["iin_full_scale_ua"] == pytest.approx(0.025 / R3 * 1e6, rel=0.02)


@pytest.mark.parametrize("case", [
    pytest.param("1m9", marks=pytest.mark.xfail(strict=True, reason=(
        "at 1.9 MHz a twentieth of full scale gives V1 a peak of 65.9 mV against 63.0 mV from its ac gain "
        "(+4.6 %), with a V1 THD of -20.2 dB"))),
    pytest.param("5m", marks=pytest.mark.xfail(strict=True, reason=(
        "at 5 MHz a twentieth of full scale gives V1 a peak of 67.0 mV against 55.9 mV from its ac gain "
        "(+20.0 %), with a V1 THD of -16.8 dB"))),
])
def test_small_stopband_peaks_follow_the_ac_gains(stopband_small, case):
    printed, found = stopband_small
    current = printed["iin_full_scale_ua"] * 1e-6
    assert found[f"v1_nonharmonic_{case}_db"] < -60
    assert found[f"v2_nonharmonic_{case}_db"] < -60
    assert found[f"v1_peak_{case}_v"] == pytest.approx(current * printed[f"hp_{case}_ohm"], rel=0.03)
    assert found[f"v2_peak_{case}_v"] == pytest.approx(current * printed[f"bp_{case}_ohm"], rel=0.03)


def test_small_bursts_leave_silence(stopband_small):
    _, found = stopband_small
    for node in ("v1", "v2", "lp"):
        for case in ("1m9", "5m"):
            assert found[f"{node}_silence_{case}_v"] < 0.005


@pytest.mark.xfail(strict=True, reason="at full-scale input at 1.9 MHz the highpass node leaves the VCM +/- 0.75 V window, "
                                       "and V1 and V2 swing rail to rail while the input lasts")
def test_stopband_rows_at_full_scale(tmp_path):
    spice.run(deck("benches/stopband.sp", "tt"), tmp_path, ["iin_full_scale_ua"])
    found = post("stopband_post.py", tmp_path)
    for case in ("1m9", "5m"):
        assert found[f"v1_nonharmonic_{case}_db"] < -60
        assert found[f"v2_nonharmonic_{case}_db"] < -60
        assert found[f"v1_thd_{case}_db"] <= -40
        assert found[f"v2_thd_{case}_db"] <= -40
