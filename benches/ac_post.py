import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from samplechain.measure import MeasureError, gains, read_wrdata, resonance  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ac_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        frequency, vectors = read_wrdata(Path(folder) / "ac.dat", ["v(bp)", "v(lp)", "v(hp)"])
        peak = resonance(frequency, vectors["v(bp)"])
        ends = gains(frequency, vectors["v(lp)"], vectors["v(hp)"])
    except MeasureError as error:
        print(f"ac_post: {error}", file=sys.stderr)
        return 1

    figures = {"f0_hz": peak["f0_hz"], "q": peak["q"],
               "lp_gain_kohm": ends["lowpass"] / 1e3, "hp_gain_kohm": ends["highpass"] / 1e3,
               "bp_peak_kohm": peak["peak"] / 1e3}
    for name, value in figures.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
