import dataclasses
import math
import sys
from pathlib import Path

import gdstk

from samplechain import assembly, bias, equations, measure, noise, prediction, spec as specification, spice

ROOT = Path(__file__).resolve().parents[1]


class BiquadError(ValueError):
    pass


def supply_current(spec, figures, corner):
    """Predicted supply current: the conveyors' quiescent currents scaled by the bias generator's output, the
    five bias inputs and the generator's own current."""
    if corner not in spice.CORNERS:
        raise BiquadError(f"unknown corner {corner!r}")
    return bias.supply_current(spec, figures, bias.size(spec), corner)


# the filter's share of the idd row at its worst corner, leaving room for the sample-and-hold buffer
SUPPLY_BUDGET = 360e-6


def check_supply(spec, figures):
    """Predicted supply current at every corner, refused over SUPPLY_BUDGET with the row named."""
    supply = {corner: supply_current(spec, figures, corner) for corner in spice.CORNERS}
    corner = max(supply, key=supply.get)
    if supply[corner] > SUPPLY_BUDGET:
        raise BiquadError(f"row idd: the predicted supply current is {supply[corner] * 1e6:.1f} uA at {corner}, "
                          f"over the filter's budget of {SUPPLY_BUDGET * 1e6:.0f} uA")
    return supply


def corner_noise(netlist_path, workdir):
    """Lowpass noise of the noise model at every corner."""
    return {corner: noise.model(corner, workdir, netlist=netlist_path).integrated() for corner in spice.CORNERS}


def worst_corner(found):
    """The corner of the highest noise and that noise, a noise that is not a number counting as the highest."""
    rank = lambda corner: math.inf if math.isnan(found[corner]) else found[corner]
    corner = max(found, key=rank)
    return corner, rank(corner)


def check_noise(spec, netlist_path, workdir):
    """Lowpass noise of the noise model at every corner, refused over the specification's budget with the row named."""
    found = corner_noise(netlist_path, workdir)
    corner, _ = worst_corner(found)
    limit = spec.filter.noise_uvrms * 1e-6
    if not found[corner] <= limit:
        raise BiquadError(f"row noise_lp: the noise model gives {found[corner] * 1e6:.1f} uVrms at {corner}, "
                          f"over {spec.filter.noise_uvrms:g} uVrms")
    return found


# rows ccii_pos_k and ccii_neg_k, the magnitude of K at low frequency
K_ROW = (0.99, 1.01)
SIGN_OF_CELL = {"ccii_pos": 1, "ccii_neg": -1}


def judge_k(cell, k, frequency):
    """Refuse a conveyor whose K at the given frequency breaks its row or has the wrong sign."""
    if not (math.isfinite(k.real) and math.isfinite(k.imag)):
        raise BiquadError(f"row {cell}_k: the measured K of {cell} at {frequency:g} Hz is not a number")
    if cell not in SIGN_OF_CELL:
        raise BiquadError(f"row {cell}_k: {cell!r} is not one of {tuple(SIGN_OF_CELL)}")
    if math.copysign(1, k.real) != SIGN_OF_CELL[cell]:
        raise BiquadError(f"row {cell}_k: the measured K of {cell} at {frequency:g} Hz is {k.real:+.4f}, "
                          f"of the wrong sign")
    if not K_ROW[0] <= abs(k) <= K_ROW[1]:
        raise BiquadError(f"row {cell}_k: the measured K of {cell} at {frequency:g} Hz is {abs(k):.4f} in "
                          f"magnitude, outside {K_ROW[0]:g} to {K_ROW[1]:g}")
    return abs(k)


def check_conveyors(spec, workdir, root=ROOT):
    """K of every conveyor cell at the lowest swept frequency at tt, with the bias generator's current."""
    current = prediction.generator_current(SIZING_CORNER, workdir, root)
    found = {}
    for cell in sorted(set(assembly.cells(spec).values())):
        frequency, matrix = prediction.conveyor_matrix(cell, SIZING_CORNER, workdir, root, current)
        k = prediction.conveyor_figures(frequency, matrix, at=frequency[0])["k"]
        found[cell] = judge_k(cell, complex(k), frequency[0])
    return found


