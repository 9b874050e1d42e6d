import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from samplechain import dc_state  # noqa: E402
from samplechain.spectrum import (SpectrumError, extremes, nonharmonic_db, post_main, read_waveform,  # noqa: E402
                                  thd_db)

# the windows of stopband.sp: 5 us to settle, then a whole number of periods to the end of each run
CASES = (("1m9", "stopband_1m9.dat", 1.9e6, 19), ("5m", "stopband_5m.dat", 5e6, 25))
SETTLE = 5e-6
COUNT = 5
NODES = (("v1", "v(hp)"), ("v2", "v(bp)"))

# the burst runs: 10 us of input from the quiescent point, 5 us for the filter's own decay, then the last 20 us
SILENCES = (("1m9", "stopband_1m9_silence.dat", 1.9e6), ("5m", "stopband_5m_silence.dat", 5e6))
BURST = 10e-6
DECAY = 5e-6
LISTEN = 20e-6
SILENT_NODES = (("v1", "v(hp)"), ("v2", "v(bp)"), ("lp", "v(lp)"))
# a burst that moves no node by 10 mV did not reach the filter, and the silence after it proves nothing
LEAST_SWING = 0.01

# the analyses of stopband.sp, each of which must start from the normal state
ANALYSES = ("ac", "tran_1m9", "tran_5m", "tran_1m9_silence", "tran_5m_silence")


def silence(path, frequency):
    """Greatest departure of each node, against VCM, from its quiescent level over the last LISTEN of the record."""
    time, vectors = read_waveform(path, [vector for _, vector in SILENT_NODES] + ["v(vcm)"])
    needed = BURST + DECAY + LISTEN
    if time[0] != 0:
        raise SpectrumError(f"{path.name}: the record starts at {time[0]:.6g} s, not at the quiescent point")
    if time[-1] < needed * (1 - 1e-9):
        raise SpectrumError(f"{path.name}: the record is {time[-1]:.6g} s, shorter than the burst, the decay "
                            f"and the window ({needed:.6g} s)")

    residues, swing = {}, 0.0
    for node, vector in SILENT_NODES:
        departure = vectors[vector] - vectors["v(vcm)"]
        departure = departure - departure[0]
        lowest, highest = extremes(time, departure, frequency, LISTEN * frequency)
        residues[node] = max(-lowest, highest)
        swing = max(swing, float(np.max(np.abs(departure[time <= BURST]))))
    if swing < LEAST_SWING:
        raise SpectrumError(f"{path.name}: no node moves by {LEAST_SWING} V during the burst "
                            f"(greatest {swing:.3g} V), so the input did not arrive")
    return residues


def measure(folder):
    figures = {}
    for case, name, frequency, periods in CASES:
        time, vectors = read_waveform(Path(folder) / name, ["v(hp)", "v(bp)", "v(vcm)"])
        needed = SETTLE + periods / frequency
        if time[-1] - time[0] < needed * (1 - 1e-9):
            raise SpectrumError(f"{name}: the record is {time[-1] - time[0]:.6g} s, shorter than the "
                                f"settling time and the window ({needed:.6g} s)")
        for node, vector in NODES:
            figures[f"{node}_thd_{case}_db"] = thd_db(time, vectors[vector], frequency, periods, COUNT)
        for node, vector in NODES:
            figures[f"{node}_nonharmonic_{case}_db"] = nonharmonic_db(time, vectors[vector], frequency, periods, COUNT)
        for node, vector in NODES:
            lowest, highest = extremes(time, vectors[vector] - vectors["v(vcm)"], frequency, periods)
            figures[f"{node}_peak_{case}_v"] = max(-lowest, highest)

    for case, name, frequency in SILENCES:
        for node, residue in silence(Path(folder) / name, frequency).items():
            figures[f"{node}_silence_{case}_v"] = residue
    return figures


if __name__ == "__main__":
    sys.exit(dc_state.run("stopband_post", ANALYSES) or post_main("stopband_post", measure))
