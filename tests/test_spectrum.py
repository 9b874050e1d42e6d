import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from samplechain import spice, spectrum
from samplechain.spectrum import SpectrumError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spectrum"
FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$")

FREQUENCY = 100e3
HD2_DB = -40.0
HD3_DB = -55.0
# harmonics 2 and 3 alone, root-sum-square: -39.866 dB
THD_DB = 10 * math.log10(10 ** (HD2_DB / 10) + 10 ** (HD3_DB / 10))


def tone(time, frequency, amplitude, levels=(HD2_DB, HD3_DB), offset=1.5):
    phase = 2 * np.pi * frequency * np.asarray(time)
    wave = np.sin(phase)
    for order, (level, shift) in enumerate(zip(levels, (0.7, -1.1, 2.0, 0.4)), start=2):
        wave = wave + 10 ** (level / 20) * np.sin(order * phase + shift)
    return offset + amplitude * wave


def steps(end, longest, seed=7):
    # uneven steps no longer than `longest`, as ngspice takes them under a maximum step
    rng = np.random.default_rng(seed)
    gaps = longest * (0.6 + 0.4 * rng.random(int(2 * end / longest) + 10))
    time = np.concatenate([[0.0], np.cumsum(gaps)])
    time = time[time < end * (1 - 1e-9)]
    return np.append(time, end)


def record(end=30e-6, longest=10e-9, amplitude=0.5):
    time = steps(end, longest)
    return time, tone(time, FREQUENCY, amplitude)


def wrdata_text(time, columns):
    lines = []
    for index, moment in enumerate(time):
        lines.append("".join(f" {moment:.8e}  {column[index]:.8e} " for column in columns))
    return "\n".join(lines) + "\n"


# hand-built waveform

def test_known_harmonics_within_a_tenth_of_a_db():
    time, values = record()
    amplitudes = spectrum.harmonics(time, values, FREQUENCY, 2, 9)
    assert amplitudes[0] == pytest.approx(0.5, rel=1e-3)
    assert spectrum.level_db(amplitudes, 2) == pytest.approx(HD2_DB, abs=0.1)
    assert spectrum.level_db(amplitudes, 3) == pytest.approx(HD3_DB, abs=0.1)
    assert spectrum.thd_db(time, values, FREQUENCY, 2, 9) == pytest.approx(THD_DB, abs=0.1)
    assert spectrum.thd_db(time, values, FREQUENCY, 3, 5) == pytest.approx(THD_DB, abs=0.1)
    assert spectrum.thd_db(time, values, FREQUENCY, 2.0, 9.0) == spectrum.thd_db(time, values, FREQUENCY, 2, 9)


def test_harmonics_above_count_are_left_out():
    time = steps(30e-6, 10e-9)
    values = tone(time, FREQUENCY, 0.5, levels=(-60.0, -70.0, -30.0))
    with_fourth = 10 * math.log10(1e-6 + 1e-7 + 1e-3)
    without = 10 * math.log10(1e-6 + 1e-7)
    assert spectrum.thd_db(time, values, FREQUENCY, 2, 4) == pytest.approx(with_fourth, abs=0.1)
    assert spectrum.thd_db(time, values, FREQUENCY, 2, 3) == pytest.approx(without, abs=0.1)


def test_window_is_the_last_periods_of_the_record():
    # a settling part ten times more distorted than the last two periods must not count
    time = steps(30e-6, 10e-9)
    settling = tone(time, FREQUENCY, 0.5, levels=(-20.0, -35.0))
    values = np.where(time < 10e-6, settling, tone(time, FREQUENCY, 0.5))
    assert spectrum.thd_db(time, values, FREQUENCY, 2, 9) == pytest.approx(THD_DB, abs=0.1)
    assert spectrum.thd_db(time, values, FREQUENCY, 3, 9) > THD_DB + 10


