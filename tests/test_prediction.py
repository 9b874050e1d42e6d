import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from samplechain import assembly, biquad, equations, noise, prediction, spec as specification, spice, symbolic
from samplechain.prediction import PredictionError
from samplechain.symbolic import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CORNERS = tuple(spice.CORNERS)
PROOF = 0.10
OWN = 0.02
STIFF = 0.005
FIT = ("fit_f0_hz", "fit_q")
LABELS = {"fit_f0_hz": "lowpass-fit f0", "fit_q": "lowpass-fit Q", "f0_hz": "bandpass f0", "q": "bandpass Q"}

# a passive 3-port with a transconductance from y into z, so that the matrix is not symmetric
THREE_PORT = """.subckt ccii_pos Y X Z IB VDD VSS
ryx Y X 1k
rxz X Z 2k
czy Z Y 10p
rz Z VSS 5k
gzy Z VSS Y VSS 1m
rib IB VSS 1k
.ends ccii_pos
"""


def three_port_matrix(frequency):
    s = 2j * math.pi * frequency
    return np.array([[1e-3 + s * 10e-12, -1e-3, -s * 10e-12],
                     [-1e-3, 1e-3 + 0.5e-3, -0.5e-3],
                     [1e-3 - s * 10e-12, -0.5e-3, 0.5e-3 + 0.2e-3 + s * 10e-12]])


def behavioural(cell):
    text = (CASES / "ccii_model.spice").read_text()
    text = text.replace("ksign=1", f"ksign={1 if cell == 'ccii_pos' else -1}")
    return text.replace("ccii_pos", cell)


def behavioural_follower(frequency):
    # the series rlc of ccii_model.spice, with its own value of pi
    capacitance = 1e-12
    inductance = 1 / ((2 * 3.14159265 * 20e6) ** 2 * capacitance)
    resistance = 2 * 0.5 * math.sqrt(inductance / capacitance)
    s = 2j * math.pi * frequency
    return 1 / (1 + s * resistance * capacitance + s * s * inductance * capacitance)


def unbuffered(text):
    """The biquad netlist without CCII0, the isolation string and the termination of X0, with IIN on X1."""
    lines = []
    for line in text.splitlines():
        if line.startswith(("XCCII0 ", "XRISO_", "XRT0_")):
            continue
        if line.startswith(".ends"):
            lines.append("RIB0 IB0 VSS 1k")
        lines.append(line if line.startswith("*") else re.sub(r"(?<!\S)X1(?!\S)", "IIN", line))
    return "\n".join(lines) + "\n"


def table(title, predicted, simulated, errors):
    lines = [title]
    lines += [f"  {LABELS[name]:15s} predicted {predicted[name]:.6g}  simulated {simulated[name]:.6g}  "
              f"error {errors[name]:+.2%}" for name in errors]
    return "\n".join(lines)


def buffer_table(title, with_buffer, without):
    lines = [title]
    lines += [f"  {LABELS[name]:15s} with the buffer {with_buffer[name]:.6g}  without {without[name]:.6g}  "
              f"shift {without[name] / with_buffer[name] - 1:+.2%}" for name in FIT]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def spec():
    return specification.load(ROOT / "specs" / "biquad_class1a.toml")


# the committed biquad, whose unit counts the closed loop moved off eqs. (9) to (11). The ac bench
# simulates the generator's netlist of it, so that netlist is held to the committed one.
@pytest.fixture(scope="module")
def design(spec):
    positions, committed = noise.read_biquad(ROOT / noise.NETLIST)
    assert positions == assembly.cells(spec)
    assert assembly.netlist(spec, committed).split(".subckt", 1)[1] == \
        (ROOT / noise.NETLIST).read_text().split(".subckt", 1)[1]
    return committed


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("prediction")


@pytest.fixture(scope="module")
def simulated(spec, design, folder):
    found = {}

    def run(corner):
        if corner not in found:
            found[corner] = biquad.ac_response(spec, design, folder / f"ac_{corner}", corner)
        return found[corner]
    return run


@pytest.fixture(scope="module")
def predicted(spec, design, folder):
    found = {}

    def run(corner, buffer=True):
        if (corner, buffer) not in found:
            found[corner, buffer] = prediction.predict_measured(spec, design, corner, folder / "matrices", buffer)
        return found[corner, buffer]
    return run


