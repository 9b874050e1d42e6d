import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from samplechain import assembly, equations, noise, prediction, spec as specification, spice, symbolic
from samplechain.noise import NoiseError

ROOT = Path(__file__).resolve().parents[1]
COMPARED = ("tt", "ff_hot_high")
TERM = 0.20
TOTAL = 0.10
LIMIT = 150.0
MARGIN = 0.10
DR = 66.0
SPEC = specification.load(ROOT / "specs" / "biquad_class1a.toml")
# the generator's positions, so that a stale committed netlist fails the tests that read it and not the collection
POSITIONS = assembly.cells(SPEC)
TERMS = [*noise.RESISTORS] + [(f"CCII{index}", group) for index, cell in POSITIONS.items()
                              for group in dict.fromkeys(noise.device_groups(ROOT / "cells" / f"{cell}.spice", cell)
                                                         .values())]


@pytest.fixture(scope="module")
def committed():
    return noise.read_biquad(ROOT / noise.NETLIST)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("noise")


@pytest.fixture(scope="module")
def modelled(folder):
    found = {}

    def run(corner):
        if corner not in found:
            found[corner] = noise.model(corner, folder / "model")
        return found[corner]
    return run


@pytest.fixture(scope="module")
def bench(folder):
    found = {}

    def run(corner):
        if corner not in found:
            figures, frequency, vectors = noise.run_bench(corner, folder / f"bench_{corner}")
            found[corner] = figures, frequency, vectors, noise.bench_terms(vectors, POSITIONS)
        return found[corner]
    return run


# the model against the bench, term by term

@pytest.mark.parametrize("term", TERMS, ids=noise.label)
@pytest.mark.parametrize("corner", COMPARED)
def test_term_against_the_bench(corner, term, modelled, bench):
    model = modelled(corner)
    _, frequency, vectors, terms = bench(corner)
    assert np.allclose(frequency, model.frequency, rtol=1e-9)
    total = vectors["onoise_spectrum"] ** 2
    misses = []
    for name, index in noise.spot_indices(frequency).items():
        simulated = sum(terms[term].values())[index]
        kind, error, within = noise.compare(model.power(term)[index], simulated, total[index], TERM)
        print(f"{corner} {noise.label(term)} at {name}: model {math.sqrt(model.power(term)[index]) * 1e9:.3f}, "
              f"bench {math.sqrt(simulated) * 1e9:.3f} nV/rtHz, {kind} error {error:+.2%}")
        if not within:
            misses.append(f"{name}: {kind} error {error:+.2%}")
    assert not misses, "; ".join(misses)


@pytest.mark.parametrize("corner", COMPARED)
def test_integrated_total_within_ten_percent(corner, modelled, bench):
    figures = bench(corner)[0]
    integrated = modelled(corner).integrated() * 1e6
    print(f"{corner}: model {integrated:.2f} uVrms, bench {figures['lp_noise_uvrms']:.2f} uVrms")
    assert integrated == pytest.approx(figures["lp_noise_uvrms"], rel=TOTAL)


@pytest.mark.parametrize("corner", COMPARED)
def test_bias_generator_share_is_read_and_small(corner, bench):
    # the model has no term for the generator; its share of the bench's power must be read and negligible
    _, frequency, _, terms = bench(corner)
    total = sum(noise.integrate(frequency, part) for parts in terms.values() for part in parts.values())
    share = sum(noise.integrate(frequency, part) for part in terms[noise.BIAS].values()) / total
    print(f"{corner}: bias generator share {share:.2e} of the output noise power")
    assert 0 < share < 1e-3


@pytest.mark.parametrize("corner", COMPARED)
def test_spot_totals_within_twenty_percent(corner, modelled, bench):
    figures = bench(corner)[0]
    densities = modelled(corner).densities()
    for name in noise.SPOTS:
        assert densities[name] * 1e9 == pytest.approx(figures[f"lp_noise_{name}"], rel=TERM), name


# the bench read back

@pytest.mark.parametrize("corner", COMPARED)
def test_bench_terms_add_up_to_the_spectrum(corner, bench):
    _, _, vectors, terms = bench(corner)
    summed = sum(part for parts in terms.values() for part in parts.values())
    assert np.allclose(summed, vectors["onoise_spectrum"] ** 2, rtol=1e-6, atol=0)