def test_extremes_in_both_orders():
    time = steps(30e-6, 10e-9)
    wave = np.sin(2 * np.pi * FREQUENCY * time)
    low_heavy = 1.5 + 0.5 * wave - 0.2 * np.maximum(-wave, 0)
    high_heavy = 1.5 + 0.5 * wave + 0.2 * np.maximum(wave, 0)
    assert spectrum.extremes(time, low_heavy, FREQUENCY, 2) == pytest.approx((0.8, 2.0), abs=1e-4)
    assert spectrum.extremes(time, high_heavy, FREQUENCY, 2) == pytest.approx((1.0, 2.2), abs=1e-4)


def test_extremes_skip_the_settling_part():
    time = steps(30e-6, 10e-9)
    values = np.where(time < 10e-6, 3.0, tone(time, FREQUENCY, 0.5, levels=()))
    assert spectrum.extremes(time, values, FREQUENCY, 2) == pytest.approx((1.0, 2.0), abs=1e-4)


def test_content_between_harmonics():
    time, values = record()
    assert spectrum.nonharmonic_db(time, values, FREQUENCY, 2, 9) < -100
    # 150 kHz sits on bin 3 of a two-period window, between harmonics 1 and 2
    spur = values + 0.05 * np.sin(2 * np.pi * 150e3 * time)
    assert spectrum.nonharmonic_db(time, spur, FREQUENCY, 2, 9) == pytest.approx(-20.0, abs=0.1)
    with pytest.raises(SpectrumError, match="no fundamental"):
        spectrum.nonharmonic_db(time, np.full_like(time, 1.5), FREQUENCY, 2, 9)
    with pytest.raises(SpectrumError, match="one period"):
        spectrum.nonharmonic_db(time, values, FREQUENCY, 1, 9)


# refusals of the window

def test_window_of_whole_periods_within_tolerance():
    time, values = record()
    reference = spectrum.thd_db(time, values, FREQUENCY, 2, 9)
    assert spectrum.thd_db(time, values, FREQUENCY, 2 + 5e-10, 9) == reference
    for periods in (2 + 2e-9, 2.5, 1.999, 0, -1, 0.4, math.nan, math.inf):
        with pytest.raises(SpectrumError, match="whole number of periods"):
            spectrum.thd_db(time, values, FREQUENCY, periods, 9)


def test_window_longer_than_the_record():
    time, values = record()
    assert spectrum.thd_db(time, values, FREQUENCY, 3, 9) == pytest.approx(THD_DB, abs=0.1)
    with pytest.raises(SpectrumError, match="longer than the record"):
        spectrum.thd_db(time, values, FREQUENCY, 4, 9)
    # a picosecond short of three periods is 1e-7 of a period, past the tolerance
    shifted = time.copy()
    shifted[0] = 1e-12
    with pytest.raises(SpectrumError, match="longer than the record"):
        spectrum.thd_db(shifted, values, FREQUENCY, 3, 9)


def test_too_few_samples_per_period():
    # nine harmonics need steps of at most 1 / (100 kHz * 9 * 8) = 138.9 ns
    limit = 1 / (FREQUENCY * 9 * spectrum.SAMPLES_PER_HARMONIC)
    at_limit = np.linspace(0, 30e-6, 217)
    assert at_limit[1] == pytest.approx(limit, rel=1e-9)
    spectrum.thd_db(at_limit, tone(at_limit, FREQUENCY, 0.5), FREQUENCY, 2, 9)
    past = np.linspace(0, 30e-6, 216)
    with pytest.raises(SpectrumError, match="time step"):
        spectrum.thd_db(past, tone(past, FREQUENCY, 0.5), FREQUENCY, 2, 9)


def test_one_gap_inside_the_window_is_refused_and_one_before_it_is_not():
    time = steps(30e-6, 10e-9)
    for where, refused in ((5e-6, False), (25e-6, True)):
        gap = time[(time < where) | (time > where + 200e-9)]
        values = tone(gap, FREQUENCY, 0.5)
        if refused:
            with pytest.raises(SpectrumError, match="time step"):
                spectrum.thd_db(gap, values, FREQUENCY, 2, 9)
        else:
            assert spectrum.thd_db(gap, values, FREQUENCY, 2, 9) == pytest.approx(THD_DB, abs=0.1)


