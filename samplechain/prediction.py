import dataclasses
import math
from pathlib import Path

import numpy as np

from samplechain import assembly, equations, kit, measure, spice, symbolic

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("ccii_pos", "ccii_neg")
TERMINALS = ("y", "x", "z")
SWEEP = "ac dec 200 10k 100meg"
FIGURE_FREQUENCY = 1e6
FIGURES = ("fit_f0_hz", "fit_q", "f0_hz", "q")
COUPLING = 1.0
# drive that leaves another port's voltage further than this from 0 V, or its own from 1 V
PORT_SPREAD = 0.1
BIAS_NETLIST = "cells/bias_gen.spice"
BIAS_BENCH = "benches/bias_op.sp"


class PredictionError(ValueError):
    pass


def sweep_grid():
    """The frequencies of the ac bench's sweep, 200 points a decade from 10 kHz to 100 MHz."""
    return np.logspace(4, 8, 801)


def matrix_deck(cell, text, corner, vcm, bias_current):
    lines = [f"{cell} terminal admittance matrix", spice.header(corner).rstrip("\n"), text.rstrip("\n"),
             "vdd vdd 0 {vdd}"]
    for column, driven in enumerate(TERMINALS):
        for terminal in TERMINALS:
            level = 1 if terminal == driven else 0
            lines.append(f"v{terminal}{column} a{terminal}{column} 0 dc {vcm:g} ac {level}")
            if terminal == "x":
                # x is driven through a large capacitor and its voltage is read back, because with
                # rx under an ohm a forced x turns the follower's offset of microvolts into tens of microamps
                lines.append(f"cx{column} a{terminal}{column} b{terminal}{column} {COUPLING:g}")
                lines.append(f"vs{terminal}{column} b{terminal}{column} {terminal}{column} 0")
            else:
                lines.append(f"vs{terminal}{column} a{terminal}{column} {terminal}{column} 0")
        lines.append(f"ib{column} vdd ib{column} {bias_current:g}")
        lines.append(f"xdut{column} y{column} x{column} z{column} ib{column} vdd 0 {cell}")
    lines += [".control", SWEEP, f"wrdata matrix.dat {' '.join(matrix_vectors())}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def matrix_vectors():
    names = []
    for column in range(len(TERMINALS)):
        names += [f"v({terminal}{column})" for terminal in TERMINALS]
        names += [f"i(vs{terminal}{column})" for terminal in TERMINALS]
    return names


def measure_matrix(cell, corner, workdir, netlist, vcm=1.5, bias_current=10e-6):
    """Frequencies and the admittance matrix of the y, x and z terminals, currents into the cell."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PredictionError(f"{netlist}: no such cell netlist")
    text = netlist.read_text()
    if f".subckt {cell} " not in text:
        raise PredictionError(f"{netlist}: no subcircuit {cell}")
    workdir = Path(workdir)
    spice.run(matrix_deck(cell, text, corner, vcm, bias_current), workdir, [])
    return read_matrix(workdir / "matrix.dat")


def read_matrix(path):
    """Frequencies and y = i v^-1 from the wrdata of the matrix deck, one drive per column."""
    try:
        frequency, vectors = measure.read_wrdata(path, matrix_vectors())
    except measure.MeasureError as error:
        raise PredictionError(str(error)) from None
    voltage = np.empty((len(frequency), 3, 3), dtype=complex)
    current = np.empty_like(voltage)
    for column in range(3):
        for row, terminal in enumerate(TERMINALS):
            voltage[:, row, column] = vectors[f"v({terminal}{column})"]
            current[:, row, column] = vectors[f"i(vs{terminal}{column})"]

    # one drive per port
    spread = np.abs(voltage - np.eye(3)).max(axis=(1, 2))
    if np.any(spread > PORT_SPREAD):
        index = int(np.argmax(spread))
        raise PredictionError(f"{path}: the port voltages at {frequency[index]:g} Hz are not one drive per port "
                              f"(off by {spread[index]:.3g} V)")
    return frequency, current @ np.linalg.inv(voltage)


_MATRICES = {}
_GENERATOR = {}


def generator_current(corner, workdir, root=ROOT):
    """Output current of the committed bias generator into the conveyors' bias diodes at corner, the mean of
    its least and greatest output on its op bench, measured once per corner and netlist."""
    from samplechain import bias

    netlist = Path(root) / BIAS_NETLIST
    if not netlist.is_file():
        raise PredictionError(f"{netlist}: no such cell netlist")
    key = (corner, netlist.read_text())
    if key not in _GENERATOR:
        deck = bias.deck(key[1], Path(root) / BIAS_BENCH, corner, root)
        figures = spice.run(deck, Path(workdir) / f"bias_{corner}", ["ib_ua", "ib_max_ua"])
        _GENERATOR[key] = (figures["ib_ua"] + figures["ib_max_ua"]) / 2 * 1e-6
    return _GENERATOR[key]


def conveyor_matrix(cell, corner, workdir, root=ROOT, bias_current=10e-6):
    """The measured matrix of a committed conveyor cell, measured once per cell, corner, bias current and
    netlist."""
    if cell not in CELLS:
        raise PredictionError(f"cell {cell!r} is not one of {CELLS}")
    netlist = Path(root) / "cells" / f"{cell}.spice"
    if not netlist.is_file():
        raise PredictionError(f"{netlist}: no such cell netlist")
    key = (cell, corner, bias_current, netlist.read_text())
    if key not in _MATRICES:
        _MATRICES[key] = measure_matrix(cell, corner, Path(workdir) / f"{cell}_{corner}_{bias_current * 1e9:.0f}n",
                                        netlist, bias_current=bias_current)
    return _MATRICES[key]


def conveyor_figures(frequency, matrix, at=FIGURE_FREQUENCY):
    """B, Zx, K and Yz (z admittance with x open) at the swept frequency nearest to at."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise PredictionError(f"{at:g} Hz is outside the sweep from {frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    y, x, z = range(3)
    point = matrix[index]
    return {"frequency_hz": float(frequency[index]), "b": -point[x, y] / point[x, x], "zx": 1 / point[x, x],
            "k": point[z, x] / point[x, x], "yz": point[z, z] - point[z, x] * point[x, z] / point[x, x]}


def corner_design(design, corner):
    """The design with its unit resistor and capacitor taken at corner."""
    unit = kit.resistor_value(design.resistor_width, design.resistor_length, corner)
    side = design.capacitor_side
    capacitance = design.capacitor_units * kit.capacitor_value(side, side, corner)
    return dataclasses.replace(design, resistor_unit=unit, capacitance=capacitance)


def passive_values(design, corner, buffer=True):
    """Passives of the model at corner, with the isolation string and the terminations counted as the netlist
    counts them."""
    at_corner = corner_design(design, corner)
    r1, r2, r3, r4 = at_corner.resistors
    values = {"R1": r1, "R2": r2, "R3": r3, "R4": r4, "C1": at_corner.capacitance, "C2": at_corner.capacitance,
              "Cs": equations.SENSOR_CAPACITANCE, "Rs": equations.SENSOR_RESISTANCE, "Rt4": r3,
              "C3": assembly.LEAD_UNITS * at_corner.capacitance / design.capacitor_units}
    if buffer:
        values["Riso"] = assembly.isolation_units(design) * at_corner.resistor_unit
        values["Rt0"] = equations.X0_TERMINATION * r3
    return values


def response(spec, design, corner, workdir, buffer=True, root=ROOT):
    """Frequencies and the HP, BP and LP transimpedances of the model with measured conveyors."""
    # each conveyor at the current that the bias generator gives it
    current = generator_current(corner, workdir, root)
    matrices = {str(index): conveyor_matrix(cell, corner, workdir, root, current)
                for index, cell in assembly.cells(spec).items() if buffer or index != 0}
    frequency = sweep_grid()
    responses = symbolic.measured_response(passive_values(design, corner, buffer), matrices, frequency, "I", buffer)
    return frequency, responses


def predict_measured(spec, design, corner, workdir, buffer=True, root=ROOT):
    """Bandpass f0 and Q and the lowpass-fit f0 and Q of the model with measured conveyors, as the ac bench gives them."""
    frequency, responses = response(spec, design, corner, workdir, buffer, root)
    return measure.figures(frequency, responses["BP"], responses["LP"], spec.filter.f0_hz)


def compare(predicted, simulated, tolerance, names=FIGURES):
    """Relative error of each figure, and a line for each one past tolerance or not measured."""
    errors, misses = {}, []
    for name in names:
        error = predicted[name] / simulated[name] - 1 if simulated[name] != 0 else math.inf
        errors[name] = error
        if not abs(error) <= tolerance:
            misses.append(f"{name}: predicted {predicted[name]:.6g} against {simulated[name]:.6g} simulated "
                          f"({error * 100:+.2f} %, the limit is {tolerance * 100:g} %)")
    return errors, misses


def shift(buffered, unbuffered, names=("fit_f0_hz", "fit_q")):
    """Ratio of each figure without the input buffer to the same figure with it."""
    return {name: unbuffered[name] / buffered[name] for name in names}
