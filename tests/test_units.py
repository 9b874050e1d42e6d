import math
import shutil

import pytest

from samplechain import kit, spice
from samplechain.kit import GRID, KitError

RESISTORS = {"narrow": (1.41, 3.6), "wide": (2.85, 8.0)}
CAPACITORS = {"square": (22.2, 22.2), "oblong": (10.0, 20.0)}
FREQUENCY = 1e6


def deck(corner):
    lines = ["res_high_po and cap_mim_m3_1 units", spice.header(corner)]
    for name, (width, length) in RESISTORS.items():
        lines += [f"v{name} r{name} 0 1", f"x{name} r{name} 0 0 {kit.RESISTOR} w={width} l={length}"]
    for name, (width, length) in CAPACITORS.items():
        lines += [f"v{name} c{name} 0 dc 0 ac 1", f"x{name} c{name} 0 {kit.CAPACITOR} w={width} l={length}"]
    lines += [".control", "op"]
    lines += [f"let r_{name} = 1/(-i(v{name}))\nprint r_{name}" for name in RESISTORS]
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f"let c_{name} = imag(-i(v{name}))/(2*pi*{FREQUENCY:g})\nprint c_{name}" for name in CAPACITORS]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    runs = {}

    def run(corner):
        if corner not in runs:
            names = [f"r_{name}" for name in RESISTORS] + [f"c_{name}" for name in CAPACITORS]
            runs[corner] = spice.run(deck(corner), tmp_path_factory.mktemp(corner), names)
        return runs[corner]
    return run


# against ngspice
@pytest.mark.parametrize("corner", spice.CORNERS)
@pytest.mark.parametrize("name", RESISTORS)
def test_resistor_against_ngspice(measured, corner, name):
    width, length = RESISTORS[name]
    simulated = measured(corner)[f"r_{name}"]
    assert simulated > 0
    assert kit.resistor_value(width, length, corner) == pytest.approx(simulated, rel=0.005)


@pytest.mark.parametrize("corner", spice.CORNERS)
@pytest.mark.parametrize("name", CAPACITORS)
def test_capacitor_against_ngspice(measured, corner, name):
    width, length = CAPACITORS[name]
    simulated = measured(corner)[f"c_{name}"]
    assert simulated > 0
    assert kit.capacitor_value(width, length, corner) == pytest.approx(simulated, rel=0.005)


# hand calculation at tt
def test_resistor_by_hand():
    width, length = 1.41, 3.6
    sheet = 325 * length / width

    # tt holds sw_polycd at zero, so the body is 1 nm narrower than drawn
    head = 345.8312 / (width - 0.001 + 0.1558)
    body = 325 * (length + 0.247) / (width - 0.001) * (1 + 0.514e-3 * (27 - 30) + 0.122e-5 * (27 - 30) ** 2)

    value = kit.resistor_value(width, length)
    assert value == pytest.approx(head + body, rel=1e-9)
    assert head == pytest.approx(221.0, abs=0.1)
    assert value / sheet == pytest.approx(1.334, abs=0.001)


def test_capacitor_by_hand():
    assert kit.capacitor_value(22.2, 22.2) == pytest.approx(2e-15 * (22.2 + 0.15) ** 2, rel=1e-9)
    assert kit.capacitor_value(10, 20) == pytest.approx(2e-15 * 10.15 * 20.15, rel=1e-9)
    assert kit.capacitor_value(10, 20) == pytest.approx(kit.capacitor_value(20, 10), rel=1e-12)


def test_corners_move_the_units():
    assert kit.resistor_value(1.41, 3.6, "ss_cold_low") > kit.resistor_value(1.41, 3.6) \
        > kit.resistor_value(1.41, 3.6, "ff_hot_high")
    assert kit.capacitor_value(10, 20, "ss_cold_low") > kit.capacitor_value(10, 20) \
        > kit.capacitor_value(10, 20, "ff_hot_high")


# inversion
@pytest.mark.parametrize("corner", spice.CORNERS)
@pytest.mark.parametrize("width, length", [(1.41, 3.6), (2.85, 8.0), (0.35, 0.5)])
def test_resistor_length_round_trip(corner, width, length):
    assert kit.resistor_length(width, kit.resistor_value(width, length, corner), corner) == length