@pytest.mark.parametrize("corner", COMPARED)
def test_printed_figures_against_the_spectrum(corner, bench):
    figures, frequency, vectors, terms = bench(corner)
    assert math.sqrt(noise.integrate(frequency, vectors["onoise_spectrum"] ** 2)) * 1e6 == \
        pytest.approx(figures["lp_noise_uvrms"], rel=0.005)
    for name, index in noise.spot_indices(frequency).items():
        assert vectors["onoise_spectrum"][index] * 1e9 == pytest.approx(figures[f"lp_noise_{name}"], rel=1e-6)
    assert figures["dr_db"] == pytest.approx(20 * math.log10(0.5 / math.sqrt(2) / (figures["lp_noise_uvrms"] * 1e-6)),
                                             abs=1e-5)
    for element in noise.BENCH_ELEMENTS:
        integrated = math.sqrt(sum(noise.integrate(frequency, part) for part in terms[element.upper()].values()))
        assert integrated * 1e6 == pytest.approx(figures[f"{element}_noise_uvrms"], rel=0.005)


def test_noise_row_at_every_corner(bench):
    for corner in spice.CORNERS:
        figures = bench(corner)[0]
        print(f"{corner}: {figures['lp_noise_uvrms']:.2f} uVrms, dr {figures['dr_db']:.2f} dB, "
              f"margin {1 - figures['lp_noise_uvrms'] / LIMIT:.1%}")
        assert figures["lp_noise_uvrms"] <= LIMIT, corner
        assert figures["dr_db"] >= DR, corner


@pytest.mark.xfail(strict=True, reason=(
    "noise_lp is 148.65 uVrms at ff_hot_high on the noise bench, where the 10 % margin asks for 135 uVrms"))
def test_margin_at_ff_hot_high(bench):
    assert bench("ff_hot_high")[0]["lp_noise_uvrms"] <= (1 - MARGIN) * LIMIT


# hand calculations

def r2_by_hand(committed):
    # R2's current enters X3 and is conveyed to LP, where the loop holds V2 = V3 at low frequency,
    # so the integrator balances it with V3 / R2 and the density is sqrt(4 k T R2). V3 also drives
    # RT4, whose current reaches vcm twice, through RT4 and through the follower's Z, and the
    # reference's 100 Ohm lifts vcm and LP with it by 2 * 100 / Rt4
    values = prediction.passive_values(committed[1], "tt")
    assert values["R2"] == pytest.approx(19 * 1434.03, rel=0.001)
    return math.sqrt(4 * noise.BOLTZMANN * (27 + noise.KELVIN) * values["R2"]) * (1 + 2 * 100 / values["Rt4"])


def test_r2_by_hand_at_one_kilohertz(committed, bench):
    _, frequency, _, terms = bench("tt")
    index = noise.spot_indices(frequency)["1k"]
    assert math.sqrt(terms["R2"]["white"][index]) == pytest.approx(r2_by_hand(committed), rel=0.01)
    assert not terms["R2"]["flicker"].any()


@pytest.mark.xfail(strict=True, reason=(
    "the noise model holds vcm still and gives R2 21.44 nV/rtHz at 1 kHz, 1.4 % under the bench's 21.74, "
    "whose 100 Ohm reference is lifted by the current of RT4 and of the follower's Z"))
def test_r2_model_by_hand_at_one_kilohertz(committed, modelled):
    index = noise.spot_indices(modelled("tt").frequency)["1k"]
    assert math.sqrt(modelled("tt").power("R2")[index]) == pytest.approx(r2_by_hand(committed), rel=0.01)


def test_bench_elements_by_hand_at_one_kilohertz(committed, bench):
    # the sensor resistor's current takes the signal path, -R3 at low frequency, and the reference's
    # 100 Ohm moves vcm, which every node of the loop follows alike
    kt4 = 4 * noise.BOLTZMANN * (27 + noise.KELVIN)
    r3 = prediction.passive_values(committed[1], "tt")["R3"]
    _, frequency, _, terms = bench("tt")
    index = noise.spot_indices(frequency)["1k"]
    assert math.sqrt(terms["RSENSOR"]["white"][index]) == pytest.approx(math.sqrt(kt4 / 10e6) * r3, rel=0.03)
    assert math.sqrt(terms["RREF"]["white"][index]) == pytest.approx(math.sqrt(kt4 * 100), rel=0.03)