# floorplan parts without a drawing yet, from the architecture's budgets
BIAS_AREA = 1500.0
CHANNEL_AREA = 4500.0
# rows ccii_pos_area and ccii_neg_area, which stand in for the drawn conveyors
CONVEYOR_BUDGETS = {"ccii_pos": 4500.0, "ccii_neg": 5500.0}
# assumed until the resistor primitive is drawn: the unit's pitch across and its two contact heads
RESISTOR_PITCH_EXTRA = 1.3
RESISTOR_HEADS = 2.0
RESISTOR_DUMMIES = 2


def floorplan(design, conveyor_areas):
    """Predicted bounding box of the biquad: the MIM array sits over the floor of conveyors, bias and resistors."""
    positions = {"ccii_pos": 2, "ccii_neg": 3}
    for cell, area in conveyor_areas.items():
        if cell not in positions or not (math.isfinite(area) and area > 0):
            raise BiquadError(f"conveyor area {cell} = {area!r} is not a drawn cell's positive area")
    missing = sorted(set(positions) - set(conveyor_areas))
    if missing:
        raise BiquadError(f"no drawn area for {missing[0]}")
    units = (3 + equations.X0_TERMINATION) * design.r13_units + 2 * design.r24_units \
        + assembly.isolation_units(design) + RESISTOR_DUMMIES
    resistors = units * (design.resistor_width + RESISTOR_PITCH_EXTRA) * (design.resistor_length + RESISTOR_HEADS)
    conveyors = sum(count * conveyor_areas[cell] for cell, count in positions.items())
    floor = conveyors + BIAS_AREA + resistors + CHANNEL_AREA

    # c1, c2 and the lead units interleaved in the smallest square, with a ring of dummy units
    across = math.ceil(math.sqrt(2 * design.capacitor_units + assembly.LEAD_UNITS)) + 2
    pitch = design.capacitor_side + equations.kit.RULES["capm.2a"] + 2 * equations.kit.RULES["capm.3"]
    mim = (across * pitch) ** 2
    return {"conveyors": conveyors, "resistors": resistors, "floor": floor, "mim": mim, "box": max(floor, mim)}


def drawn_areas(folder):
    """Bounding-box areas of the drawn conveyors, as sign-off measures them."""
    areas = {}
    for cell in ("ccii_pos", "ccii_neg"):
        path = Path(folder) / f"{cell}.gds"
        if not path.is_file():
            raise BiquadError(f"{path}: no drawn conveyor")
        tops = [top for top in gdstk.read_gds(str(path)).top_level() if top.name == cell]
        box = tops[0].bounding_box() if tops else None
        if box is None:
            raise BiquadError(f"{path}: no top cell {cell} with a drawing")
        (x0, y0), (x1, y1) = box
        areas[cell] = (x1 - x0) * (y1 - y0)
    return areas


# closed-loop sizing on the transistor netlist at tt
SIZING_CORNER = "tt"
F0_TOLERANCE = 0.01
Q_TOLERANCE = 0.02
CORRECTION_BOUND = 0.10
ITERATIONS = 6
MODEL_ITERATIONS = 30
MODEL_STEP = 0.5
# q error of the unit counts while the loop corrects q, a quarter of its tolerance
RATIO_BUDGET = Q_TOLERANCE / 4
AC_BENCH = "benches/ac.sp"
AC_VECTORS = ("v(bp)", "v(lp)", "v(hp)")


def ac_response(spec, design, workdir, corner=SIZING_CORNER, root=ROOT):
    """Bandpass f0 and Q, and f0 and Q of a second-order fit to the lowpass up to the peak, at one corner."""
    title, body = (root / AC_BENCH).read_text().split("\n", 1)
    conveyors = "".join((root / path).read_text() for path in assembly.CELL_NETLISTS)
    deck = f"{title}\n{spice.header(corner)}{conveyors}{assembly.netlist(spec, design)}{body}"
    spice.run(deck, workdir, [])
    frequency, vectors = measure.read_wrdata(Path(workdir) / "ac.dat", AC_VECTORS)
    return measure.figures(frequency, vectors["v(bp)"], vectors["v(lp)"], spec.filter.f0_hz)


