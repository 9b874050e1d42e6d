import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from samplechain import dc_state  # noqa: E402
from samplechain.spectrum import (SpectrumError, distortion_db, extremes, harmonics, level_db,  # noqa: E402
                                  nonharmonic_db, post_main, read_waveform)

# the window of tran.sp: one period to settle, then two periods
FREQUENCY = 100e3
SETTLE = 10e-6
PERIODS = 2
# harmonics 2 to 9, as ngspice's fourier counts them by default
COUNT = 9


def measure(folder):
    time, vectors = read_waveform(Path(folder) / "tran.dat", ["v(lp)", "v(hp)", "v(bp)"])
    needed = SETTLE + PERIODS / FREQUENCY
    if time[-1] - time[0] < needed * (1 - 1e-9):
        raise SpectrumError(f"the record is {time[-1] - time[0]:.6g} s, shorter than the settling time "
                            f"and the window ({needed:.6g} s)")
    lowpass = vectors["v(lp)"]
    amplitudes = harmonics(time, lowpass, FREQUENCY, PERIODS, COUNT)
    lowest, highest = extremes(time, lowpass, FREQUENCY, PERIODS)
    return {"thd_db": distortion_db(amplitudes), "lp_vpp": highest - lowest,
            "hd2_db": level_db(amplitudes, 2), "hd3_db": level_db(amplitudes, 3),
            "lp_nonharmonic_db": nonharmonic_db(time, lowpass, FREQUENCY, PERIODS, COUNT)}


if __name__ == "__main__":
    sys.exit(dc_state.run("tran_post", ["ac", "tran"]) or post_main("tran_post", measure))