def test_terminations_are_resistor_terms():
    assert noise.RESISTORS["RT0"] == ("Rt0", "x0", None) and noise.RESISTORS["RT4"] == ("Rt4", "x4", None)
    values = prediction.passive_values(equations.design(SPEC), "tt")
    assert values["Rt0"] == pytest.approx(2 * values["R3"], rel=1e-12) and values["Rt4"] == values["R3"]
    for name in ("RT0", "RT4"):
        match = noise.BIQUAD_RESISTOR.fullmatch(f"onoise_r.xdut.x{name.lower()}_12.rbody_thermal")
        assert match[1].upper() == name and match[2] == "thermal"


def test_terminations_by_hand_at_one_kilohertz(tmp_path):
    # rt0's current enters x0 and takes the sensor's path, -R3 at low frequency, while rt4's current is taken
    # by the follower and reaches x1 only through its small output resistance
    path = tmp_path / "biquad.spice"
    path.write_text(assembly.netlist(SPEC, equations.design(SPEC)))
    model = noise.model("tt", tmp_path / "model", netlist=path)
    values = model.values
    hand = math.sqrt(4 * noise.BOLTZMANN * (27 + noise.KELVIN) / values["Rt0"]) * values["R3"]
    index = noise.spot_indices(model.frequency)["1k"]
    assert math.sqrt(model.power("RT0")[index]) == pytest.approx(hand, rel=0.01)
    assert math.sqrt(model.power("RT4")[index]) < 0.01 * hand
    assert not model.power("RT0", "flicker").any() and not model.power("RT4", "flicker").any()


def test_transimpedances_meet_the_forward_solution(modelled):
    model = modelled("tt")
    values = model.values
    forward = symbolic.measured_response(values, model.matrices, model.frequency, "I", True)["LP"]
    assert np.allclose(model.transfers["sensor"], forward, rtol=1e-9, atol=0)
    assert abs(forward[0]) == pytest.approx(values["R3"], rel=0.01)
    # a current into the lowpass node, by the R2 argument above
    assert abs(model.transfers["v3"][0]) == pytest.approx(values["R2"], rel=0.01)


# helpers and refusals

def test_integrate_flat_and_one_over_f():
    frequency = np.logspace(3, 6, 61)
    assert noise.integrate(frequency, np.full(61, 4e-18)) == pytest.approx(4e-18 * (1e6 - 1e3), rel=1e-12)
    assert noise.integrate(frequency, 1e-12 / frequency) == pytest.approx(1e-12 * math.log(1e3), rel=1e-12)
    with pytest.raises(NoiseError, match="negative"):
        noise.integrate(frequency, np.full(61, -1.0))
    with pytest.raises(NoiseError, match="densities"):
        noise.integrate(frequency, np.ones(60))