def nearest_units(ratio):
    """The fewest unit counts of R1 and R2 within RATIO_BUDGET of ratio, else the nearest pair."""
    pairs = [(units, max(1, round(units / ratio))) for units in equations.RATIO_UNITS]
    error = lambda pair: abs(pair[0] / pair[1] / ratio - 1)
    inside = [pair for pair in pairs if error(pair) <= RATIO_BUDGET]
    return inside[0] if inside else min(pairs, key=lambda pair: (round(error(pair), 6), pair[0]))


def resized(design, unit_scale, ratio, corner=SIZING_CORNER):
    """The design with R1/R2 near ratio in whole units, and R1 (which alone sets f0 of eq. (7)) scaled."""
    r13_units, r24_units = nearest_units(ratio)
    counted = dataclasses.replace(design, r13_units=r13_units, r24_units=r24_units)
    return rescaled(counted, unit_scale * design.r13_units / r13_units, corner)


def rescaled(design, unit_scale, corner=SIZING_CORNER):
    """The design with its unit counts kept and the unit value scaled."""
    length = equations.kit.resistor_length(design.resistor_width, design.resistor_unit * unit_scale, corner)
    unit = equations.kit.resistor_value(design.resistor_width, length, corner)
    return dataclasses.replace(design, resistor_length=length, resistor_unit=unit)


def half_step(error):
    """The square root of a correction: the conveyors' lag grows as the resistors fall, so a full step overshoots."""
    return (1 + error) ** MODEL_STEP


def corrected_on_model(spec, design, workdir, log=lambda line: None):
    """The design corrected in half steps until the model with measured conveyors gives its ideal f0 and Q at tt."""

    def model_of(design):
        predicted = prediction.predict_measured(spec, design, SIZING_CORNER, workdir)
        if not math.isfinite(predicted["q"]):
            raise BiquadError(f"the model's bandpass at {SIZING_CORNER} has no single -3 dB width, so its Q "
                              f"cannot steer the loop")
        return predicted["f0_hz"], predicted["q"]

    model = model_of(design)
    log(f"model for the design of eqs. (9) to (11): f0 {model[0] / 1e6:.4f} MHz, Q {model[1]:.4f}")

    # the model's shift is taken off the ideal response of the same design, never off the
    # specification, so that a wrong design equation still reaches the ac bench and is refused there
    ideal = design.ideal_response
    for _ in range(MODEL_ITERATIONS):
        f0_error, q_error = model[0] / ideal[0] - 1, model[1] / ideal[1] - 1
        if abs(f0_error) <= F0_TOLERANCE / 4 and abs(q_error) <= Q_TOLERANCE / 4:
            break
        design = resized(design, half_step(f0_error), design.r13_units / design.r24_units / half_step(q_error))
        model = model_of(design)
    log(f"model after its correction: f0 {model[0] / 1e6:.4f} MHz, Q {model[1]:.4f}")
    return design, model