@pytest.mark.parametrize("corner", spice.CORNERS)
@pytest.mark.parametrize("side", [22.2, 10.0, 1.0])
def test_capacitor_side_round_trip(corner, side):
    assert kit.capacitor_side(kit.capacitor_value(side, side, corner), corner) == side


def test_resistor_length_is_nearest():
    width = 1.41
    step = kit.resistor_value(width, 3.6 + GRID) - kit.resistor_value(width, 3.6)
    base = kit.resistor_value(width, 3.6)
    assert kit.resistor_length(width, base + 0.4 * step) == 3.6
    assert kit.resistor_length(width, base - 0.4 * step) == 3.6
    assert kit.resistor_length(width, base + 0.6 * step) == 3.605
    assert kit.resistor_length(width, base - 0.6 * step) == 3.595


def test_capacitor_side_is_nearest():
    side = kit.capacitor_side(1e-12)
    assert side == pytest.approx(22.2, abs=0.02)
    error = abs(kit.capacitor_value(side, side) - 1e-12)
    assert error <= abs(kit.capacitor_value(side + GRID, side + GRID) - 1e-12)
    assert error <= abs(kit.capacitor_value(side - GRID, side - GRID) - 1e-12)


def test_resistor_length_is_on_grid():
    length = kit.resistor_length(1.41, 13260 / 12)
    assert length == pytest.approx(round(length / GRID) * GRID, abs=1e-12)
    error = abs(kit.resistor_value(1.41, length) - 13260 / 12)
    assert error <= abs(kit.resistor_value(1.41, length + GRID) - 13260 / 12)
    assert error <= abs(kit.resistor_value(1.41, length - GRID) - 13260 / 12)


# limits
@pytest.mark.parametrize("width", [0, -1.41, math.nan, math.inf, True, "1.41"])
def test_bad_resistor_width_refused(width):
    with pytest.raises(KitError, match="width"):
        kit.resistor_value(width, 3.6)


@pytest.mark.parametrize("length", [0, -3.6, math.nan])
def test_bad_resistor_length_refused(length):
    with pytest.raises(KitError, match="length"):
        kit.resistor_value(1.41, length)


def test_resistor_narrower_than_its_offset_refused():
    with pytest.raises(KitError, match="effective width"):
        kit.resistor_value(GRID, 3.6)
    assert kit.resistor_value(0.35, 3.6) > 0


@pytest.mark.parametrize("width, length", [(0, 1), (1, 0), (-GRID, 1)])
def test_bad_capacitor_size_refused(width, length):
    with pytest.raises(KitError, match="width|length"):
        kit.capacitor_value(width, length)


def test_smallest_capacitor():
    assert kit.capacitor_value(GRID, GRID) == pytest.approx(2e-15 * (GRID + 0.15) ** 2, rel=1e-9)


def test_resistor_length_below_one_step():
    smallest = kit.resistor_value(1.41, GRID / 2)
    assert kit.resistor_length(1.41, smallest * (1 + 1e-9)) == GRID
    with pytest.raises(KitError, match="below"):
        kit.resistor_length(1.41, smallest * (1 - 1e-9))


def test_resistor_length_above_longest():
    largest = kit.resistor_value(1.41, kit.LONGEST)
    assert kit.resistor_length(1.41, largest) == kit.LONGEST
    with pytest.raises(KitError, match="above"):
        kit.resistor_length(1.41, largest * (1 + 1e-9))


def test_capacitor_side_limits():
    smallest = kit.capacitor_value(GRID / 2, GRID / 2)
    assert kit.capacitor_side(smallest * (1 + 1e-9)) == GRID
    with pytest.raises(KitError, match="below"):
        kit.capacitor_side(smallest * (1 - 1e-9))
    largest = kit.capacitor_value(kit.LONGEST, kit.LONGEST)
    assert kit.capacitor_side(largest) == kit.LONGEST
    with pytest.raises(KitError, match="above"):
        kit.capacitor_side(largest * (1 + 1e-9))


@pytest.mark.parametrize("target", [0, -1e-12, math.nan])
def test_bad_capacitance_refused(target):
    with pytest.raises(KitError, match="capacitance"):
        kit.capacitor_side(target)


@pytest.mark.parametrize("target", [0, -1000, math.inf])
def test_bad_resistance_refused(target):
    with pytest.raises(KitError, match="resistance"):
        kit.resistor_length(1.41, target)


