import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from samplechain import boost_rest, dc_state  # noqa: E402
from samplechain.measure import (MeasureError, gains, lowpass_fit, lowpass_rejection, peak, read_wrdata,  # noqa: E402
                                 resonance)

# top of the lowpass fit, the design point's f0
FIT_TOP = 1e6


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ac_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    if dc_state.run("ac_post", ["ac"]):
        return 1
    try:
        drives = boost_rest.figures(Path(folder) / boost_rest.FILE)
    except boost_rest.BoostRestError as error:
        print(f"ac_post: {error}", file=sys.stderr)
        return 1
    try:
        frequency, vectors = read_wrdata(Path(folder) / "ac.dat", ["v(bp)", "v(lp)", "v(hp)"])
        top = peak(frequency, vectors["v(bp)"])
        ends = gains(frequency, vectors["v(lp)"], vectors["v(hp)"])
        fit = lowpass_fit(frequency, vectors["v(lp)"], FIT_TOP)
    except MeasureError as error:
        print(f"ac_post: {error}", file=sys.stderr)
        return 1
    figures = {"f0_hz": top["f0_hz"], "bp_peak_kohm": top["peak"] / 1e3,
               "lp_gain_kohm": ends["lowpass"] / 1e3, "hp_gain_kohm": ends["highpass"] / 1e3,
               "fit_f0_hz": fit["f0_hz"], "fit_q": fit["q"]}
    figures.update(drives)
    for name, value in figures.items():
        print(f"{name} = {value:.8g}")

    # a sweep that misses DC or five times f0 gives no rejection, and then the run fails
    try:
        rejection = lowpass_rejection(frequency, vectors["v(lp)"], top["f0_hz"])
    except MeasureError as error:
        print(f"ac_post: no lp_reject_db: {error}", file=sys.stderr)
        return 1
    print(f"lp_reject_db = {rejection:.8g}")

    # a bandpass without one region above -3 dB has no q; the rows that read q then fail as not measured
    try:
        width = resonance(frequency, vectors["v(bp)"])
    except MeasureError as error:
        print(f"ac_post: no q: {error}", file=sys.stderr)
        return 0
    print(f"q = {width['q']:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