def test_other_refusals():
    time, values = record()
    bad = values.copy()
    bad[-5] = math.nan
    with pytest.raises(SpectrumError, match="not finite"):
        spectrum.thd_db(time, bad, FREQUENCY, 2, 9)
    bad[-5] = math.inf
    with pytest.raises(SpectrumError, match="not finite"):
        spectrum.thd_db(time, bad, FREQUENCY, 2, 9)
    with pytest.raises(SpectrumError, match="does not rise"):
        spectrum.thd_db(time[::-1], values, FREQUENCY, 2, 9)
    with pytest.raises(SpectrumError, match="values for"):
        spectrum.thd_db(time, values[:-1], FREQUENCY, 2, 9)
    with pytest.raises(SpectrumError, match="fewer than"):
        spectrum.thd_db(time[-5:], values[-5:], FREQUENCY, 2, 9)
    for frequency in (0, -FREQUENCY, math.nan):
        with pytest.raises(SpectrumError, match="frequency"):
            spectrum.thd_db(time, values, frequency, 2, 9)
    for count in (1, 2.5):
        with pytest.raises(SpectrumError, match="harmonic count"):
            spectrum.thd_db(time, values, FREQUENCY, 2, count)
    with pytest.raises(SpectrumError, match="no fundamental"):
        spectrum.thd_db(time, np.full_like(time, 1.5), FREQUENCY, 2, 9)
    with pytest.raises(SpectrumError, match="no fundamental"):
        spectrum.thd_db(time, 1.5 + 1e-7 * np.sin(2 * np.pi * 150e3 * time), FREQUENCY, 2, 9)
    # the floor is 1e-6 of the largest bin, here the 1.5 V of dc
    faint = tone(time, FREQUENCY, 2e-6)
    assert spectrum.thd_db(time, faint, FREQUENCY, 2, 9) == pytest.approx(THD_DB, abs=0.5)
    with pytest.raises(SpectrumError, match="no fundamental"):
        spectrum.thd_db(time, tone(time, FREQUENCY, 1e-6), FREQUENCY, 2, 9)
    with pytest.raises(SpectrumError, match="exactly zero"):
        spectrum.distortion_db(np.array([0.5, 0.0, 0.0]))
    with pytest.raises(SpectrumError, match="harmonic 2 is exactly zero"):
        spectrum.level_db(np.array([0.5, 0.0, 1e-3]), 2)


# the wrdata reader

def test_read_waveform_of_ngspice(tmp_path):
    # wrdata of two real tran vectors: time and value for each
    deck = "\n".join(["wrdata layout", "v1 a 0 sin(0 1 100k)", "r1 a b 1k", "r2 b 0 1k", ".control",
                      "tran 10n 20u 0 10n", "wrdata wave.dat v(a) v(b)", ".endc", ".end", ""])
    spice.run(deck, tmp_path, [])
    first = (tmp_path / "wave.dat").read_text().splitlines()[5].split()
    assert len(first) == 4 and first[0] == first[2]
    time, vectors = spectrum.read_waveform(tmp_path / "wave.dat", ["v(a)", "v(b)"])
    assert time[0] == 0 and time[-1] == pytest.approx(20e-6)
    assert np.allclose(vectors["v(b)"], vectors["v(a)"] / 2, atol=1e-7)
    assert vectors["v(a)"].max() == pytest.approx(1.0, abs=1e-4)


def test_read_waveform_of_the_committed_case():
    time, vectors = spectrum.read_waveform(CASES / "two_vectors.dat", ["v(a)", "v(b)"])
    assert len(time) == 12 and list(vectors) == ["v(a)", "v(b)"]
    assert vectors["v(b)"][3] == pytest.approx(-0.25)


@pytest.mark.parametrize("name, pattern", [
    ("missing.dat", "no such file"),
    ("garbled.dat", "not a number"),
    ("short_line.dat", "columns"),
    ("times_differ.dat", "time columns differ"),
    ("falling_time.dat", "does not rise"),
    ("not_finite.dat", "not finite"),
    ("few_points.dat", "fewer than"),
])
def test_read_waveform_refuses(name, pattern):
    with pytest.raises(SpectrumError, match=pattern):
        spectrum.read_waveform(CASES / name, ["v(a)", "v(b)"])


