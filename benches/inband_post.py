import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from samplechain import dc_state  # noqa: E402
from samplechain.spectrum import SpectrumError, post_main, read_point, read_waveform  # noqa: E402

# the run of inband.sp: ten periods at 0.99 MHz from 1 us, then the window 20 us to 30 us after the burst
RECORD = "inband.dat"
# the swing of each node that the ac response predicts for the burst, written by the deck before the tran
LINEAR = "linear.dat"
FREQUENCY = 0.99e6
PERIODS = 10
START = 1e-6
END = START + PERIODS / FREQUENCY
WINDOW = (END + 20e-6, END + 30e-6)
# the swing is read over the last five periods of the burst
SWING_PERIODS = 5
MAXIMUM_STEP = 2e-9
NODES = (("lp", "v(lp)"), ("bp", "v(bp)"), ("hp", "v(hp)"))
# a burst that moves LP by less than 10 mV did not reach the filter, and the silence after it proves nothing
LEAST_SWING = 0.01

# the analyses of inband.sp, each of which must start from the normal state
ANALYSES = ("ac", "tran")


def between(time, start, end):
    return (time >= start * (1 - 1e-9)) & (time <= end * (1 + 1e-9))


def read_linear(path):
    """The predicted peak-to-peak swing of LP, BP and HP, from the deck's wrdata of the ac analysis."""
    values = read_point(path, [f"linear_{node}" for node, _ in NODES])
    for node, _ in NODES:
        if values[f"linear_{node}"] <= 0:
            raise SpectrumError(f"{path.name}: predicted swing of {node.upper()} is {values[f'linear_{node}']:g} V")
    return {node: values[f"linear_{node}"] for node, _ in NODES}


def measure(folder):
    path = Path(folder) / RECORD
    linear = read_linear(Path(folder) / LINEAR)
    time, vectors = read_waveform(path, [vector for _, vector in NODES] + ["v(vcm)"])
    if time[0] != 0:
        raise SpectrumError(f"{path.name}: the record starts at {time[0]:.6g} s, not at the operating point")
    if time[-1] < WINDOW[1] * (1 - 1e-9):
        raise SpectrumError(f"{path.name}: the record is {time[-1]:.6g} s, shorter than the burst and "
                            f"30 us after it ({WINDOW[1]:.6g} s)")
    edges = np.searchsorted(time, WINDOW)
    step = float(np.max(np.diff(time[max(edges[0] - 1, 0):edges[1] + 1])))
    if step > MAXIMUM_STEP * (1 + 1e-6):
        raise SpectrumError(f"{path.name}: time step {step:.4g} s in the window, longer than {MAXIMUM_STEP:.4g} s")

    inside = between(time, *WINDOW)
    swing_window = between(time, END - SWING_PERIODS / FREQUENCY, END)
    figures = {}
    for node, vector in NODES:
        # against VCM, from the level at the operating point
        departure = vectors[vector] - vectors["v(vcm)"]
        departure = departure - departure[0]
        bounds = np.interp(WINDOW, time, departure)
        figures[f"settle_mv_{node}"] = 1e3 * max(float(np.max(np.abs(departure[inside]))),
                                                 float(np.max(np.abs(bounds))))
        burst = departure[swing_window]
        figures[f"{node}_vpp_burst"] = float(burst.max() - burst.min())
        figures[f"{node}_vpp_linear"] = linear[node]
        figures[f"follow_{node}"] = figures[f"{node}_vpp_burst"] / linear[node]
    if figures["lp_vpp_burst"] < LEAST_SWING:
        raise SpectrumError(f"{path.name}: LP swings {figures['lp_vpp_burst']:.3g} V peak to peak in the burst, "
                            f"less than {LEAST_SWING} V, so the input did not arrive")
    figures["settle_mv"] = max(figures[f"settle_mv_{node}"] for node, _ in NODES)
    return figures


if __name__ == "__main__":
    sys.exit(dc_state.run("inband_post", ANALYSES) or post_main("inband_post", measure))