@pytest.fixture(scope="module")
def simulated_unbuffered(spec, design, folder):
    netlist = assembly.netlist
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(assembly, "netlist", lambda *arguments, **options: unbuffered(netlist(*arguments, **options)))
        # the ac bench reads the rest state of every conveyor, CCII0's too, so its copy here leaves those lines out
        root = folder / "unbuffered_root"
        bench = root / biquad.AC_BENCH
        bench.parent.mkdir(parents=True, exist_ok=True)
        bench.write_text("".join(line for line in (ROOT / biquad.AC_BENCH).read_text().splitlines(keepends=True)
                                 if "xccii0" not in line))
        for path in assembly.CELL_NETLISTS:
            (root / path).parent.mkdir(parents=True, exist_ok=True)
            (root / path).write_text((ROOT / path).read_text())
        return biquad.ac_response(spec, design, folder / "ac_unbuffered", "tt", root=root)


# the specification's proof and the own check

@pytest.mark.parametrize("corner", CORNERS)
def test_measured_matrices_predict_the_ac_bench_within_ten_percent(corner, predicted, simulated):
    errors, misses = prediction.compare(predicted(corner), simulated(corner), PROOF)
    print(table(f"measured matrices at {corner}", predicted(corner), simulated(corner), errors))
    assert not misses, "; ".join(misses)


OWN_CASES = ["fit_f0_hz", "fit_q", "f0_hz", "q"]


@pytest.mark.parametrize("name", OWN_CASES)
def test_measured_matrices_within_two_percent_at_tt(name, predicted, simulated):
    errors, misses = prediction.compare(predicted("tt"), simulated("tt"), OWN, (name,))
    print(table("measured matrices at tt", predicted("tt"), simulated("tt"), errors))
    assert not misses, "; ".join(misses)


def test_measured_matrices_meet_the_bench_with_a_stiff_reference(spec, design, folder, predicted, tmp_path):
    # the bench drives vcm through 100 Ohm, which the model holds at ac ground
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    bench = (ROOT / biquad.AC_BENCH).read_text()
    assert "rref ref vcm 100\n" in bench
    (root / biquad.AC_BENCH).write_text(bench.replace("rref ref vcm 100\n", "rref ref vcm 1m\n"))
    shutil.copytree(ROOT / "cells", root / "cells")
    stiff = biquad.ac_response(spec, design, folder / "ac_stiff", "tt", root)
    errors, misses = prediction.compare(predicted("tt"), stiff, STIFF)
    print(table("measured matrices at tt, bench with vcm through 1 mOhm", predicted("tt"), stiff, errors))
    assert not misses, "; ".join(misses)


def test_one_pole_model_error_at_tt(spec, design, simulated):
    model = equations.predicted(spec, design, equations.read_figures(ROOT / "cells"))
    figures = {"fit_f0_hz": model.f0, "fit_q": model.q}
    errors, _ = prediction.compare(figures, simulated("tt"), PROOF, FIT)
    print(table("one-pole model at tt (dominant pole pair)", figures, simulated("tt"), errors))
    assert all(math.isfinite(error) for error in errors.values())


# the input buffer

def test_measured_matrices_predict_the_shift_without_the_buffer(predicted, simulated, simulated_unbuffered):
    model = prediction.shift(predicted("tt"), predicted("tt", buffer=False))
    bench = prediction.shift(simulated("tt"), simulated_unbuffered)
    errors, misses = prediction.compare(model, bench, OWN, FIT)
    print(buffer_table("ac bench at tt", simulated("tt"), simulated_unbuffered))
    print(buffer_table("measured matrices at tt", predicted("tt"), predicted("tt", buffer=False)))
    print(table("shift without the buffer at tt, measured matrices", model, bench, errors))
    assert not misses, "; ".join(misses)


@pytest.mark.xfail(strict=True, reason=(
    "the one-pole model moves f0 by -16.25 % and Q by +10.97 % without the buffer, "
    "the ac bench by +4.00 % and -0.83 % (errors -19.47 % and +11.89 % in the ratios)"))
def test_one_pole_model_predicts_the_shift_without_the_buffer(spec, design, simulated, simulated_unbuffered):
    figures = equations.read_figures(ROOT / "cells")
    with_buffer, without = (equations.predicted(spec, design, figures, buffer) for buffer in (True, False))
    model = prediction.shift({"fit_f0_hz": with_buffer.f0, "fit_q": with_buffer.q},
                             {"fit_f0_hz": without.f0, "fit_q": without.q})
    bench = prediction.shift(simulated("tt"), simulated_unbuffered)
    errors, misses = prediction.compare(model, bench, OWN, FIT)
    print(buffer_table("one-pole model at tt", {"fit_f0_hz": with_buffer.f0, "fit_q": with_buffer.q},
                       {"fit_f0_hz": without.f0, "fit_q": without.q}))
    print(table("shift without the buffer at tt, one-pole model", model, bench, errors))
    assert not misses, "; ".join(misses)