def test_read_waveform_needs_names():
    with pytest.raises(SpectrumError, match="no vector names"):
        spectrum.read_waveform(CASES / "two_vectors.dat", [])


# against ngspice's fourier

def test_thd_agrees_with_ngspice_fourier(tmp_path):
    # the hand-built waveform as a pwl source, 200 points a period over three periods
    time = np.linspace(0, 30e-6, 601)
    values = tone(time, FREQUENCY, 0.5)
    pairs = [f"+ {moment:.10e} {value:.10e}" for moment, value in zip(time, values)]
    deck = "\n".join(["fourier of a pwl waveform", "v1 a 0 pwl(", *pairs, "+ )", "r1 a 0 1k", ".control",
                      "tran 10n 30u 0 10n", "wrdata wave.dat v(a)", "fourier 100k v(a)", ".endc", ".end", ""])
    spice.run(deck, tmp_path, [])
    percent, magnitudes = spectrum.read_fourier((tmp_path / "ngspice.out").read_text(), "v(a)")
    reference = 20 * math.log10(percent / 100)

    time, vectors = spectrum.read_waveform(tmp_path / "wave.dat", ["v(a)"])
    measured = spectrum.thd_db(time, vectors["v(a)"], FREQUENCY, 2, 9)
    assert measured == pytest.approx(reference, abs=0.5)
    assert measured == pytest.approx(THD_DB, abs=0.1)
    amplitudes = spectrum.harmonics(time, vectors["v(a)"], FREQUENCY, 2, 9)
    assert amplitudes[:3] == pytest.approx(magnitudes[1:4], rel=0.005)


def test_read_fourier_refuses():
    text = (CASES / "fourier.out").read_text()
    percent, magnitudes = spectrum.read_fourier(text, "v(lp)")
    assert percent == pytest.approx(0.458757) and len(magnitudes) == 10
    assert magnitudes[3] == pytest.approx(1.8765e-3)
    with pytest.raises(SpectrumError, match="no fourier analysis for v\\(hp\\)"):
        spectrum.read_fourier(text, "v(hp)")
    with pytest.raises(SpectrumError, match="not a number"):
        spectrum.read_fourier(text.replace("0.000791755", "0.0007x1755"), "v(lp)")
    with pytest.raises(SpectrumError, match="is not harmonic 4"):
        spectrum.read_fourier(text.replace(" 4       400000", " 5       400000"), "v(lp)")
    cut = text[:text.index(" 7       700000")]
    with pytest.raises(SpectrumError, match="7 rows for 10 harmonics"):
        spectrum.read_fourier(cut, "v(lp)")


# the post scripts on prepared folders

def post(script, folder):
    environment = dict(os.environ)
    environment.pop("PYTHONPATH", None)
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, f"benches/{script}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    matches = [FIGURE.match(line) for line in result.stdout.splitlines()]
    assert matches and all(matches), result.stdout
    return {match.group(1): float(match.group(2)) for match in matches}


def refused(result, pattern):
    assert result.returncode != 0
    assert result.stdout == ""
    assert re.search(pattern, result.stderr), result.stderr


def normal_state(folder, analyses, **departures):
    # the levels that tran.sp and stopband.sp write beside their records, with vcm off 1.5 V as in a real run
    rows = [f"{name} {1.49 + departures.get(name, 0.0):.6g} 1.49001 1.48999 1.49" for name in analyses]
    (folder / "dc_state.dat").write_text("\n".join(["analysis lp bp hp vcm", *rows]) + "\n")


def tran_folder(folder, end=30e-6):
    folder.mkdir(parents=True, exist_ok=True)
    normal_state(folder, ("ac", "tran"))
    time = steps(end, 10e-9)
    lowpass = tone(time, FREQUENCY, 0.5)
    highpass = tone(time, FREQUENCY, 0.02, levels=())
    bandpass = tone(time, FREQUENCY, 0.1, levels=())
    (folder / "tran.dat").write_text(wrdata_text(time, [lowpass, highpass, bandpass]))
    return folder