def close_loop(spec, workdir, log=print):
    """Eqs. (9) to (11), corrected first on the model with measured conveyors and then on ac runs at tt.

    The loop lands the bandpass peak and its Q, the figures that the rows f0_tt and q_corners read. The
    followers' lag grows as their load resistors fall, so the model stage and the q correction take half
    steps, and once q is within its tolerance only the unit value moves.
    """
    f = spec.filter
    workdir = Path(workdir)
    design = equations.design(spec)

    check_conveyors(spec, workdir / "model")
    design, model = corrected_on_model(spec, design, workdir / "model", log)

    history = []
    for iteration in range(ITERATIONS):
        measured = ac_response(spec, design, workdir / f"ac{iteration}")
        if not math.isfinite(measured["q"]):
            raise BiquadError(f"ac {iteration}: the bandpass at {SIZING_CORNER} has no single -3 dB width, "
                              f"so its Q cannot steer the loop")
        f0_error = measured["f0_hz"] / f.f0_hz - 1
        q_error = measured["q"] / f.q - 1
        history.append((design, measured))
        log(f"ac {iteration}: R1 {design.r13_units} x {design.resistor_unit:.2f} Ohm, R2 {design.r24_units} units, "
            f"bandpass f0 {measured['f0_hz'] / 1e6:.4f} MHz, Q {measured['q']:.4f}, "
            f"lowpass fit f0 {measured['fit_f0_hz'] / 1e6:.4f} MHz, Q {measured['fit_q']:.4f}")
        if iteration == 0 and max(abs(f0_error), abs(q_error)) > CORRECTION_BOUND:
            raise BiquadError(
                f"the ac bench at {SIZING_CORNER} gives f0 {measured['f0_hz'] / 1e6:.4f} MHz and Q "
                f"{measured['q']:.4f} where the model predicts {model[0] / 1e6:.4f} MHz and {model[1]:.4f}; "
                f"a correction of {f0_error:+.1%} in f0 and {q_error:+.1%} in Q is refused "
                f"(the bound is {CORRECTION_BOUND:.0%})")
        if abs(f0_error) <= F0_TOLERANCE and abs(q_error) <= Q_TOLERANCE:
            return design, measured, history
        if abs(q_error) <= Q_TOLERANCE:
            # q has landed: new unit counts would move f0 by more than the tolerance
            design = rescaled(design, 1 + f0_error)
        else:
            # q moves faster than r1/r2 where the followers' lag raises it, so q takes a half step here too
            design = resized(design, 1 + f0_error, design.r13_units / design.r24_units / half_step(q_error))
    raise BiquadError(f"f0 and Q did not land within {F0_TOLERANCE:.0%} and {Q_TOLERANCE:.0%} "
                      f"in {ITERATIONS} ac runs at {SIZING_CORNER}: last f0 {measured['f0_hz'] / 1e6:.4f} MHz, "
                      f"Q {measured['q']:.4f}")


# the chosen C keeps the lowpass noise this far under the noise row at every corner
NOISE_MARGIN = 0.10


def unit_capacitance(corner=SIZING_CORNER):
    """The modelled value of the largest MIM unit that the equations use."""
    side = equations.kit.capacitor_side(equations.CAPACITOR_UNIT_MAX, corner)
    return equations.kit.capacitor_value(side, side, corner)


def unit_range():
    """The whole unit counts whose capacitance the specification's range accepts."""
    low, high = specification.RANGES["filter"]["capacitance"]
    unit = unit_capacitance()
    return range(math.ceil(low / unit - 1e-9), math.floor(high / unit + 1e-9) + 1)


def with_units(spec, units):
    """The specification with C of whole units, and the design of eqs. (9) to (11) for it."""
    chosen = dataclasses.replace(spec, filter=dataclasses.replace(spec.filter, capacitance=units * unit_capacitance()))
    design = equations.design(chosen)
    if design.capacitor_units != units:
        raise BiquadError(f"C of {units} MIM units gives a design of {design.capacitor_units} units")
    return chosen, design


def choose_units(spec, conveyor_areas, workdir, log=print):
    """The least whole number of MIM units for C whose design meets the noise row with NOISE_MARGIN at every
    corner and whose predicted box fits the area row, as the specification with that C and its design.

    The noise is that of the design corrected on the model with measured conveyors, whose Q at tt is the
    specification's. The closed-loop design is judged again afterwards.
    """
    target = (1 - NOISE_MARGIN) * spec.filter.noise_uvrms * 1e-6
    judged, over = [], None
    for units in unit_range():
        chosen, design = with_units(spec, units)
        try:
            design, _ = corrected_on_model(chosen, design, Path(workdir) / "model")
        except BiquadError as error:
            # a count that the model cannot steer has no design to judge
            log(f"{units} units: {error}")
            continue
        plan = floorplan(design, conveyor_areas)
        if not plan["box"] <= equations.AREA_ROW:
            log(f"{units} units: box {plan['box']:,.0f} um2")
            over = (units, plan)
            # the mim array grows with the units and the floor less its resistors stays, so past either
            # no larger count fits; the resistors shrink as C grows, so the search goes on past them
            if plan["mim"] > equations.AREA_ROW or plan["floor"] - plan["resistors"] > equations.AREA_ROW:
                break
            continue

        folder = Path(workdir) / f"units{units}"
        folder.mkdir(parents=True, exist_ok=True)
        netlist_path = folder / "netlist.spice"
        netlist_path.write_text(assembly.netlist(chosen, design))
        found = corner_noise(netlist_path, folder / "noise")
        log(f"{units} units: " + ", ".join(f"{corner} {value * 1e6:.1f}" for corner, value in found.items())
            + f" uVrms, box {plan['box']:,.0f} um2")
        if all(value <= target for value in found.values()):
            return chosen, design, found, plan
        judged.append((units, found, plan))

    # the nearest miss on noise and the first count over the area row
    parts = []
    if judged:
        units, found, plan = min(judged, key=lambda entry: (worst_corner(entry[1])[1], entry[0]))
        corner, _ = worst_corner(found)
        parts.append(f"{units} units: {found[corner] * 1e6:.1f} uVrms at {corner} over {target * 1e6:.1f} uVrms, "
                     f"box {plan['box']:,.0f} um2")
    if over is not None:
        units, plan = over
        parts.append(f"{units} units: box {plan['box']:,.0f} um2 over {equations.AREA_ROW:,.0f} um2")
    raise BiquadError(f"row noise_lp or row area: no whole number of MIM units meets the noise row with "
                      f"{NOISE_MARGIN:.0%} margin at every corner within the area row ({'; '.join(parts)})")