def test_unbuffered_netlist_joins_iin_to_x1(spec, design):
    text = unbuffered(assembly.netlist(spec, design))
    assert "XCCII0" not in text and "XRISO" not in text and "XRT0" not in text
    assert not re.search(r"(?<!\S)X0(?!\S)", text)
    assert "XRT4_1 X4 " in text
    assert "XCCII1 BP IIN HP IB1 VDD VSS ccii_neg" in text
    assert "XR3_1 IIN " in text
    assert not re.search(r"(?<!\S)X1(?!\S)", text)


# conveyor matrices

def test_passive_three_port_matrix_is_the_hand_one(tmp_path):
    netlist = tmp_path / "three_port.spice"
    netlist.write_text(THREE_PORT)
    frequency, matrix = prediction.measure_matrix("ccii_pos", "tt", tmp_path / "run", netlist)
    for point in (1e5, 1e7):
        index = int(np.argmin(abs(frequency - point)))
        assert frequency[index] == pytest.approx(point, rel=1e-6)
        hand = three_port_matrix(frequency[index])
        assert np.allclose(matrix[index], hand, rtol=0, atol=1e-6 * abs(hand).max()), \
            f"at {point:g} Hz\n{matrix[index]}\nagainst\n{hand}"


@pytest.mark.parametrize("cell, sign", [("ccii_pos", 1), ("ccii_neg", -1)])
def test_behavioural_conveyor_gives_unit_b_and_k(cell, sign, tmp_path):
    netlist = tmp_path / f"{cell}.spice"
    netlist.write_text(behavioural(cell))
    frequency, matrix = prediction.measure_matrix(cell, "tt", tmp_path / "run", netlist)
    low = prediction.conveyor_figures(frequency, matrix, 1e4)
    assert abs(abs(low["b"]) - 1) <= 1e-6
    figures = prediction.conveyor_figures(frequency, matrix)
    assert figures["frequency_hz"] == pytest.approx(1e6, rel=1e-6)
    assert abs(figures["k"] - sign) <= 1e-6
    assert abs(figures["b"] - behavioural_follower(figures["frequency_hz"])) <= 1e-6
    assert abs(figures["zx"] / 50 - 1) <= 1e-6


@pytest.mark.parametrize("cell, sign", [("ccii_pos", 1), ("ccii_neg", -1)])
def test_committed_conveyor_figures_at_one_megahertz(cell, sign, folder):
    frequency, matrix = prediction.conveyor_matrix(cell, "tt", folder / "matrices")
    figures = prediction.conveyor_figures(frequency, matrix)
    print(f"{cell} at tt, {figures['frequency_hz'] / 1e6:g} MHz: B {figures['b']:.4f}, Zx {figures['zx']:.1f} Ohm, "
          f"K {figures['k']:.4f}, Yz {figures['yz']:.4g} S")
    assert abs(abs(figures["b"]) - 1) <= 0.1
    assert figures["k"].real * sign > 0 and abs(abs(figures["k"]) - 1) <= 0.1


def wrdata(path, frequency, voltage, current):
    columns = []
    for column in range(3):
        columns += [voltage[:, row, column] for row in range(3)]
        columns += [current[:, row, column] for row in range(3)]
    lines = ["".join(f" {point:.8e} {value.real:.8e} {value.imag:.8e}" for value in values)
             for point, values in zip(frequency, zip(*columns))]
    path.write_text("\n".join(lines) + "\n")
    return path


def drives(spread):
    frequency = prediction.sweep_grid()[:20]
    voltage = np.tile(np.eye(3, dtype=complex), (len(frequency), 1, 1))
    voltage[:, 2, 0] = spread
    current = np.tile(np.arange(1, 10, dtype=complex).reshape(3, 3), (len(frequency), 1, 1))
    return frequency, voltage, current


