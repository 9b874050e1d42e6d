import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from samplechain import measure, spice
from samplechain.measure import MINIMUM_POINTS, MeasureError, gains, read_wrdata, resonance

ROOT = Path(__file__).resolve().parents[1]
NAMES = ["v(bp)", "v(lp)", "v(hp)"]
FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$", re.M)
LEVEL = 1 / math.sqrt(2)


def sweep():
    # ac dec 200 10k 100meg
    return np.logspace(4, 8, 801)


def second_order(frequency, f0, q, bp_gain=15e3, lp_gain=13.3e3, hp_gain=18.8e3):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    denominator = s * s + (w0 / q) * s + w0 * w0
    return (bp_gain * (w0 / q) * s / denominator, lp_gain * w0 * w0 / denominator,
            hp_gain * s * s / denominator)


def bump(frequency, centre, height, width):
    # a gaussian in log frequency is a parabola in dB, so its peak is found exactly
    return height * np.exp(-((np.log10(frequency) - math.log10(centre)) / width) ** 2)


def wrdata_text(frequency, vectors):
    lines = []
    for index, value in enumerate(frequency):
        fields = []
        for vector in vectors:
            fields += [value, vector[index].real, vector[index].imag]
        lines.append("".join(f"{field: .8e} " for field in fields))
    return "\n".join(lines) + "\n"


def normal_state(folder, lowpass=1.5):
    # the levels and the boost's rest state that ac.sp writes beside ac.dat
    (Path(folder) / "dc_state.dat").write_text(f"analysis lp bp hp vcm\nac {lowpass} 1.50003 1.49998 1.5\n")
    (Path(folder) / "boost_rest.dat").write_text(
        "conveyor pull push\n" + "".join(f"xccii{index} -0.314828 0.120961\n" for index in range(5)))