def test_resistor_length_width_refused():
    with pytest.raises(KitError, match="width"):
        kit.resistor_length(0, 1000)


def test_unknown_corner_refused():
    for function in (lambda: kit.resistor_value(1.41, 3.6, "tt_hot"), lambda: kit.capacitor_value(10, 10, "tt_hot"),
                     lambda: kit.resistor_length(1.41, 1000, "tt_hot"), lambda: kit.capacitor_side(1e-12, "tt_hot")):
        with pytest.raises(KitError, match="unknown corner 'tt_hot'"):
            function()


# evaluator
@pytest.mark.parametrize("text, value", [
    ("max(1, 2)", 2), ("max(2, 1)", 2), ("min(1, 2)", 1), ("min(2, 1)", 1),
    ("floor(2.7)", 2), ("floor(-0.5)", -1), ("sqrt(4)", 2),
    ("gauss(3, 0.1, 1)", 3), ("agauss(0, 1.0, 1)", 0),
    ("1+2*3", 7), ("-2*-3", 6), ("{1+2}*3", 9), ("8/2/2", 2), ("1-2-3", -4), ("1.5e-07*1e6", 0.15),
    ("a*B", 6),
])
def test_evaluate(text, value):
    assert kit.evaluate(text, {"a": 2.0, "b": 3.0}) == pytest.approx(value)


@pytest.mark.parametrize("text, message", [
    ("1+*2", "garbled"), ("(1+2", "garbled"), ("1 2", "garbled"), ("0.017u", "garbled"), ("2^3", "garbled"),
    ("2**3", "garbled"), ("max(1,)", "garbled"), ("", "empty"), ("1/0", "division by zero"),
    ("sqrt(-1)", "square root"), ("max(1)", "arguments"), ("ceil(1)", "unknown function 'ceil'"),
    ("c+1", "unknown name 'c'"),
])
def test_evaluate_refuses(text, message):
    with pytest.raises(KitError, match=message):
        kit.evaluate(text, {"a": 2.0})


# refusals on a copy of the kit
@pytest.fixture
def copy(tmp_path, monkeypatch):
    process, _, _, passives = spice.CORNERS["tt"]
    source = spice.models()
    target = tmp_path / "sky130A" / "libs.tech" / "combined"
    (target / "continuous").mkdir(parents=True)
    shutil.copy(source / "sky130.lib.spice", target)
    for name in kit.MODEL_FILES:
        shutil.copy(source / "continuous" / f"{name.format(process=process, passives=passives)}.spice",
                    target / "continuous")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return target / "continuous"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_copy_gives_the_same_values(copy):
    assert kit.spice.models() == copy.parent
    assert kit.resistor_value(1.41, 3.6) == pytest.approx(1106.997, rel=1e-6)
    assert kit.capacitor_value(22.2, 22.2) == pytest.approx(9.99045e-13, rel=1e-6)


def test_deleted_parameter_refused(copy):
    path = copy / "parameters_res_nom.spice"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith(".param sw_poly_head_res ")))
    with pytest.raises(KitError, match="unknown name 'sw_poly_head_res'"):
        kit.resistor_value(1.41, 3.6)


def test_garbled_expression_refused(copy):
    edit(copy / "models_resistors.spice", "leff = {l+0.247}", "leff = {l+*0.247}")
    with pytest.raises(KitError, match="leff = .*garbled"):
        kit.resistor_value(1.41, 3.6)


def test_missing_file_refused(copy):
    (copy / "models_capacitors.spice").unlink()
    with pytest.raises(KitError, match="not found: .*models_capacitors.spice"):
        kit.capacitor_value(22.2, 22.2)


def test_missing_kit_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="kit models not found"):
        kit.resistor_value(1.41, 3.6)


def test_unknown_function_refused(copy):
    edit(copy / "models_resistors.spice", "max(0.69-w,0)", "maxi(0.69-w,0)")
    with pytest.raises(KitError, match="weff = .*unknown function 'maxi'"):
        kit.resistor_value(1.41, 3.6)


def test_unknown_name_refused(copy):
    edit(copy / "models_resistors.spice", "w = {weff+0.1558}", "w = {weff+head_extra}")
    with pytest.raises(KitError, match="unknown name 'head_extra'"):
        kit.resistor_value(1.41, 3.6)