def test_read_matrix_solves_with_the_port_voltages(tmp_path):
    frequency, voltage, current = drives(0.09)
    found, matrix = prediction.read_matrix(wrdata(tmp_path / "matrix.dat", frequency, voltage, current))
    assert np.allclose(found, frequency, rtol=1e-8)
    assert np.allclose(matrix @ voltage, current, rtol=1e-7)


@pytest.mark.parametrize("spread", [0.11, -0.11])
def test_read_matrix_refuses_a_port_left_off_its_drive(spread, tmp_path):
    with pytest.raises(PredictionError, match="not one drive per port"):
        prediction.read_matrix(wrdata(tmp_path / "matrix.dat", *drives(spread)))


def test_read_matrix_refuses_nan_and_garbled_lines(tmp_path):
    path = wrdata(tmp_path / "matrix.dat", *drives(0))
    lines = path.read_text().splitlines()
    fields = lines[3].split()
    fields[4] = "nan"
    path.write_text("\n".join(lines[:3] + [" ".join(fields)] + lines[4:]) + "\n")
    with pytest.raises(PredictionError, match="not finite"):
        prediction.read_matrix(path)
    path.write_text("\n".join(lines[:3] + [" ".join(fields[:-3])] + lines[4:]) + "\n")
    with pytest.raises(PredictionError, match="columns"):
        prediction.read_matrix(path)
    with pytest.raises(PredictionError, match="no such file"):
        prediction.read_matrix(tmp_path / "none.dat")


def test_missing_cell_netlist_is_refused(tmp_path):
    with pytest.raises(PredictionError, match="no such cell netlist"):
        prediction.conveyor_matrix("ccii_pos", "tt", tmp_path / "run", root=tmp_path)
    with pytest.raises(PredictionError, match="no such cell netlist"):
        prediction.measure_matrix("ccii_neg", "tt", tmp_path / "run", tmp_path / "ccii_neg.spice")
    with pytest.raises(PredictionError, match="not one of"):
        prediction.conveyor_matrix("ccii_nokit", "tt", tmp_path / "run")


def test_missing_bias_netlist_is_refused(tmp_path):
    with pytest.raises(PredictionError, match="bias_gen.spice: no such cell netlist"):
        prediction.generator_current("tt", tmp_path / "run", root=tmp_path)


def test_generator_current_is_the_op_bench_output(folder):
    # the op bench gives 10.04 uA into each conveyor's bias diode at tt (Bias generator, currents per corner)
    assert prediction.generator_current("tt", folder / "generator") == pytest.approx(10.04e-6, abs=0.02e-6)


def test_netlist_without_the_cell_is_refused(tmp_path):
    netlist = tmp_path / "ccii_neg.spice"
    netlist.write_text(THREE_PORT)
    with pytest.raises(PredictionError, match="no subcircuit ccii_neg"):
        prediction.measure_matrix("ccii_neg", "tt", tmp_path / "run", netlist)


def test_conveyor_figures_take_the_nearest_frequency():
    frequency = prediction.sweep_grid()
    matrix = np.tile(np.eye(3, dtype=complex), (len(frequency), 1, 1))
    step = 10 ** (1 / 200)
    assert prediction.conveyor_figures(frequency, matrix, 1e6 * step ** 0.49)["frequency_hz"] == pytest.approx(1e6)
    assert prediction.conveyor_figures(frequency, matrix, 1e6 * step ** 0.51)["frequency_hz"] == \
        pytest.approx(1e6 * step)
    assert prediction.conveyor_figures(frequency, matrix, 1e6 / step ** 0.49)["frequency_hz"] == pytest.approx(1e6)
    assert prediction.conveyor_figures(frequency, matrix, 1e6 / step ** 0.51)["frequency_hz"] == \
        pytest.approx(1e6 / step)


@pytest.mark.parametrize("at", [1e4 * 0.999, 1e8 * 1.001])
def test_conveyor_figures_outside_the_sweep_are_refused(at):
    frequency = prediction.sweep_grid()
    matrix = np.tile(np.eye(3, dtype=complex), (len(frequency), 1, 1))
    with pytest.raises(PredictionError, match="outside the sweep"):
        prediction.conveyor_figures(frequency, matrix, at)


# the numeric network