@pytest.mark.parametrize("ratio, within", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_compare_relative_limit_in_both_senses(ratio, within):
    kind, error, result = noise.compare(ratio ** 2 * 0.5, 0.5, 1.0)
    assert kind == "relative" and error == pytest.approx(ratio - 1) and result is within


@pytest.mark.parametrize("model, within", [(0.009 + 0.00199, True), (0.009 + 0.00201, False),
                                           (0.009 - 0.00199, True), (0.009 - 0.00201, False)])
def test_compare_absolute_limit_under_one_percent(model, within):
    kind, _, result = noise.compare(model, 0.009, 1.0)
    assert kind == "absolute" and result is within


def test_compare_at_the_share_goes_relative_and_refuses_a_bad_total():
    assert noise.compare(0.01, 0.01, 1.0)[0] == "relative"
    with pytest.raises(NoiseError):
        noise.compare(0.01, 0.01, 0.0)
    with pytest.raises(NoiseError):
        noise.compare(-0.01, 0.01, 1.0)


def test_dynamic_range_by_hand():
    assert noise.dynamic_range(100e-6) == pytest.approx(20 * math.log10(0.353553 / 100e-6), abs=1e-4)
    with pytest.raises(NoiseError):
        noise.dynamic_range(0.0)


RAW = """Title: two vectors
Date: now
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_r1\tvoltage-density
Values:
 0\t1.0e+03
\t2.0e-08
\t1.0e-08
 1\t1.0e+06
\t3.0e-08
\t2.0e-08
"""


def test_read_raw_of_two_points(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    frequency, vectors = noise.spectra(path)
    assert frequency.tolist() == [1e3, 1e6]
    assert vectors["onoise_r1"].tolist() == [1e-8, 2e-8]


@pytest.mark.parametrize("change, message", [
    (("\t3.0e-08\n", "\t3.0e-0x\n"), "not a number"),
    (("\t2.0e-08\n", ""), "one value expected"),
    (("No. Points: 2", "No. Points: 3"), "values where"),
    (("\t2\tonoise_r1", "\t3\tonoise_r1"), "variable 2 expected"),
    (("Flags: real", "Flags: complex"), "not a real plot"),
    (("Values:\n", ""), "not an ascii raw file"),
])
def test_read_raw_refuses_a_garbled_file(tmp_path, change, message):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace(*change, 1))
    with pytest.raises(NoiseError, match=message):
        noise.read_raw(path)


def test_read_raw_refuses_a_missing_file(tmp_path):
    with pytest.raises(NoiseError, match="no such raw file"):
        noise.read_raw(tmp_path / "noise.raw")


def test_spot_frequencies_must_be_swept():
    noise.spot_indices(np.logspace(3, 6, 61))
    with pytest.raises(NoiseError, match="1e\\+06 Hz"):
        noise.spot_indices(np.logspace(3, 5.9, 59))


def test_device_groups_of_the_committed_cells():
    groups = {cell: set(noise.device_groups(ROOT / "cells" / f"{cell}.spice", cell).values())
              for cell in noise.CELLS}
    # the compensation group holds only the rail capacitors, which carry no noise
    common = {"bias", "input pairs", "folded cascodes", "floating sources", "output and z copies", "slew boost"}
    assert groups == {"ccii_pos": common, "ccii_neg": common | {"z mirrors"}}
    for cell in noise.CELLS:
        assert "\n* compensation\nXCP PG VDD " in (ROOT / "cells" / f"{cell}.spice").read_text()
    assert noise.device_groups(ROOT / "cells" / "ccii_neg.spice", "ccii_neg")["xmnzm"] == "z mirrors"


def test_device_groups_refuse_a_device_before_any_group(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt ccii_pos Y X Z IB VDD VSS\n"
                    "XMNB IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2\n.ends ccii_pos\n")
    with pytest.raises(NoiseError, match="before any group"):
        noise.device_groups(path, "ccii_pos")
    with pytest.raises(NoiseError, match="no such cell"):
        noise.device_groups(tmp_path / "none.spice", "ccii_pos")
    with pytest.raises(NoiseError, match="no transistors"):
        noise.device_groups(path, "ccii_neg")


def device(name, generator=None):
    return f"onoise.m.xdut.{name}.msky130_fd_pr__nfet_g5v0d10v5" + (f".{generator}" if generator else "")


def test_group_powers_split_white_and_flicker():
    vectors = {device("xma"): np.array([5.0]), device("xma", "id"): np.array([3.0]),
               device("xma", "1overf"): np.array([4.0]), device("xmb"): np.array([1.0]),
               device("xmb", "id"): np.array([1.0]), device("xmb", "1overf"): np.array([0.0]),
               "onoise_rload": np.array([7.0])}
    powers = noise.group_powers(vectors, {"xma": "output", "xmb": "output"})
    assert powers[("output",)]["white"].tolist() == [10.0]
    assert powers[("output",)]["flicker"].tolist() == [16.0]


@pytest.mark.parametrize("extra, groups, message", [
    ({device("xma"): np.array([6.0])}, {"xma": "output"}, "do not add up"),
    ({}, {"xma": "output", "xmc": "bias"}, "have no noise"),
    ({}, {}, "have no group"),
    ({"onoise_r.xdut.xrdeg": np.array([1.0])}, {"xma": "output"}, "not a transistor"),
])
def test_group_powers_refusals(extra, groups, message):
    vectors = {device("xma"): np.array([5.0]), device("xma", "id"): np.array([3.0]),
               device("xma", "1overf"): np.array([4.0]), **extra}
    with pytest.raises(NoiseError, match=message):
        noise.group_powers(vectors, groups)


def test_read_biquad_of_the_committed_netlist(committed):
    positions, design = committed
    assert positions == POSITIONS == {0: "ccii_neg", 1: "ccii_neg", 2: "ccii_pos", 3: "ccii_neg", 4: "ccii_pos"}
    assert (design.r13_units, design.r24_units, design.capacitor_units) == (10, 19, 12)
    assert design.r13_units * design.resistor_unit == pytest.approx(14.34e3, rel=0.02)


def test_read_biquad_of_the_generated_netlist(tmp_path):
    design = equations.design(SPEC)
    path = tmp_path / "biquad.spice"
    path.write_text(assembly.netlist(SPEC, design))
    positions, found = noise.read_biquad(path)
    assert positions == POSITIONS
    assert (found.r13_units, found.r24_units, found.capacitor_units) == (12, 17, 12)


@pytest.mark.parametrize("change, message", [
    (("XR3_12 R3_11 X4", "* XR3_12 R3_11 X4"), "differ"),
    (("XCCII2 HP X2 BP", "XCCII2 HP X2 LP"), "CCII2"),
    (("XC2_12 LP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21", "XC2_12 LP VSS sky130_fd_pr__cap_mim_m3_1 w=22.2"),
     "one size"),
    (("XRT0_24 RT0_23 VCM", "* XRT0_24 RT0_23 VCM"), "RT0 has 23 units where 2 times R1 gives 24"),
    (("XRT4_12 RT4_11 VCM", "* XRT4_12 RT4_11 VCM"), "RT4 has 11 units where 1 times R1 gives 12"),
    (("\nXRT4_", "\n* XRT4_"), "no RT4 string"),
    ((f"\nXC3_{assembly.LEAD_UNITS} X1 X4 ", f"\n* XC3_{assembly.LEAD_UNITS} X1 X4 "),
     f"{assembly.LEAD_UNITS - 1} lead units across R3 where the generator writes {assembly.LEAD_UNITS}"),
])
def test_read_biquad_refusals(tmp_path, change, message):
    text = assembly.netlist(SPEC, equations.design(SPEC))
    assert change[0] in text
    path = tmp_path / "biquad.spice"
    path.write_text(text.replace(*change))
    with pytest.raises(NoiseError, match=message):
        noise.read_biquad(path)
    with pytest.raises(NoiseError, match="no such biquad"):
        noise.read_biquad(tmp_path / "none.spice")


def test_bench_terms_need_every_resistor_and_bench_element(bench):
    vectors = bench("tt")[2]
    without = {name: density for name, density in vectors.items() if not name.startswith("onoise_rref")}
    with pytest.raises(NoiseError, match="RREF"):
        noise.bench_terms(without, POSITIONS)
    stray = {**vectors, "onoise_c.xdut.xccii1.xcp.c0": vectors["onoise_spectrum"]}
    with pytest.raises(NoiseError, match="neither"):
        noise.bench_terms(stray, POSITIONS)


def test_bench_deck_needs_one_control_end(tmp_path):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    shutil.copytree(ROOT / "cells", root / "cells")
    (root / noise.BENCH).write_text((ROOT / noise.BENCH).read_text().replace(".endc\n", ""))
    with pytest.raises(NoiseError, match="not one .endc"):
        noise.bench_deck("tt", root, "noise.raw")


def test_bench_that_prints_no_dynamic_range_fails(tmp_path):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    shutil.copytree(ROOT / "cells", root / "cells")
    text = (ROOT / noise.BENCH).read_text()
    assert "print dr_db\n" in text
    (root / noise.BENCH).write_text(text.replace("print dr_db\n", ""))
    with pytest.raises(spice.SpiceError, match="printed no dr_db"):
        noise.run_bench("tt", tmp_path / "run", root)