def write_wrdata(folder, frequency, vectors):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ac.dat").write_text(wrdata_text(frequency, vectors))
    normal_state(folder)
    return folder / "ac.dat"


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("PYTHONPATH", None)
    return subprocess.run([sys.executable, "benches/ac_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(folder):
    result = post(folder)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    matches = [FIGURE.match(line) for line in lines]
    assert all(matches), lines
    return {match.group(1): float(match.group(2)) for match in matches}


def without_q(folder, pattern):
    # the bandpass has no q; the other figures stand and the q rows fail as not measured
    result = post(folder)
    assert result.returncode == 0, result.stderr
    assert not re.search(r"^q = ", result.stdout, re.M)
    assert re.search(r"^f0_hz = ", result.stdout, re.M)
    assert re.search("no q: " + pattern, result.stderr), result.stderr
    return result


def refused(folder, pattern):
    result = post(folder)
    assert result.returncode != 0
    # figures measured before the refusal may stand, q never does
    assert not re.search(r"^q = ", result.stdout, re.M)
    assert re.search(pattern, result.stderr), result.stderr
    return result


def printed(result):
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def no_rejection(folder, pattern):
    result = refused(folder, "no lp_reject_db: .*" + pattern)
    assert not re.search(r"^lp_reject_db = ", result.stdout, re.M)
    return result


def reject_limit():
    rows = tomllib.loads((ROOT / "signoff" / "biquad_class1a.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == "lp_reject"]
    assert row["figure"] == "ac.lp_reject_db" and "min" not in row and "corners" not in row
    return row["max"]


# hand-computed second-order responses

@pytest.mark.parametrize("f0, q", [(1e6, 0.707), (0.9e6, 0.5), (1.13e6, 2.0), (1.04e6, 0.6363)])
def test_second_order_through_post(tmp_path, f0, q):
    frequency = sweep()
    write_wrdata(tmp_path, frequency, second_order(frequency, f0, q))
    measured = figures(tmp_path)
    assert sorted(measured) == ["boost_pull_v", "boost_push_v", "boost_rest_v", "bp_peak_kohm", "f0_hz", "fit_f0_hz",
                                "fit_q", "hp_gain_kohm", "lp_gain_kohm", "lp_reject_db", "q"]
    assert measured["fit_f0_hz"] == pytest.approx(f0, rel=1e-6)
    assert measured["fit_q"] == pytest.approx(q, rel=1e-6)
    _, lowpass, _ = second_order(frequency[:1], f0, q)
    _, _, highpass = second_order(frequency[-1:], f0, q)
    assert measured["f0_hz"] == pytest.approx(f0, rel=1e-3)
    assert measured["q"] == pytest.approx(q, rel=1e-3)
    assert measured["bp_peak_kohm"] == pytest.approx(15.0, rel=1e-3)
    assert measured["lp_gain_kohm"] == pytest.approx(abs(lowpass[0]) / 1e3, rel=1e-3)
    assert measured["hp_gain_kohm"] == pytest.approx(abs(highpass[0]) / 1e3, rel=1e-3)
    assert measured["lp_reject_db"] == pytest.approx(-10 * math.log10(24 ** 2 + 25 / q ** 2), abs=0.01)


def test_printed_lines(tmp_path):
    frequency = sweep()
    vectors = second_order(frequency, 1.13e6, 2.0)
    write_wrdata(tmp_path, frequency, vectors)
    read, columns = read_wrdata(tmp_path / "ac.dat", NAMES)
    peak = resonance(read, columns["v(bp)"])
    ends = gains(read, columns["v(lp)"], columns["v(hp)"])
    fit = measure.lowpass_fit(read, columns["v(lp)"], 1e6)
    rejection = measure.lowpass_rejection(read, columns["v(lp)"], peak["f0_hz"])
    assert post(tmp_path).stdout.splitlines() == [
        f"f0_hz = {peak['f0_hz']:.8g}", f"bp_peak_kohm = {peak['peak'] / 1e3:.8g}",
        f"lp_gain_kohm = {ends['lowpass'] / 1e3:.8g}", f"hp_gain_kohm = {ends['highpass'] / 1e3:.8g}",
        f"fit_f0_hz = {fit['f0_hz']:.8g}", f"fit_q = {fit['q']:.8g}", "boost_pull_v = -0.314828",
        "boost_push_v = 0.120961", "boost_rest_v = 0.120961", f"lp_reject_db = {rejection:.8g}",
        f"q = {peak['q']:.8g}"]


def test_design_gains(tmp_path):
    frequency = sweep()
    write_wrdata(tmp_path, frequency, second_order(frequency, 1e6, 0.707))
    measured = figures(tmp_path)
    assert measured["lp_gain_kohm"] == pytest.approx(13.3, rel=1e-3)
    assert measured["hp_gain_kohm"] == pytest.approx(18.8, rel=1e-3)


# ngspice: parallel R, L, C driven by 1 A

RLC = """parallel rlc
i1 0 bp dc 0 ac 1
r1 bp 0 {r}
l1 bp 0 {l}
c1 bp 0 {c}
i2 0 la dc 0 ac 1
c2 la 0 16.926p
l2 la lp 1.4966m
r2 lp 0 13.3k
i3 0 hp dc 0 ac 1
r3 hp 0 18.8k
l3 hp 0 3m
.control
ac dec 200 10k 100meg
wrdata ac.dat v(bp) v(lp) v(hp)
.endc
.end
"""


@pytest.mark.parametrize("r, l, c", [(150.0, 10e-6, 2.5e-9), (56.0, 10e-6, 2.7e-9)])
def test_ngspice_rlc(tmp_path, r, l, c):
    spice.run(RLC.format(r=r, l=l, c=c), tmp_path, [])
    normal_state(tmp_path)
    measured = figures(tmp_path)
    assert measured["f0_hz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(l * c)), rel=1e-3)
    assert measured["q"] == pytest.approx(r * math.sqrt(c / l), rel=1e-3)
    assert measured["bp_peak_kohm"] == pytest.approx(r / 1e3, rel=1e-3)

    frequency, _ = read_wrdata(tmp_path / "ac.dat", NAMES)
    assert frequency[0] == pytest.approx(1e4) and frequency[-1] == pytest.approx(1e8)
    # the inductor's current through 13.3 kOhm: 1 MHz and Q = 0.707
    s = 2j * math.pi * frequency[0]
    lowpass = 13.3e3 / abs(1 + s * 13.3e3 * 16.926e-12 + s * s * 1.4966e-3 * 16.926e-12)
    assert measured["fit_f0_hz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(1.4966e-3 * 16.926e-12)), rel=1e-4)
    assert measured["fit_q"] == pytest.approx(math.sqrt(1.4966e-3 / 16.926e-12) / 13.3e3, rel=1e-4)
    assert measured["fit_q"] == pytest.approx(0.707, rel=1e-3)
    omega_l = 2j * math.pi * frequency[-1] * 3e-3
    highpass = abs(18.8e3 * omega_l / (18.8e3 + omega_l))
    assert measured["lp_gain_kohm"] == pytest.approx(lowpass / 1e3, rel=1e-3)
    assert measured["hp_gain_kohm"] == pytest.approx(highpass / 1e3, rel=1e-3)


def test_ngspice_layout(tmp_path):
    spice.run(RLC.format(r=150.0, l=10e-6, c=2.5e-9), tmp_path, [])
    lines = (tmp_path / "ac.dat").read_text().splitlines()
    assert len(lines) == 801
    fields = lines[0].split()
    assert len(fields) == 9
    assert fields[0] == fields[3] == fields[6]


# refusals through the post script

def test_missing_file(tmp_path):
    normal_state(tmp_path)
    result = refused(tmp_path, "ac.dat: no such file")
    assert not result.stdout
    with pytest.raises(MeasureError, match="ac.dat: no such file"):
        read_wrdata(tmp_path / "ac.dat", NAMES)


def test_abnormal_or_missing_dc_state(tmp_path):
    # a response that gives every figure, but the ac started away from the normal state
    frequency = sweep()
    write_wrdata(tmp_path, frequency, second_order(frequency, 1e6, 0.707))
    normal_state(tmp_path, lowpass=0.26)
    result = refused(tmp_path, r"ac_post: ac started from LP at 0.2600 V")
    assert result.stdout == ""
    (tmp_path / "dc_state.dat").unlink()
    result = refused(tmp_path, "dc_state.dat: no such file")
    assert result.stdout == ""


def test_unset_folder():
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, "benches/ac_post.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


def test_swapped_order(tmp_path):
    frequency = sweep()
    bandpass, lowpass, highpass = second_order(frequency, 1e6, 0.707)
    write_wrdata(tmp_path, frequency, [lowpass, bandpass, highpass])
    refused(tmp_path, "peak at the end")
    with pytest.raises(MeasureError, match="peak at the end"):
        resonance(frequency, lowpass)


def test_sweep_stops_below_upper_crossing(tmp_path):
    # the cut sweep also stops below 5 x f0, so through the post it has no rejection either
    frequency = sweep()
    vectors = second_order(frequency, 1e6, 0.707)
    keep = frequency < 1.5e6
    write_wrdata(tmp_path, frequency[keep], [vector[keep] for vector in vectors])
    no_rejection(tmp_path, "above the sweep's end")
    with pytest.raises(MeasureError, match="no upper"):
        resonance(frequency[keep], vectors[0][keep])


def test_upper_crossing_past_five_f0_through_post(tmp_path):
    # at Q = 0.2 the upper -3 dB crossing lies at 5.19 x f0, beyond a sweep that ends at 5.1 x f0
    frequency = sweep()
    vectors = second_order(frequency, 1e6, 0.2)
    keep = frequency < 5.1e6
    write_wrdata(tmp_path, frequency[keep], [vector[keep] for vector in vectors])
    result = without_q(tmp_path, "no upper -3 dB crossing")
    assert printed(result)["lp_reject_db"] == pytest.approx(-10 * math.log10(24 ** 2 + 25 / 0.2 ** 2), abs=0.01)


def test_garbled_line(tmp_path):
    frequency = sweep()
    path = write_wrdata(tmp_path, frequency, second_order(frequency, 1e6, 0.707))
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")
    result = refused(tmp_path, r"ac.dat:301: not a number")
    assert not result.stdout
    with pytest.raises(MeasureError, match=r"ac.dat:301: not a number"):
        read_wrdata(path, NAMES)


def test_frequency_columns_disagree(tmp_path):
    frequency = sweep()
    path = write_wrdata(tmp_path, frequency, second_order(frequency, 1e6, 0.707))
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    fields[3] = f"{float(fields[3]) * 1.001:.8e}"
    lines[500] = " " + "  ".join(fields) + " "
    path.write_text("\n".join(lines) + "\n")
    refused(tmp_path, r"ac.dat:501: frequency columns differ")
    with pytest.raises(MeasureError, match=r"ac.dat:501: frequency columns differ"):
        read_wrdata(path, NAMES)


# reader refusals

def damaged(tmp_path, edit):
    frequency = sweep()[:40]
    path = write_wrdata(tmp_path, frequency, second_order(frequency, 1e5, 0.707))
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    return path


def test_reads_own_layout(tmp_path):
    frequency = sweep()[:40]
    vectors = second_order(frequency, 1e5, 0.707)
    read, columns = read_wrdata(write_wrdata(tmp_path, frequency, vectors), NAMES)
    assert np.allclose(read, frequency, rtol=1e-8)
    for name, vector in zip(NAMES, vectors):
        assert np.allclose(columns[name], vector, rtol=1e-7)


def test_short_line(tmp_path):
    path = damaged(tmp_path, lambda lines: lines[:7] + [" ".join(lines[7].split()[:8])] + lines[8:])
    with pytest.raises(MeasureError, match=r":8: 8 columns"):
        read_wrdata(path, NAMES)


def test_blank_line(tmp_path):
    path = damaged(tmp_path, lambda lines: lines[:20] + [""] + lines[20:])
    with pytest.raises(MeasureError, match=r":21: 0 columns"):
        read_wrdata(path, NAMES)


def test_header_line(tmp_path):
    # wrdata with wr_vecnames set writes the names first
    path = damaged(tmp_path, lambda lines: [" frequency v(bp) frequency v(lp) frequency v(hp)"] + lines)
    with pytest.raises(MeasureError, match=r":1: 6 columns"):
        read_wrdata(path, NAMES)


def test_names_do_not_match_columns(tmp_path):
    path = damaged(tmp_path, lambda lines: lines)
    with pytest.raises(MeasureError, match=r":1: 9 columns where v\(bp\), v\(lp\) take 6"):
        read_wrdata(path, NAMES[:2])
    with pytest.raises(MeasureError, match="take 12"):
        read_wrdata(path, NAMES + ["v(iin)"])


def test_real_vectors_refused(tmp_path):
    # a real vector takes two columns, and three of them fill six
    path = damaged(tmp_path, lambda lines: [" ".join(line.split()[:6]) for line in lines])
    with pytest.raises(MeasureError, match="6 columns"):
        read_wrdata(path, NAMES)


def test_frequency_not_rising(tmp_path):
    path = damaged(tmp_path, lambda lines: lines[:11] + [lines[10]] + lines[12:])
    with pytest.raises(MeasureError, match=r":12: frequency .* does not rise"):
        read_wrdata(path, NAMES)
    path = damaged(tmp_path, lambda lines: lines[::-1])
    with pytest.raises(MeasureError, match=r":2: frequency .* does not rise"):
        read_wrdata(path, NAMES)


def test_non_finite(tmp_path):
    for text in ("nan", "inf", "-inf"):
        def edit(lines):
            fields = lines[5].split()
            fields[4] = text
            return lines[:5] + [" ".join(fields)] + lines[6:]
        with pytest.raises(MeasureError, match=r":6: value not finite"):
            read_wrdata(damaged(tmp_path, edit), NAMES)


def test_minimum_points(tmp_path):
    frequency = sweep()[:MINIMUM_POINTS]
    vectors = second_order(frequency, 1e5, 0.707)
    assert len(read_wrdata(write_wrdata(tmp_path, frequency, vectors), NAMES)[0]) == MINIMUM_POINTS
    write_wrdata(tmp_path, frequency[1:], [vector[1:] for vector in vectors])
    with pytest.raises(MeasureError, match=f"{MINIMUM_POINTS - 1} points, fewer than"):
        read_wrdata(tmp_path / "ac.dat", NAMES)


def test_empty_file(tmp_path):
    (tmp_path / "ac.dat").write_text("")
    normal_state(tmp_path)
    refused(tmp_path, "0 points")


# limits of the peak and the crossings

def test_peak_at_last_and_first_sample():
    frequency = sweep()
    centre = int(np.argmin(abs(frequency - 1e6)))
    bandpass = second_order(frequency, frequency[centre], 50.0)[0]
    assert np.all(abs(bandpass[[centre - 1, centre + 1]]) < LEVEL * abs(bandpass[centre]))

    whole = resonance(frequency, bandpass)
    assert whole["f0_hz"] == pytest.approx(frequency[centre], rel=1e-9)

    # at 200 points a decade a Q of 50 spans one sample, so the crossings come out coarse
    # and the cut sweeps are held to the whole one
    with pytest.raises(MeasureError, match="peak at the end"):
        resonance(frequency[:centre + 1], bandpass[:centre + 1])
    assert resonance(frequency[:centre + 2], bandpass[:centre + 2]) == pytest.approx(whole, rel=1e-12)

    with pytest.raises(MeasureError, match="peak at the end"):
        resonance(frequency[centre:], bandpass[centre:])
    assert resonance(frequency[centre - 1:], bandpass[centre - 1:]) == pytest.approx(whole, rel=1e-12)


def test_peak_at_end_through_post(tmp_path):
    frequency = sweep()
    centre = int(np.argmin(abs(frequency - 1e6)))
    vectors = second_order(frequency, frequency[centre], 50.0)
    write_wrdata(tmp_path / "last", frequency[:centre + 1], [v[:centre + 1] for v in vectors])
    refused(tmp_path / "last", "peak at the end")
    write_wrdata(tmp_path / "inside", frequency[:centre + 2], [v[:centre + 2] for v in vectors])
    result = no_rejection(tmp_path / "inside", "above the sweep's end")
    assert printed(result)["f0_hz"] == pytest.approx(frequency[centre], rel=1e-3)


def crossing_sample(frequency, bandpass, side):
    magnitude = abs(bandpass)
    top = int(np.argmax(magnitude))
    below = np.flatnonzero(magnitude < LEVEL * magnitude[top])
    return below[below < top][-1] if side == "low" else below[below > top][0]


def test_lower_crossing_inside_and_outside():
    frequency = sweep()
    bandpass = second_order(frequency, 1e6, 0.707)[0]
    whole = resonance(frequency, bandpass)
    first = crossing_sample(frequency, bandpass, "low")

    measured = resonance(frequency[first:], bandpass[first:])
    assert measured["f_low_hz"] == pytest.approx(whole["f_low_hz"], rel=1e-12)
    assert measured["q"] == pytest.approx(0.707, rel=1e-3)
    with pytest.raises(MeasureError, match="no lower -3 dB crossing"):
        resonance(frequency[first + 1:], bandpass[first + 1:])


def test_upper_crossing_inside_and_outside():
    frequency = sweep()
    bandpass = second_order(frequency, 1.13e6, 2.0)[0]
    whole = resonance(frequency, bandpass)
    last = crossing_sample(frequency, bandpass, "high")

    measured = resonance(frequency[:last + 1], bandpass[:last + 1])
    assert measured["f_high_hz"] == pytest.approx(whole["f_high_hz"], rel=1e-12)
    assert measured["q"] == pytest.approx(2.0, rel=1e-3)
    with pytest.raises(MeasureError, match="no upper -3 dB crossing"):
        resonance(frequency[:last], bandpass[:last])


def test_lower_crossing_through_post(tmp_path):
    # a sweep from the lower crossing starts too near f0 for its first sample to be the DC gain
    frequency = sweep()
    vectors = second_order(frequency, 1e6, 0.707)
    first = crossing_sample(frequency, vectors[0], "low")
    for name, start in (("inside", first), ("outside", first + 1)):
        write_wrdata(tmp_path / name, frequency[start:], [v[start:] for v in vectors])
        result = no_rejection(tmp_path / name, "not the DC gain")
        assert printed(result)["f0_hz"] == pytest.approx(1e6, rel=1e-3)


# picking the peak

@pytest.mark.parametrize("fraction", [0.4, 0.5, 0.6])
def test_top_between_two_samples(fraction):
    frequency = sweep()
    centre = frequency[400] * (frequency[401] / frequency[400]) ** fraction
    measured = resonance(frequency, bump(frequency, centre, 2.0, 0.1))
    assert measured["f0_hz"] == pytest.approx(centre, rel=1e-9)
    assert measured["peak"] == pytest.approx(2.0, rel=1e-9)
    half = 0.1 * math.sqrt(math.log(math.sqrt(2)))
    assert measured["q"] == pytest.approx(1 / (10 ** half - 10 ** -half), rel=1e-3)


@pytest.mark.parametrize("taller, shorter", [(1e6, 8e6), (8e6, 1e6)])
def test_taller_of_two_peaks(taller, shorter):
    frequency = sweep()
    response = bump(frequency, taller, 1.0, 0.1) + bump(frequency, shorter, 0.69, 0.1)
    assert resonance(frequency, response)["f0_hz"] == pytest.approx(taller, rel=1e-9)


@pytest.mark.parametrize("taller, shorter", [(1e6, 8e6), (8e6, 1e6)])
def test_second_peak_above_level(taller, shorter):
    frequency = sweep()
    response = bump(frequency, taller, 1.0, 0.1) + bump(frequency, shorter, 0.72, 0.1)
    with pytest.raises(MeasureError, match="second bandpass peak"):
        resonance(frequency, response)


@pytest.mark.parametrize("heights", [(1.0, 0.95), (0.95, 1.0)])
def test_dip_above_level(heights):
    frequency = sweep()
    response = bump(frequency, 1e6, heights[0], 0.05) + bump(frequency, 10 ** 6.09, heights[1], 0.05)
    with pytest.raises(MeasureError, match="second bandpass peak .* between"):
        resonance(frequency, response)


def test_second_peak_through_post(tmp_path):
    frequency = sweep()
    bandpass, lowpass, highpass = second_order(frequency, 1e6, 2.0)
    write_wrdata(tmp_path, frequency, [bandpass + bump(frequency, 20e6, 12e3, 0.1), lowpass, highpass])
    without_q(tmp_path, "second bandpass peak")


# gains and argument checks

def test_gains_take_the_ends():
    frequency = sweep()[:20]
    lowpass = np.linspace(3.0, 1.0, 20) * (1 + 1j)
    highpass = np.linspace(1.0, 4.0, 20) * 1j
    assert gains(frequency, lowpass, highpass) == {"lowpass": pytest.approx(3 * math.sqrt(2)),
                                                   "highpass": pytest.approx(4.0)}


def test_lengths_must_match():
    frequency = sweep()
    with pytest.raises(MeasureError, match="800 response points for 801"):
        resonance(frequency, second_order(frequency, 1e6, 0.707)[0][:-1])
    with pytest.raises(MeasureError, match="response points"):
        gains(frequency, np.ones(801), np.ones(800))


def test_zero_response():
    with pytest.raises(MeasureError):
        resonance(sweep(), np.zeros(801))


def test_zero_beside_peak():
    response = np.zeros(801)
    response[400] = 1.0
    with pytest.raises(MeasureError, match="zero beside the peak"):
        resonance(sweep(), response)


@pytest.mark.parametrize("f0, q", [(1e6, 0.707), (1.17e6, 0.77), (0.9e6, 2.0)])
def test_lowpass_fit_of_a_second_order_lowpass(f0, q):
    frequency = sweep()
    _, lowpass, _ = second_order(frequency, f0, q)
    for top in (0.5e6, 1.0e6, 2.0e6):
        pair = measure.lowpass_fit(frequency, -lowpass, top)
        assert pair["f0_hz"] == pytest.approx(f0, rel=1e-6)
        assert pair["q"] == pytest.approx(q, rel=1e-6)
        assert pair["dc"] == pytest.approx(-13.3e3, rel=1e-6)


def test_lowpass_fit_folds_a_far_pole_in():
    # a third pole at 20 MHz adds about f0 / (q 20 MHz) = 7 % to the s^2 term, so f0 reads 3.4 % low
    frequency = sweep()
    _, lowpass, _ = second_order(frequency, 1e6, 0.707)
    lowpass = lowpass / (1 + 1j * frequency / 20e6)
    pair = measure.lowpass_fit(frequency, lowpass, 1e6)
    assert pair["f0_hz"] == pytest.approx(1e6 / math.sqrt(1 + 1 / (0.707 * 20)), rel=2e-3)
    assert 0.707 < pair["q"] < 0.707 * 1.03


def test_lowpass_fit_refusals():
    frequency = sweep()
    _, lowpass, _ = second_order(frequency, 1e6, 0.707)
    with pytest.raises(measure.MeasureError, match="fewer than"):
        measure.lowpass_fit(frequency, lowpass, frequency[8])
    assert measure.lowpass_fit(frequency, lowpass, frequency[9])["q"] > 0
    with pytest.raises(measure.MeasureError, match="zero"):
        measure.lowpass_fit(frequency, lowpass * 0, 1e6)
    # a right-half-plane pair
    s = 1j * frequency / 1e6
    with pytest.raises(measure.MeasureError, match="no stable"):
        measure.lowpass_fit(frequency, 1 / (1 - s / 0.707 + s * s), 1e6)


def test_hump_leaves_f0_and_the_fit_but_no_q(tmp_path):
    # a second bandpass hump above -3 dB, as the biquad shows near 6 MHz
    frequency = sweep()
    bandpass, lowpass, highpass = second_order(frequency, 1e6, 0.707)
    bandpass = bandpass + bump(frequency, 6e6, 12e3, 0.15)
    write_wrdata(tmp_path, frequency, (bandpass, lowpass, highpass))
    result = without_q(tmp_path, "second bandpass peak")
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["f0_hz"]) == pytest.approx(1e6, rel=0.01)
    assert float(printed["fit_q"]) == pytest.approx(0.707, rel=1e-6)
    found = measure.figures(frequency, bandpass, lowpass, 1e6)
    assert math.isnan(found["q"]) and found["fit_q"] == pytest.approx(0.707, rel=1e-6)


# lowpass rejection at five times f0

def test_rejection_of_second_order_through_post(tmp_path):
    frequency = sweep()
    write_wrdata(tmp_path, frequency, second_order(frequency, 1e6, 0.707))
    measured = figures(tmp_path)["lp_reject_db"]
    assert measured == pytest.approx(-27.96, abs=0.1)
    assert measured <= reject_limit()


def test_first_order_lowpass_misses_the_row(tmp_path):
    frequency = sweep()
    bandpass, _, highpass = second_order(frequency, 1e6, 0.707)
    lowpass = -13.3e3 / (1 + 1j * frequency / 1e6)
    write_wrdata(tmp_path, frequency, (bandpass, lowpass, highpass))
    measured = figures(tmp_path)["lp_reject_db"]
    assert measured == pytest.approx(-10 * math.log10(26), abs=0.01)
    assert measured > reject_limit()


@pytest.mark.parametrize("offset, meets", [(0.1, False), (-0.1, True)])
def test_rejection_just_past_and_inside_the_row(tmp_path, offset, meets):
    # a Butterworth lowpass with its pole pair at k x f0 falls 10 log10(1 + (5 / k)^4) dB at 5 x f0
    target = reject_limit() + offset
    frequency = sweep()
    bandpass, _, highpass = second_order(frequency, 1e6, 0.707)
    k = 5 / (10 ** (-target / 10) - 1) ** 0.25
    _, lowpass, _ = second_order(frequency, k * 1e6, 1 / math.sqrt(2))
    write_wrdata(tmp_path, frequency, (bandpass, lowpass, highpass))
    measured = figures(tmp_path)["lp_reject_db"]
    assert measured == pytest.approx(target, abs=0.01)
    assert (measured <= reject_limit()) == meets


@pytest.mark.parametrize("end, measured", [(4.995e6, False), (5.005e6, True)])
def test_sweep_end_near_five_f0_through_post(tmp_path, end, measured):
    frequency = sweep()
    frequency = np.append(frequency[frequency < end], end)
    write_wrdata(tmp_path, frequency, second_order(frequency, 1e6, 0.707))
    if measured:
        assert figures(tmp_path)["lp_reject_db"] == pytest.approx(-27.96, abs=0.1)
    else:
        no_rejection(tmp_path, r"5 x f0 = 5e\+06 Hz lies above the sweep's end at 4.995e\+06 Hz")


def flat_then_falling():
    # flat up to 100 kHz and falling 40 dB a decade above it, a straight line in dB on either side
    frequency = sweep()
    return frequency, (1 + 1j) * np.minimum(1.0, (frequency / 1e5) ** -2)


def test_rejection_between_and_at_samples():
    frequency, lowpass = flat_then_falling()
    assert 5e6 not in frequency
    rejection = measure.lowpass_rejection
    assert rejection(frequency, lowpass, 1e6) == pytest.approx(-40 * math.log10(50), abs=1e-9)
    assert rejection(frequency, lowpass, frequency[540] / 5) == pytest.approx(-68, abs=1e-9)
    assert rejection(frequency, lowpass, frequency[-1] / 5 * (1 - 1e-9)) == pytest.approx(-120, abs=1e-6)
    assert rejection(frequency, lowpass, frequency[-1] / 5) == pytest.approx(-120, abs=1e-9)


def test_rejection_sweep_ends_and_start():
    frequency, lowpass = flat_then_falling()
    with pytest.raises(MeasureError, match="above the sweep's end"):
        measure.lowpass_rejection(frequency, lowpass, frequency[-1] / 5 * (1 + 1e-6))
    # the first sample stands for DC only a decade or more below f0
    with pytest.raises(MeasureError, match="not the DC gain"):
        measure.lowpass_rejection(frequency, lowpass, frequency[0] * 10 * (1 - 1e-6))
    at_decade = measure.lowpass_rejection(frequency, lowpass, frequency[0] * 10)
    assert at_decade == pytest.approx(-40 * math.log10(5), abs=1e-9)


@pytest.mark.parametrize("f0", [math.nan, math.inf, -math.inf, 0.0, -1e6, None, "1e6", True])
def test_rejection_refuses_f0(f0):
    frequency, lowpass = flat_then_falling()
    with pytest.raises(MeasureError, match="not a positive number"):
        measure.lowpass_rejection(frequency, lowpass, f0)


def test_rejection_refuses_responses():
    frequency, lowpass = flat_then_falling()
    for index in (0, 539, 540):
        damaged = lowpass.copy()
        damaged[index] = 0
        with pytest.raises(MeasureError, match="zero at"):
            measure.lowpass_rejection(frequency, damaged, 1e6)
    damaged = lowpass.copy()
    damaged[300] = complex(math.nan, 0)
    with pytest.raises(MeasureError, match="not finite"):
        measure.lowpass_rejection(frequency, damaged, 1e6)
    with pytest.raises(MeasureError, match="response points"):
        measure.lowpass_rejection(frequency, lowpass[:-1], 1e6)