ONE_POLE = {
    "0": {"B": 0.98, "K": -1.02, "Rx": 40.0, "Cx": 2e-12, "Gz": 1e-8, "Cz": 0.2e-12, "tau": 6e-9},
    "1": {"B": 0.97, "K": -1.03, "Rx": 55.0, "Cx": 3e-12, "Gz": 2e-8, "Cz": 0.3e-12, "tau": 8e-9},
    "2": {"B": 0.99, "K": 1.01, "Rx": 35.0, "Cx": 2.5e-12, "Gz": 3e-8, "Cz": 0.1e-12, "tau": 7e-9},
    "3": {"B": 0.96, "K": -0.98, "Rx": 45.0, "Cx": 3.5e-12, "Gz": 4e-8, "Cz": 0.4e-12, "tau": 9e-9},
    "4": {"B": 0.995, "K": 1.0, "Rx": 30.0, "Cx": 2.5e-12, "Gz": 0.0, "Cz": 0.0, "tau": 5e-9},
}
PASSIVES = {"R1": 13.27e3, "R2": 18.80e3, "R3": 13.27e3, "R4": 18.80e3, "C1": 12e-12, "C2": 12e-12,
            "Cs": 1e-12, "Rs": 10e6, "Riso": 9.95e3, "Rt0": 13.27e3, "Rt4": 13.27e3}


def one_pole_matrix(frequency, B, K, Rx, Cx, Gz, Cz, tau):
    s = 2j * math.pi * frequency
    follower = B / (1 + s * tau)
    matrix = np.zeros((len(frequency), 3, 3), dtype=complex)
    matrix[:, 1, 0] = -follower / Rx
    matrix[:, 1, 1] = 1 / Rx + s * Cx
    matrix[:, 2, 0] = -K * follower / Rx
    matrix[:, 2, 1] = K / Rx
    matrix[:, 2, 2] = Gz + s * Cz
    return matrix


def one_pole_inputs(buffer, frequency):
    names = [name for name in ONE_POLE if buffer or name != "0"]
    matrices = {name: (frequency, one_pole_matrix(frequency, **ONE_POLE[name])) for name in names}
    values = dict(PASSIVES) if buffer else {name: value for name, value in PASSIVES.items()
                                            if name not in ("Riso", "Rt0")}
    return values, matrices


@pytest.mark.parametrize("buffer", [True, False])
def test_measured_stamps_equal_the_one_pole_network(buffer):
    frequency = prediction.sweep_grid()
    values, matrices = one_pole_inputs(buffer, frequency)
    found = symbolic.measured_response(values, matrices, frequency, "I", buffer)

    # the same conveyors through the stamps of the one-pole model
    direct = {**values, "Ii": 1.0, "Gs": 1 / values["Rs"]}
    for name in matrices:
        for key, value in ONE_POLE[name].items():
            direct[f"{key}{name}"] = value
    net = symbolic._circuit("I", buffer, direct)
    conductance, capacitance, source = (np.array(part) for part in net.matrices(0.0, float))
    for index, point in enumerate(frequency):
        solution = np.linalg.solve(conductance + 2j * math.pi * point * capacitance, source)
        for node, response in symbolic.RESPONSES.items():
            expected = solution[net.unknowns[node.lower()]]
            assert abs(found[response][index] - expected) <= 1e-9 * abs(expected), (response, point)


def ideal_conveyors(frequency):
    # unit B and K, and an x resistance of a milliohm, so x follows y and z carries the x current
    signs = {"1": -1.0, "2": 1.0, "3": -1.0, "4": 1.0}
    return {name: (frequency, one_pole_matrix(frequency, 1.0, sign, 1e-3, 0.0, 0.0, 0.0, 0.0))
            for name, sign in signs.items()}


def test_lead_capacitor_by_hand_at_one_megahertz():
    # the summer's X current is Ii plus V3 - V2 through R3 parallel C3, conveyed with K1 = -1 into R4
    frequency = prediction.sweep_grid()
    values = {**{name: PASSIVES[name] for name in ("R1", "R2", "R3", "R4", "C1", "C2", "Rt4")},
              "Cs": 0.0, "Rs": math.inf, "C3": 2e-12}
    found = symbolic.measured_response(values, ideal_conveyors(frequency), frequency, "I", False)
    index = np.argmin(abs(frequency - 1e6))
    v1, v2, v3 = (found[name][index] for name in ("HP", "BP", "LP"))
    admittance = 1 / values["R3"] + 2j * math.pi * frequency[index] * values["C3"]
    hand = values["R4"] * (1 + (v3 - v2) * admittance)
    assert abs(v1 - hand) <= 1e-5 * abs(hand)
    # the lead's share of the summer's current, which a c3 left out or sent to ground would miss
    assert abs((v3 - v2) * 2j * math.pi * frequency[index] * values["C3"]) > 0.1


