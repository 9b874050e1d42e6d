import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from samplechain import dc_state  # noqa: E402
from samplechain.spectrum import SpectrumError, post_main, read_point, read_waveform  # noqa: E402

# the runs of powerup.sp: name, supply ramp, and whether the reference follows the supply
RUNS = (("1u_tracking", 1e-6, True), ("1u_first", 1e-6, False),
        ("100u_tracking", 100e-6, True), ("100u_first", 100e-6, False))
WINDOW = (40e-6, 60e-6)
MAXIMUM_STEP = 20e-9
NODES = ("v(lp)", "v(bp)", "v(hp)")
REFERENCE = 1.5
# the supply and the reference are ideal sources, so their written values miss the pwl by rounding only
SOURCE_TOLERANCE = 1e-3


def corner_supply():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise SpectrumError("SIGNOFF_VDD is not set")
    try:
        supply = float(text)
    except ValueError:
        raise SpectrumError(f"SIGNOFF_VDD {text!r} is not a number") from None
    if not supply > 0:
        raise SpectrumError(f"SIGNOFF_VDD {text!r} is not positive")
    return supply


def operating_point(path, supply):
    levels = read_point(path, [*NODES, "v(vcm)", "i(vdd)", "v(vdd)"])
    if abs(levels["v(vdd)"] - supply) > SOURCE_TOLERANCE * supply:
        raise SpectrumError(f"{path.name}: the operating point has the supply at {levels['v(vdd)']:.6g} V, "
                            f"not at the corner's {supply:.6g} V")
    for node in NODES:
        offset = levels[node] - levels["v(vcm)"]
        if abs(offset) > dc_state.LIMIT:
            raise SpectrumError(f"{path.name}: {node} lies {offset * 1e3:.4g} mV from VCM at the operating point, "
                                f"more than {dc_state.LIMIT * 1e3:g} mV, so the normal state was not found")
    if not levels["i(vdd)"] < 0:
        raise SpectrumError(f"{path.name}: the supply delivers {-levels['i(vdd)']:.6g} A at the operating point")
    return levels


def follows(path, time, values, full, ramp, rising, what):
    """Refuses a source that misses its pwl at the start, in the middle and at the end of the ramp, or at the end."""
    for moment in (0.0, ramp / 2, ramp, time[-1]):
        expected = full * min(moment / ramp, 1.0) if rising else full
        found = float(np.interp(moment, time, values))
        if abs(found - expected) > SOURCE_TOLERANCE * full:
            raise SpectrumError(f"{path.name}: {what} is {found:.6g} V at {moment:.6g} s, not {expected:.6g} V "
                                f"as a ramp of {ramp:.6g} s to {full:.6g} V gives")


def run(path, ramp, tracking, supply, levels):
    """Greatest departure of LP, BP and HP in V and the average supply current in A over the window."""
    time, vectors = read_waveform(path, [*NODES, "v(vcm)", "i(vdd)", "v(vdd)", "v(ref)"])
    start, end = ramp + WINDOW[0], ramp + WINDOW[1]
    if time[0] != 0:
        raise SpectrumError(f"{path.name}: the record starts at {time[0]:.6g} s, not at t = 0")
    if time[-1] < end * (1 - 1e-9):
        raise SpectrumError(f"{path.name}: the record is {time[-1]:.6g} s, shorter than the ramp and "
                            f"{WINDOW[1] * 1e6:g} us ({end:.6g} s)")
    follows(path, time, vectors["v(vdd)"], supply, ramp, True, "the supply")
    follows(path, time, vectors["v(ref)"], REFERENCE, ramp, tracking, "the reference")

    inside = (time >= start * (1 - 1e-9)) & (time <= end * (1 + 1e-9))
    edges = np.searchsorted(time, [start, end])
    step = float(np.max(np.diff(time[max(edges[0] - 1, 0):edges[1] + 1])))
    if step > MAXIMUM_STEP * (1 + 1e-6):
        raise SpectrumError(f"{path.name}: time step {step:.4g} s in the window, longer than {MAXIMUM_STEP:.4g} s")

    departure = 0.0
    for node in NODES:
        offset = vectors[node] - vectors["v(vcm)"] - (levels[node] - levels["v(vcm)"])
        bounds = np.interp([start, end], time, offset)
        departure = max(departure, float(np.max(np.abs(offset[inside]))), float(np.max(np.abs(bounds))))

    # the trapezoid over the window, its ends interpolated
    kept = time[inside]
    moments = np.concatenate([[start], kept[(kept > start) & (kept < end)], [end]])
    current = np.interp(moments, time, vectors["i(vdd)"])
    average = float(np.sum((current[1:] + current[:-1]) * np.diff(moments)) / 2 / (end - start))
    return departure, average


def measure(folder):
    folder = Path(folder)
    supply = corner_supply()
    levels = operating_point(folder / "powerup_op.dat", supply)
    quiescent = levels["i(vdd)"]

    figures = {"settle_mv": 0.0, "idd_pct": 0.0, "idd_op_ua": -quiescent * 1e6}
    for name, ramp, tracking in RUNS:
        departure, average = run(folder / f"powerup_{name}.dat", ramp, tracking, supply, levels)
        figures[f"settle_mv_{name}"] = departure * 1e3
        figures[f"idd_pct_{name}"] = abs(average - quiescent) / -quiescent * 100
        figures[f"idd_ua_{name}"] = -average * 1e6
    figures["settle_mv"] = max(figures[f"settle_mv_{name}"] for name, _, _ in RUNS)
    figures["idd_pct"] = max(figures[f"idd_pct_{name}"] for name, _, _ in RUNS)
    return figures


if __name__ == "__main__":
    sys.exit(post_main("powerup_post", measure))