def test_tran_post_measures(tmp_path):
    found = figures(post("tran_post.py", tran_folder(tmp_path)))
    dense = tone(np.linspace(0, 1e-5, 200001), FREQUENCY, 0.5)
    assert found["thd_db"] == pytest.approx(THD_DB, abs=0.1)
    assert found["hd2_db"] == pytest.approx(HD2_DB, abs=0.1)
    assert found["hd3_db"] == pytest.approx(HD3_DB, abs=0.1)
    assert found["lp_vpp"] == pytest.approx(dense.max() - dense.min(), abs=1e-4)
    assert found["lp_nonharmonic_db"] < -80


def test_posts_refuse_an_abnormal_dc_state(tmp_path):
    folder = tran_folder(tmp_path / "tran")
    normal_state(folder, ("ac", "tran"), tran=0.1001)
    refused(post("tran_post.py", folder), "tran_post: tran started from LP at 1.5901 V, [+]100.1 mV")
    normal_state(folder, ("ac", "tran"), tran=0.0999)
    assert figures(post("tran_post.py", folder))
    normal_state(folder, ("ac",))
    refused(post("tran_post.py", folder), "levels for ac, where ac, tran are expected")

    folder = stopband_folder(tmp_path / "stopband")
    normal_state(folder, ("ac", "tran_1m9", "tran_5m", "tran_1m9_silence", "tran_5m_silence"), tran_5m_silence=-1.23)
    refused(post("stopband_post.py", folder), "stopband_post: tran_5m_silence started from LP at 0.2600 V")


def test_tran_post_refuses(tmp_path):
    (tmp_path / "empty").mkdir()
    normal_state(tmp_path / "empty", ("ac", "tran"))
    refused(post("tran_post.py", tmp_path / "empty"), "tran.dat: no such file")
    refused(post("tran_post.py", tran_folder(tmp_path / "short", end=25e-6)), "shorter than the settling time")
    garbled = tran_folder(tmp_path / "garbled")
    lines = (garbled / "tran.dat").read_text().splitlines()
    lines[100] = lines[100].replace("e-", "q-", 1)
    (garbled / "tran.dat").write_text("\n".join(lines) + "\n")
    refused(post("tran_post.py", garbled), "not a number")
    refused(post("tran_post.py", None), "SIGNOFF_DIR is not set")


def stopband_folder(folder, cases=("1m9", "5m"), short=False, silences=None):
    # v1 swings further below vcm, and v2 further above it
    folder.mkdir(parents=True, exist_ok=True)
    normal_state(folder, ("ac", "tran_1m9", "tran_5m", "tran_1m9_silence", "tran_5m_silence"))
    for case, frequency, end in (("1m9", 1.9e6, 15e-6), ("5m", 5e6, 10e-6)):
        if case not in cases:
            continue
        time = steps(end - 2e-6 * short, 2e-9)
        vcm = 1.49 + 0.005 * np.sin(2 * np.pi * frequency * time)
        highpass = vcm + tone(time, frequency, 0.6, levels=(-30.0, -45.0), offset=0) - 0.1
        bandpass = vcm + tone(time, frequency, 0.4, levels=(-50.0, -38.0, -60.0, -44.0), offset=0) + 0.05
        (folder / f"stopband_{case}.dat").write_text(wrdata_text(time, [highpass, bandpass, vcm]))

    silences = {"1m9": {}, "5m": {}} if silences is None else silences
    for case, frequency in (("1m9", 1.9e6), ("5m", 5e6)):
        if case in silences:
            time, columns = silence_record(frequency, **silences[case])
            (folder / f"stopband_{case}_silence.dat").write_text(wrdata_text(time, columns))
    return folder


