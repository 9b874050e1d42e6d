import itertools
import math

import pytest

from samplechain import equations

VALID = {(-1, 1, -1): "A", (1, -1, -1): "B"}


@pytest.mark.parametrize("signs", list(itertools.product((1, -1), repeat=3)))
def test_loop_signs_of_every_choice(signs):
    k1, k2, k3 = signs
    if signs in VALID:
        assert equations.check_loop_signs(*signs) == VALID[signs]
        return
    # the first condition is named when both fail
    condition = "K1 K2 K3 > 0" if k1 * k2 * k3 < 0 else "K1 K2 < 0"
    with pytest.raises(equations.LoopSignError, match=f"loop-sign condition {condition} fails"):
        equations.check_loop_signs(*signs)


@pytest.mark.parametrize("signs", [(-1, 1, 0), (-1, 2, -1), (-1.0, 1, -1.5)])
def test_signs_other_than_one_refused(signs):
    with pytest.raises(equations.LoopSignError, match="not 1 or -1"):
        equations.check_loop_signs(*signs)


def test_sign_table_rows_meet_the_loop_conditions():
    for kind, (signs, transfer) in equations.SIGN_TABLE.items():
        assert equations.check_loop_signs(*signs) == kind
        k1, k2, k3 = signs
        # numerators of eqs. (3) to (5): -K1, -K1 K2 and -K1 K2 K3
        assert transfer == (-k1, -k1 * k2, -k1 * k2 * k3)


def test_ideal_values_by_hand():
    r13, r24 = equations.ideal(1e6, 0.707, 12e-12)
    assert r13 == pytest.approx(13263, rel=1e-4)
    assert r24 == pytest.approx(18760, rel=1e-3)
    assert r24 / r13 == pytest.approx(1 / 0.707)


def test_natural_frequency_and_q_by_hand():
    # unequal values, so a swap of R2 and R4 or of C1 and C2 shows
    r1, r2, r3, r4, c1, c2 = 10e3, 20e3, 30e3, 40e3, 1e-12, 2e-12
    f0, q = equations.natural(r1, r2, r3, r4, c1, c2)
    assert f0 == pytest.approx(math.sqrt(40e3 / (1e-12 * 2e-12 * 10e3 * 20e3 * 30e3)) / (2 * math.pi))
    assert q == pytest.approx(math.sqrt(1e-12 * 10e3 * 30e3 / (2e-12 * 20e3 * 40e3)))
    swapped = equations.natural(r1, r4, r3, r2, c1, c2)
    assert swapped[0] != pytest.approx(f0)
    assert equations.natural(r1, r2, r3, r4, c2, c1)[1] != pytest.approx(q)


def test_ideal_values_meet_the_design_point():
    r13, r24 = equations.ideal(1e6, 0.707, 12e-12)
    f0, q = equations.natural(r13, r24, r13, r24, 12e-12, 12e-12)
    assert f0 == pytest.approx(1e6, rel=1e-12)
    assert q == pytest.approx(0.707, rel=1e-12)


def test_ratio_units_of_the_design_point():
    # 12 and 17 units give Q = 0.7059 for 0.707
    assert equations.ratio_units(0.707) == (12, 17)
    assert equations.ratio_units(1.0) == (4, 4)


def test_ratio_units_just_inside_and_past_the_budget():
    assert equations.ratio_units(0.5 * 1.0019) == (4, 8)
    with pytest.raises(ValueError, match="no unit counts up to 40"):
        equations.ratio_units(0.5 * 1.0021)