def write(spec_path, out, figures_folder=ROOT / "cells", workdir="build/sizing/biquad", gds_folder=None):
    spec = specification.load(spec_path)
    equations.check_loop_signs(spec.filter.k1, spec.filter.k2, spec.filter.k3)
    figures = equations.read_figures(figures_folder)
    supply = check_supply(spec, figures)
    lines = []

    # c from the noise and area rows where the specification leaves it out
    areas = None
    if spec.filter.capacitance is None:
        areas = drawn_areas(gds_folder) if gds_folder is not None else dict(CONVEYOR_BUDGETS)

        # each count tried is printed as well, since a refusal leaves no netlist to carry them
        def log(line):
            print(line)
            lines.append(line)

        spec, first_design, found, plan = choose_units(spec, areas, Path(workdir) / "capacitance", log)
        lines.append(f"C chosen from the noise and area rows: {first_design.capacitor_units} units, "
                     f"box {plan['box']:,.0f} um2 with conveyors of "
                     + ", ".join(f"{area:,.0f}" for area in areas.values()) + " um2")

    design, measured, history = close_loop(spec, workdir, lines.append)
    if areas is not None:
        plan = floorplan(design, areas)
        if not plan["box"] <= equations.AREA_ROW:
            raise BiquadError(f"row area: the closed-loop design's box is {plan['box']:,.0f} um2, "
                              f"over {equations.AREA_ROW:,.0f} um2")
    notes = lines + [
        "predicted supply current: "
        + ", ".join(f"{corner} {current * 1e6:.1f} uA" for corner, current in supply.items()),
        f"design: C1 = C2 = {design.capacitor_units} x {design.capacitor_side:g} um, "
        f"R1 = R3 = {design.r13_units} and R2 = R4 = {design.r24_units} units of "
        f"{design.resistor_width:g} um x {design.resistor_length:g} um"]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    text = assembly.netlist(spec, design, Path(spec_path).as_posix(), notes)
    draft = Path(workdir) / "draft.spice"
    draft.parent.mkdir(parents=True, exist_ok=True)
    draft.write_text(text)
    check_noise(spec, draft, Path(workdir) / "noise")
    out.write_text(text)

    # kept out of the netlist, because the drawn areas come from a build of their own
    if gds_folder is not None:
        plan = floorplan(design, drawn_areas(gds_folder))
        print(", ".join(f"{part} {area:,.0f} um2" for part, area in plan.items()))
    return design, measured


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    gds = None
    if len(argv) == 4 and argv[2] == "--gds":
        argv, gds = argv[:2], argv[3]
    if len(argv) != 2:
        print("usage: python3 -m samplechain.biquad SPEC OUT.spice [--gds FOLDER]", file=sys.stderr)
        return 2
    try:
        write(argv[0], argv[1], gds_folder=gds)
    except (ValueError, OSError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