def silence_record(frequency, end=35e-6, start=0.0, swings=(0.6, 0.4, 0.13), extra=None):
    """A burst of 10 us from the quiescent point, then the filter's own 1 MHz ring, gone after about 5 us.

    `extra` maps a node (0 for v1, 1 for v2, 2 for lp) to a function of time added to it.
    """
    time = steps(end - start, 2e-9) + start
    burst = np.where(time < 10e-6, np.sin(2 * np.pi * frequency * time), 0)
    after = np.maximum(time - 10e-6, 0)
    # a 0.225 us time constant, as of Q = 0.707 at 1 MHz
    ring = np.where(time >= 10e-6, np.exp(-after / 0.225e-6) * np.sin(2 * np.pi * 1e6 * after), 0)
    vcm = 1.49 + 0.005 * burst
    columns = []
    for node, (swing, offset) in enumerate(zip(swings, (0.003, -0.002, 0.001))):
        values = vcm + offset + swing * (burst + 0.5 * ring)
        if extra and node in extra:
            values = values + extra[node](time)
        columns.append(values)
    return time, columns + [vcm]


def silence_rows():
    rows = tomllib.loads((ROOT / "signoff" / "biquad_class1a.toml").read_text())["spec"]
    return {row["figure"].removeprefix("stopband."): row["max"] for row in rows if row["name"].endswith("_silence")}


def oscillation(amplitude, offset=0.0, frequency=200e3, start=10e-6):
    return lambda time: np.where(time >= start, offset + amplitude * np.sin(2 * np.pi * frequency * time), 0)


def test_stopband_post_measures(tmp_path):
    found = figures(post("stopband_post.py", stopband_folder(tmp_path)))
    assert len(found) == 18
    # the nodes are measured as they are, so the 5 mV of vcm in phase adds to each fundamental
    v1_thd = 10 * math.log10(1e-3 + 10 ** -4.5) + 20 * math.log10(0.6 / 0.605)
    v2_thd = 10 * math.log10(1e-5 + 10 ** -3.8 + 1e-6 + 10 ** -4.4) + 20 * math.log10(0.4 / 0.405)
    phase = np.linspace(0, 1, 200001)
    v1_peak = -(tone(phase, 1, 0.6, levels=(-30.0, -45.0), offset=0) - 0.1).min()
    v2_peak = (tone(phase, 1, 0.4, levels=(-50.0, -38.0, -60.0, -44.0), offset=0) + 0.05).max()
    for case in ("1m9", "5m"):
        assert found[f"v1_thd_{case}_db"] == pytest.approx(v1_thd, abs=0.1)
        assert found[f"v2_thd_{case}_db"] == pytest.approx(v2_thd, abs=0.1)
        assert found[f"v1_peak_{case}_v"] == pytest.approx(v1_peak, abs=1e-3)
        assert found[f"v2_peak_{case}_v"] == pytest.approx(v2_peak, abs=1e-3)
        assert found[f"v1_nonharmonic_{case}_db"] < -60
        assert found[f"v2_nonharmonic_{case}_db"] < -60


def test_stopband_post_refuses(tmp_path):
    refused(post("stopband_post.py", stopband_folder(tmp_path / "one", cases=("1m9",))),
            "stopband_5m.dat: no such file")
    refused(post("stopband_post.py", stopband_folder(tmp_path / "short", short=True)),
            "shorter than the settling time")
    refused(post("stopband_post.py", None), "SIGNOFF_DIR is not set")


# the silence after a full-scale burst

def test_silence_rows_cover_every_node_and_case():
    assert set(silence_rows()) == {f"{node}_silence_{case}_v" for node in ("v1", "v2", "lp") for case in ("1m9", "5m")}
    assert set(silence_rows().values()) == {0.005}


def test_silence_after_a_clean_ring_meets_the_rows(tmp_path):
    found = figures(post("stopband_post.py", stopband_folder(tmp_path)))
    for figure, limit in silence_rows().items():
        # the ring is below the 10 nV that wrdata resolves at 1.5 V by the window's start
        assert found[figure] < 1e-7
        assert found[figure] <= limit


def test_silence_rows_fail_a_planted_oscillation(tmp_path):
    # deliberate test input: a 200 kHz rail-to-rail oscillation from the middle of the burst to the end
    planted = {node: oscillation(1.5, start=5e-6) for node in range(3)}
    folder = stopband_folder(tmp_path, silences={"1m9": {"extra": planted}, "5m": {"extra": planted}})
    found = figures(post("stopband_post.py", folder))
    for figure, limit in silence_rows().items():
        assert found[figure] == pytest.approx(1.5, abs=1e-3)
        assert found[figure] > limit


