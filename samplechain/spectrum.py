import math
import os
import re
import sys

import numpy as np

from samplechain import measure

MINIMUM_POINTS = 10
# largest time step allowed in the window, as samples per period of the highest harmonic
SAMPLES_PER_HARMONIC = 8
# a window may miss a whole number of periods by this fraction of a period
PERIOD_TOLERANCE = 1e-9
# least fundamental, against the largest bin of the spectrum (DC included)
FUNDAMENTAL_FLOOR = 1e-6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpectrumError(ValueError):
    pass


def read_waveform(path, names):
    """Time and one real array per name from ngspice's wrdata of real tran vectors.

    Every vector takes two columns (time, value), and the time columns of a line must agree.
    """
    names = list(names)
    table = measure.read_columns(path, names, 2, "time", SpectrumError)
    return table[:, 0], {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def read_point(path, names):
    """One value per name from ngspice's wrdata of an operating point, a single line of two columns per vector."""
    names = list(names)
    table = measure.read_columns(path, names, 2, "scale", SpectrumError, least=1)
    if len(table) != 1:
        raise SpectrumError(f"{path}: {len(table)} lines, where an operating point takes one")
    return {name: float(table[0, 2 * index + 1]) for index, name in enumerate(names)}


def window(time, values, frequency, periods, count=1):
    """The samples of the last `periods` periods of the record, from the sample before the window's start.

    Refuses a window that is not a whole number of periods, is longer than the record,
    or has a time step longer than a period of harmonic `count` over SAMPLES_PER_HARMONIC.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise SpectrumError(f"{values.size} values for {time.size} time points")
    if len(time) < MINIMUM_POINTS:
        raise SpectrumError(f"{len(time)} points, fewer than {MINIMUM_POINTS}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SpectrumError("waveform not finite")
    if np.any(np.diff(time) <= 0):
        raise SpectrumError("time does not rise strictly")
    if not (math.isfinite(frequency) and frequency > 0):
        raise SpectrumError(f"frequency {frequency!r} is not positive and finite")
    whole = round(periods) if math.isfinite(periods) else 0
    if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE:
        raise SpectrumError(f"a window of {periods!r} periods is not a whole number of periods")

    length = whole / frequency
    end = time[-1]
    start = end - length
    if start < time[0] - PERIOD_TOLERANCE / frequency:
        raise SpectrumError(f"a window of {whole} periods ({length:.6g} s) is longer than the record "
                            f"({end - time[0]:.6g} s)")
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    step = np.max(np.diff(time[first:]))
    longest = 1 / (frequency * count * SAMPLES_PER_HARMONIC)
    if step > longest * (1 + 1e-9):
        raise SpectrumError(f"time step {step:.4g} s in the window, longer than {longest:.4g} s "
                            f"({SAMPLES_PER_HARMONIC} samples per period of harmonic {count})")
    return start, time[first:], values[first:]


def _spectrum(time, values, frequency, periods, count):
    """One-sided amplitude spectrum of the window, resampled linearly onto a uniform grid.

    The grid covers exactly the window, which ends at the last sample, and holds a whole
    number of points per period, so harmonic k falls on bin k * periods.
    """
    if count < 2 or count != int(count):
        raise SpectrumError(f"harmonic count {count!r} is not a whole number of at least 2")
    count = int(count)
    start, inside, part = window(time, values, frequency, periods, count)
    whole = round(periods)

    # at least as many points as the record has in the window, and 4 per period of the top harmonic
    per_period = max(-(-int(np.count_nonzero(inside >= start)) // whole), 4 * count)
    points = per_period * whole
    grid = start + (inside[-1] - start) * np.arange(1, points + 1) / points
    spectrum = 2 * np.abs(np.fft.rfft(np.interp(grid, inside, part))) / points
    spectrum[0] /= 2
    return spectrum, whole


def _fundamental(spectrum, whole):
    # rounding alone leaves about 1e-16 of the waveform in every bin
    fundamental = spectrum[whole]
    if fundamental <= FUNDAMENTAL_FLOOR * np.max(spectrum):
        raise SpectrumError(f"no fundamental: {fundamental:.3g} against {np.max(spectrum):.3g} in the largest bin")
    return fundamental


def harmonics(time, values, frequency, periods, count):
    """Amplitudes of the fundamental and of harmonics 2 to `count`, from an FFT of the last `periods` periods."""
    spectrum, whole = _spectrum(time, values, frequency, periods, count)
    _fundamental(spectrum, whole)
    return spectrum[whole * np.arange(1, int(count) + 1)]


def nonharmonic_db(time, values, frequency, periods, count):
    """Everything in the window that is not DC or a harmonic, root-sum-square, below the fundamental in dB.

    A waveform that repeats at the input's period gives numerical noise only, and an
    oscillation of the circuit's own shows here, where no harmonic bin would catch it.
    """
    spectrum, whole = _spectrum(time, values, frequency, periods, count)
    if whole < 2:
        raise SpectrumError("a window of one period has no bins between the harmonics")
    fundamental = _fundamental(spectrum, whole)
    rest = np.delete(spectrum, np.arange(0, len(spectrum), whole))
    rest_power = float(np.sum(np.square(rest)))
    if rest_power <= 0:
        raise SpectrumError("no content between the harmonics, not even numerical noise")
    return 10 * math.log10(rest_power) - 20 * math.log10(fundamental)


def extremes(time, values, frequency, periods):
    """Least and greatest sample in the last `periods` periods of the record."""
    start, inside, part = window(time, values, frequency, periods)
    kept = part[inside >= start]
    return float(kept.min()), float(kept.max())


def level_db(amplitudes, order):
    """Harmonic `order` below the fundamental, in dB."""
    fundamental = amplitudes[0]
    if not fundamental > 0:
        raise SpectrumError("no fundamental")
    if amplitudes[order - 1] <= 0:
        raise SpectrumError(f"harmonic {order} is exactly zero")
    return 20 * math.log10(amplitudes[order - 1] / fundamental)


def distortion_db(amplitudes):
    """Harmonics 2 and up, root-sum-square, below the fundamental in dB."""
    fundamental = amplitudes[0]
    if not fundamental > 0:
        raise SpectrumError("no fundamental")
    rest = math.sqrt(float(np.sum(np.square(amplitudes[1:]))))
    if rest <= 0:
        raise SpectrumError("harmonics are exactly zero")
    return 20 * math.log10(rest / fundamental)


def thd_db(time, values, frequency, periods, count):
    """Total harmonic distortion over harmonics 2 to `count`, in dB."""
    return distortion_db(harmonics(time, values, frequency, periods, count))


def read_fourier(text, vector):
    """THD in percent and the magnitude of each harmonic (0 for DC) from ngspice's fourier output for one vector."""
    header = re.search(rf"^Fourier analysis for {re.escape(vector)}:\s*\n\s*No\. Harmonics: (\d+), "
                       rf"THD: ({NUMBER}) %", text, re.M)
    if not header:
        raise SpectrumError(f"no fourier analysis for {vector}")
    count = int(header.group(1))
    lines = text[header.end():].splitlines()
    rule = next((index for index, line in enumerate(lines) if line.startswith("--------")), None)
    if rule is None:
        raise SpectrumError(f"fourier analysis for {vector} has no table")
    magnitudes = []
    for number, line in enumerate(lines[rule + 1:rule + 1 + count]):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpectrumError(f"fourier table of {vector}: not a number in {line.strip()!r}") from None
        if len(values) != 6 or values[0] != number:
            raise SpectrumError(f"fourier table of {vector}: {line.strip()!r} is not harmonic {number}")
        magnitudes.append(values[2])
    if len(magnitudes) != count:
        raise SpectrumError(f"fourier table of {vector}: {len(magnitudes)} rows for {count} harmonics")
    return float(header.group(2)), np.array(magnitudes)


def post_main(script, measure):
    """Main of a tran post script: the figures of measure(SIGNOFF_DIR), one 'name = value' line each, and
    exit status 1 with the reason on stderr when the folder or a figure is missing."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{script}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(folder)
    except SpectrumError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.8g}")
    return 0
