import math
from pathlib import Path

import numpy as np

MINIMUM_POINTS = 10
REJECTION_MULTIPLE = 5
DC_SPAN = 10


class MeasureError(ValueError):
    pass


def read_columns(path, names, width, axis="frequency", error=MeasureError, least=MINIMUM_POINTS):
    """The rows of ngspice's wrdata, `width` columns per vector with the swept axis first, as one array.

    A line holds width * len(names) numbers and no header. The axis columns of a line must agree and rise
    from line to line, and a failure is raised as `error`.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise error(f"{path}: no vector names given")
    if not path.is_file():
        raise error(f"{path}: no such file")
    columns = width * len(names)

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != columns:
            raise error(f"{path}:{number}: {len(fields)} columns where {', '.join(names)} take {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: value not finite in {line.strip()!r}")
        scales = values[0::width]
        if any(scale != scales[0] for scale in scales):
            raise error(f"{path}:{number}: {axis} columns differ {scales}")
        if rows and scales[0] <= rows[-1][0]:
            raise error(f"{path}:{number}: {axis} {scales[0]:g} does not rise from {rows[-1][0]:g}")
        rows.append(values)

    if len(rows) < least:
        raise error(f"{path}: {len(rows)} points, fewer than {least}")
    return np.array(rows)


def read_wrdata(path, names):
    """Frequency and one complex array per name from ngspice's wrdata of complex ac vectors.

    Every vector takes three columns (frequency, real, imaginary).
    """
    path, names = Path(path), list(names)
    table = read_columns(path, names, 3)
    frequency = table[:, 0]
    if frequency[0] <= 0:
        raise MeasureError(f"{path}:1: frequency {frequency[0]:g} is not positive")
    vectors = {name: table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2]
               for index, name in enumerate(names)}
    return frequency, vectors


def _check(frequency, *responses):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 3:
        raise MeasureError(f"{len(frequency)} frequency points, fewer than 3")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies are not positive and strictly rising")
    magnitudes = []
    for response in responses:
        magnitude = np.abs(np.asarray(response))
        if magnitude.shape != frequency.shape:
            raise MeasureError(f"{magnitude.shape[0]} response points for {len(frequency)} frequencies")
        if not np.all(np.isfinite(magnitude)):
            raise MeasureError("response not finite")
        magnitudes.append(magnitude)
    return frequency, magnitudes


def _crossing(x, level_db, decibels, inside, outside):
    # linear in dB against log frequency between the last sample above and the first below
    fraction = (decibels[inside] - level_db) / (decibels[inside] - decibels[outside])
    return 10 ** (x[inside] + fraction * (x[outside] - x[inside]))


def peak(frequency, bandpass):
    """f0 and magnitude of the bandpass peak, refined on a parabola in dB against log frequency."""
    found = _peak(*_check(frequency, bandpass))
    return {"f0_hz": found[0], "peak": found[1]}


def _peak(frequency, magnitudes):
    (magnitude,) = magnitudes
    count = len(frequency)
    top = int(np.argmax(magnitude))
    if top == 0 or top == count - 1:
        raise MeasureError(f"bandpass peak at the end of the sweep ({frequency[top]:g} Hz)")

    # peak: parabola through three samples, dB against log frequency
    x = np.log10(frequency)
    with np.errstate(divide="ignore"):
        decibels = 20 * np.log10(magnitude)
    x0, x1, x2 = x[top - 1:top + 2]
    y0, y1, y2 = decibels[top - 1:top + 2]
    if not (np.isfinite(y0) and np.isfinite(y2)):
        raise MeasureError(f"bandpass response is zero beside the peak at {frequency[top]:g} Hz")
    slope_low = (y1 - y0) / (x1 - x0)
    slope_high = (y2 - y1) / (x2 - x1)
    curvature = (slope_high - slope_low) / (x2 - x0)
    vertex = (x0 + x1) / 2 - slope_low / (2 * curvature)
    peak_db = y1 + slope_low * (vertex - x1) + curvature * (vertex - x0) * (vertex - x1)
    return 10 ** vertex, 10 ** (peak_db / 20), top, x, decibels, peak_db


def resonance(frequency, bandpass):
    """f0 and Q of a bandpass response sampled at rising frequencies."""
    frequency, (magnitude,) = _check(frequency, bandpass)
    count = len(frequency)
    f0, peak, top, x, decibels, peak_db = _peak(frequency, (magnitude,))

    # one region above -3 dB that rises to the peak and falls after it
    level_db = peak_db - 20 * math.log10(math.sqrt(2))
    above = decibels >= level_db
    low = top
    while low > 0 and above[low - 1]:
        low -= 1
    high = top
    while high < count - 1 and above[high + 1]:
        high += 1
    if low == 0:
        raise MeasureError(f"no lower -3 dB crossing above {frequency[0]:g} Hz")
    if high == count - 1:
        raise MeasureError(f"no upper -3 dB crossing below {frequency[-1]:g} Hz")
    others = np.flatnonzero(above[:low]).tolist() + (high + 1 + np.flatnonzero(above[high + 1:])).tolist()
    if others:
        raise MeasureError(f"second bandpass peak above -3 dB at {frequency[others[0]]:g} Hz")
    if np.any(np.diff(magnitude[low:top + 1]) < 0) or np.any(np.diff(magnitude[top:high + 1]) > 0):
        raise MeasureError(f"second bandpass peak above -3 dB between {frequency[low]:g} "
                           f"and {frequency[high]:g} Hz")

    f_low = _crossing(x, level_db, decibels, low, low - 1)
    f_high = _crossing(x, level_db, decibels, high, high + 1)
    return {"f0_hz": f0, "q": f0 / (f_high - f_low), "peak": peak,
            "f_low_hz": f_low, "f_high_hz": f_high}


def gains(frequency, lowpass, highpass):
    """|LP| at the lowest and |HP| at the highest swept frequency."""
    frequency, (low, high) = _check(frequency, lowpass, highpass)
    return {"lowpass": float(low[0]), "highpass": float(high[-1])}


def lowpass_rejection(frequency, lowpass, f0_hz):
    """|LP| at five times f0 over |LP| at the lowest swept frequency, in dB.

    Between samples the magnitude is interpolated in dB against log frequency. The lowest sample
    stands for the DC gain, so the sweep must start at least a decade below f0.
    """
    frequency, (magnitude,) = _check(frequency, lowpass)
    if isinstance(f0_hz, bool) or not isinstance(f0_hz, (int, float)) or not (math.isfinite(f0_hz) and f0_hz > 0):
        raise MeasureError(f"f0 {f0_hz!r} is not a positive number")
    target = REJECTION_MULTIPLE * f0_hz
    if frequency[0] * DC_SPAN > f0_hz:
        raise MeasureError(f"the sweep starts at {frequency[0]:g} Hz, less than a decade below f0 = {f0_hz:g} Hz, "
                           f"so its first sample is not the DC gain")
    if target > frequency[-1]:
        raise MeasureError(f"{REJECTION_MULTIPLE} x f0 = {target:g} Hz lies above the sweep's end "
                           f"at {frequency[-1]:g} Hz")

    # the samples on both sides of the target, or the one at it
    high = int(np.searchsorted(frequency, target))
    low = high if frequency[high] == target else high - 1
    if not np.all(magnitude[[0, low, high]] > 0):
        raise MeasureError(f"lowpass response is zero at {frequency[0]:g} Hz or beside {target:g} Hz")
    decibels = 20 * np.log10(magnitude[[low, high]] / magnitude[0])
    if low == high:
        return float(decibels[0])
    fraction = math.log10(target / frequency[low]) / math.log10(frequency[high] / frequency[low])
    return float(decibels[0] + fraction * (decibels[1] - decibels[0]))


def lowpass_fit(frequency, lowpass, top):
    """f0 and Q of the second-order lowpass that fits the response up to top.

    Poles and zeros far above top are folded into the fitted pair, so this is an
    equivalent second-order response, not the exact dominant pole pair.
    """
    frequency, (magnitude,) = _check(frequency, lowpass)
    if not np.all(magnitude > 0):
        raise MeasureError("lowpass response is zero")
    response = np.asarray(lowpass, dtype=complex)
    band = frequency <= top
    if band.sum() < MINIMUM_POINTS:
        raise MeasureError(f"fewer than {MINIMUM_POINTS} lowpass points up to {top:g} Hz")

    # 1/LP = a0 + a1 s + a2 s^2 with real coefficients, s scaled to the band's top
    s = 1j * frequency[band] / top
    inverse = 1 / response[band]
    columns = np.stack([np.ones_like(s), s, s * s], axis=1)
    system = np.vstack([columns.real, columns.imag])
    a0, a1, a2 = np.linalg.lstsq(system, np.concatenate([inverse.real, inverse.imag]), rcond=None)[0]
    if not (a0 * a2 > 0 and a0 * a1 > 0):
        raise MeasureError(f"the lowpass fit up to {top:g} Hz has no stable complex or real pole pair "
                           f"(a0 {a0:.4g}, a1 {a1:.4g}, a2 {a2:.4g})")
    return {"f0_hz": top * math.sqrt(a0 / a2), "q": math.sqrt(a0 * a2) / abs(a1), "dc": 1 / a0}


def figures(frequency, bandpass, lowpass, fit_top):
    """Bandpass f0 and Q (Q is nan where the bandpass has no single region above -3 dB) and the lowpass fit."""
    top = peak(frequency, bandpass)
    try:
        q = resonance(frequency, bandpass)["q"]
    except MeasureError:
        q = math.nan
    fit = lowpass_fit(frequency, lowpass, fit_top)
    return {"f0_hz": top["f0_hz"], "q": q, "fit_f0_hz": fit["f0_hz"], "fit_q": fit["q"]}