def test_circular_parameter_refused(copy):
    edit(copy / "models_resistors.spice", "leff = {l+0.247}", "leff = {leff+0.247}")
    with pytest.raises(KitError, match="leff depends on itself"):
        kit.resistor_value(1.41, 3.6)


def test_missing_subcircuit_refused(copy):
    edit(copy / "models_capacitors.spice", ".subckt  sky130_fd_pr__cap_mim_m3_1 ", ".subckt  nokit_cap ")
    with pytest.raises(KitError, match="no .subckt sky130_fd_pr__cap_mim_m3_1"):
        kit.capacitor_value(22.2, 22.2)


def test_missing_ends_refused(copy):
    edit(copy / "models_capacitors.spice", ".ends sky130_fd_pr__cap_mim_m3_1", "")
    with pytest.raises(KitError, match=".subckt inside a .subckt"):
        kit.capacitor_value(22.2, 22.2)


def test_broken_series_path_refused(copy):
    edit(copy / "models_resistors.spice", "rbody rb r1 ", "rbody rx r1 ")
    with pytest.raises(KitError, match="series path"):
        kit.resistor_value(1.41, 3.6)


def test_unknown_model_parameter_refused(copy):
    edit(copy / "models_resistors.spice", "tnom = 30\n", "tnom = 30 narrow = 0.1\n")
    with pytest.raises(KitError, match="narrow is not understood"):
        kit.resistor_value(1.41, 3.6)


def test_capacitor_with_other_element_refused(copy):
    edit(copy / "models_capacitors.spice", "c1 c0  c1 c = {carea}\n\n\n.ends sky130_fd_pr__cap_mim_m3_1",
         "c1 c0  c1 c = {carea}\nr1 c0 c1 rbody w = 1 l = 1\n.ends sky130_fd_pr__cap_mim_m3_1")
    with pytest.raises(KitError, match="r1 is not a plain capacitor"):
        kit.capacitor_value(22.2, 22.2)


def test_monte_carlo_switch_refused(copy, monkeypatch):
    header = spice.header
    monkeypatch.setattr(spice, "header", lambda corner: header(corner).replace("MC_PR_SWITCH=0", "MC_PR_SWITCH=1"))
    with pytest.raises(KitError, match="mc_pr_switch"):
        kit.resistor_value(1.41, 3.6)


def test_header_without_temperature_refused(copy, monkeypatch):
    header = spice.header
    monkeypatch.setattr(spice, "header", lambda corner: header(corner).replace(".temp", "* .temp"))
    with pytest.raises(KitError, match="no .temp"):
        kit.resistor_value(1.41, 3.6)


def test_header_without_model_file_refused(copy, monkeypatch):
    header = spice.header
    monkeypatch.setattr(spice, "header", lambda corner: header(corner).replace("models_global", "models_other"))
    with pytest.raises(KitError, match="includes continuous/models_global.spice 0 times"):
        kit.resistor_value(1.41, 3.6)


def test_parameter_set_twice_refused(copy):
    path = copy / "models_resistors.spice"
    path.write_text(path.read_text() + "\n.param sw_poly_head_res = 2\n")
    with pytest.raises(KitError, match="sw_poly_head_res is already set at parameters_res_nom.spice:19"):
        kit.resistor_value(1.41, 3.6)


def test_subcircuit_defined_twice_refused(copy):
    path = copy / "models_capacitors.spice"
    text = path.read_text()
    start = text.index(".subckt  sky130_fd_pr__cap_mim_m3_1 ")
    end = text.index(".ends sky130_fd_pr__cap_mim_m3_1")
    path.write_text(text + "\n" + text[start:end] + ".ends\n")
    with pytest.raises(KitError, match="sky130_fd_pr__cap_mim_m3_1' is defined twice"):
        kit.capacitor_value(22.2, 22.2)


def test_model_file_included_twice_refused(copy, monkeypatch):
    header = spice.header
    monkeypatch.setattr(spice, "header", lambda corner: header(corner).replace(
        "models_capacitors.spice", "models_capacitors.spice\n.include " + str(copy / "models_capacitors.spice")))
    with pytest.raises(KitError, match="includes continuous/models_capacitors.spice 2 times"):
        kit.capacitor_value(22.2, 22.2)