@pytest.mark.parametrize("buffer", [True, False])
def test_lead_capacitor_of_zero_is_the_model_without_it(buffer):
    frequency = prediction.sweep_grid()
    values, matrices = one_pole_inputs(buffer, frequency)
    without = symbolic.measured_response(values, matrices, frequency, "I", buffer)
    zero = symbolic.measured_response({**values, "C3": 0.0}, matrices, frequency, "I", buffer)
    lead = symbolic.measured_response({**values, "C3": 2e-12}, matrices, frequency, "I", buffer)
    for name in without:
        assert np.array_equal(zero[name], without[name])
        assert not np.allclose(lead[name], without[name], rtol=1e-3)


def test_measured_response_refuses_a_matrix_with_nan():
    frequency = prediction.sweep_grid()
    values, matrices = one_pole_inputs(True, frequency)
    matrices["2"][1][300, 2, 1] = math.nan
    with pytest.raises(ModelError, match="CCII2 is not finite at 316228 Hz"):
        symbolic.measured_response(values, matrices, frequency)


@pytest.mark.parametrize("scale, refused", [(1 + 2e-7, True), (1 - 2e-7, True), (1 + 5e-8, False)])
def test_measured_response_refuses_another_frequency_grid(scale, refused):
    frequency = prediction.sweep_grid()
    values, matrices = one_pole_inputs(True, frequency)
    matrices["3"] = (frequency * scale, matrices["3"][1])
    if refused:
        with pytest.raises(ModelError, match="CCII3 is sampled on another frequency grid"):
            symbolic.measured_response(values, matrices, frequency)
    else:
        symbolic.measured_response(values, matrices, frequency)


def test_measured_response_refuses_a_short_grid_and_a_missing_conveyor():
    frequency = prediction.sweep_grid()
    values, matrices = one_pole_inputs(True, frequency)
    shorter = dict(matrices)
    shorter["1"] = (frequency[:-1], matrices["1"][1][:-1])
    with pytest.raises(ModelError, match="CCII1 is sampled on another frequency grid"):
        symbolic.measured_response(values, shorter, frequency)
    del matrices["0"]
    with pytest.raises(ModelError, match="conveyor matrices"):
        symbolic.measured_response(values, matrices, frequency)


@pytest.mark.parametrize("name, value", [("R1", 0.0), ("C2", -1e-12), ("Riso", math.nan), ("Cs", -1e-15),
                                         ("Rt4", 0.0)])
def test_measured_response_refuses_bad_passives(name, value):
    frequency = prediction.sweep_grid()
    values, matrices = one_pole_inputs(True, frequency)
    values[name] = value
    with pytest.raises(ModelError, match=f"value {name} "):
        symbolic.measured_response(values, matrices, frequency)


def test_measured_response_refuses_riso_and_rt0_without_the_buffer():
    frequency = prediction.sweep_grid()
    values, matrices = one_pole_inputs(False, frequency)
    with pytest.raises(ModelError, match="unknown values"):
        symbolic.measured_response({**values, "Riso": 1e4}, matrices, frequency, "I", False)
    with pytest.raises(ModelError, match=r"unknown values \['Rt0'\]"):
        symbolic.measured_response({**values, "Rt0": 1e4}, matrices, frequency, "I", False)


# comparisons

@pytest.mark.parametrize("ratio, passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_compare_limit(ratio, passes):
    errors, misses = prediction.compare({"fit_q": ratio}, {"fit_q": 1.0}, PROOF, ("fit_q",))
    assert errors["fit_q"] == pytest.approx(ratio - 1)
    assert (not misses) == passes


@pytest.mark.parametrize("predicted, simulated", [(math.nan, 1.0), (1.0, math.nan), (1.0, 0.0)])
def test_compare_refuses_an_unmeasured_figure(predicted, simulated):
    _, misses = prediction.compare({"q": predicted}, {"q": simulated}, PROOF, ("q",))
    assert len(misses) == 1 and misses[0].startswith("q: ")


def test_compare_lists_every_miss_in_order():
    _, misses = prediction.compare({"fit_f0_hz": 1.2, "fit_q": 0.8}, {"fit_f0_hz": 1.0, "fit_q": 1.0}, PROOF, FIT)
    assert [line.split(":")[0] for line in misses] == ["fit_f0_hz", "fit_q"]