@pytest.mark.parametrize("case", ["1m9", "5m"])
@pytest.mark.parametrize("node, name", [(0, "v1"), (1, "v2"), (2, "lp")])
@pytest.mark.parametrize("factor", [0.99, 1.01])
def test_silence_just_inside_and_past_its_row(tmp_path, case, node, name, factor):
    limit = silence_rows()[f"{name}_silence_{case}_v"]
    silences = {"1m9": {}, "5m": {}}
    silences[case] = {"extra": {node: oscillation(factor * limit)}}
    found = figures(post("stopband_post.py", stopband_folder(tmp_path, silences=silences)))
    assert found[f"{name}_silence_{case}_v"] == pytest.approx(factor * limit, rel=1e-4)
    assert (found[f"{name}_silence_{case}_v"] <= limit) == (factor < 1)
    assert sum(value > 1e-7 for figure, value in found.items() if "_silence_" in figure) == 1


@pytest.mark.parametrize("offset", [0.001, -0.001])
def test_silence_takes_the_greater_side(tmp_path, offset):
    # an offset of 1 mV under a 5 mV oscillation gives 6 mV on one side and 4 mV on the other
    silences = {"1m9": {"extra": {0: oscillation(0.005, offset)}}, "5m": {}}
    found = figures(post("stopband_post.py", stopband_folder(tmp_path, silences=silences)))
    assert found["v1_silence_1m9_v"] == pytest.approx(0.006, rel=1e-4)


@pytest.mark.parametrize("swings", [(0.011, 0, 0), (0, 0, 0.011)])
def test_a_burst_on_one_node_is_enough(tmp_path, swings):
    silences = {"1m9": {"swings": swings}, "5m": {"swings": swings[::-1]}}
    found = figures(post("stopband_post.py", stopband_folder(tmp_path, silences=silences)))
    assert all(found[figure] < 1e-7 for figure in silence_rows())


def test_silence_post_refuses(tmp_path):
    refused(post("stopband_post.py", stopband_folder(tmp_path / "missing", silences={"1m9": {}})),
            "stopband_5m_silence.dat: no such file")
    refused(post("stopband_post.py", stopband_folder(tmp_path / "short", silences={"1m9": {"end": 34.9e-6}, "5m": {}})),
            "stopband_1m9_silence.dat: the record is 3.49e-05 s, shorter than the burst")
    refused(post("stopband_post.py", stopband_folder(tmp_path / "late", silences={"1m9": {}, "5m": {"start": 1e-9}})),
            "stopband_5m_silence.dat: the record starts at 1e-09 s")
    # a burst that moves no node by 10 mV
    quiet = {"1m9": {"swings": (0.009, 0.009, 0.009)}, "5m": {}}
    refused(post("stopband_post.py", stopband_folder(tmp_path / "quiet", silences=quiet)), "input did not arrive")

    # one field of a line in the window: the time of v(hp), then the values of v(bp) and v(lp)
    for name, column, text, pattern in (("garbled", 0, "3.4q-05", "not a number"), ("nan", 3, "nan", "not finite"),
                                        ("infinite", 5, "-inf", "not finite")):
        folder = stopband_folder(tmp_path / name)
        lines = (folder / "stopband_5m_silence.dat").read_text().splitlines()
        fields = lines[-100].split()
        fields[column] = text
        lines[-100] = " ".join(fields)
        (folder / "stopband_5m_silence.dat").write_text("\n".join(lines) + "\n")
        refused(post("stopband_post.py", folder), pattern)

    # a gap of 40 ns in the window, past the 25 ns that eight samples a period at 5 MHz allow
    folder = stopband_folder(tmp_path / "gap")
    lines = (folder / "stopband_5m_silence.dat").read_text().splitlines()
    times = [float(line.split()[0]) for line in lines]
    kept = [line for line, moment in zip(lines, times) if not 30e-6 < moment < 30.04e-6]
    (folder / "stopband_5m_silence.dat").write_text("\n".join(kept) + "\n")
    refused(post("stopband_post.py", folder), "time step")
