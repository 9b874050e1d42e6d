import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from samplechain.spectrum import (SpectrumError, extremes, nonharmonic_db, post_main, read_waveform,  # noqa: E402
                                  thd_db)

# the windows of stopband.sp: 5 us to settle, then a whole number of periods to the end of each run
CASES = (("1m9", "stopband_1m9.dat", 1.9e6, 19), ("5m", "stopband_5m.dat", 5e6, 25))
SETTLE = 5e-6
COUNT = 5
NODES = (("v1", "v(hp)"), ("v2", "v(bp)"))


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
    return figures


if __name__ == "__main__":
    sys.exit(post_main("stopband_post", measure))
