import math

import pytest

from samplechain import kit, spice
from samplechain.kit import KitError, TABLE_COLUMNS, TABLE_LENGTHS, TRANSISTORS

NFET, PFET = TRANSISTORS
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19

# density, vgs, gm/id, vdsat, sid at 1 khz
MADE_UP = (
    (1e-9, 0.5, 20.0, 0.05, 1e-30),
    (1e-8, 0.6, 18.0, 0.06, 1e-28),
    (1e-7, 0.7, 14.0, 0.1, 1e-26),
    (1e-6, 0.9, 8.0, 0.2, 1e-24),
    (1e-5, 1.3, 3.0, 0.5, 1e-22),
)


def write_table(path, special=None, skip=None):
    lines = ["# made-up table for the reader's tests", ",".join(TABLE_COLUMNS)]
    for device in TRANSISTORS:
        for corner in spice.CORNERS:
            for length in TABLE_LENGTHS:
                key = (device, corner, length)
                if key == skip:
                    continue
                rows = (special or {}).get(key, MADE_UP)
                lines += [f"{device},{corner},{length:g},{density:g},{vgs:g},{gm_id:g},{vdsat:g},0.01,{sid:g},1e-27"
                          for density, vgs, gm_id, vdsat, sid in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def made_up(tmp_path, **options):
    return kit.read_table(write_table(tmp_path / "gmid.csv", **options))


# interpolation

def test_interpolation_between_two_points(tmp_path):
    table = made_up(tmp_path)
    density = math.sqrt(1e-7 * 1e-6)
    point = table.operating_point(NFET, "tt", 2.0, 10.0, density * 10.0)
    assert point.vgs == pytest.approx(0.8)
    assert point.gm / (density * 10.0) == pytest.approx(math.sqrt(14.0 * 8.0))
    assert point.vdsat == pytest.approx(math.sqrt(0.1 * 0.2))
    assert point.gds == pytest.approx(0.01 * density * 10.0)
    assert point.noise_1khz == pytest.approx(1e-25 * 10.0)
    assert point.noise_1mhz == pytest.approx(1e-27 * 10.0)


def test_committed_table_between_rows():
    curve = kit.gmid_table().curve(NFET, "tt", 2.0)
    low, high = curve.density[10], curve.density[11]
    point = kit.operating_point(NFET, "tt", 2.0, 20.0, math.sqrt(low * high) * 20.0)
    assert point.vgs == pytest.approx((curve.vgs[10] + curve.vgs[11]) / 2)
    assert point.vdsat == pytest.approx(math.sqrt(curve.vdsat[10] * curve.vdsat[11]))


def test_grid_point_and_width_scaling():
    curve = kit.gmid_table().curve(PFET, "ss_cold_low", 6.0)
    density = curve.density[8]
    single = kit.operating_point(PFET, "ss_cold_low", 6.0, 10.0, density * 10.0)
    double = kit.operating_point(PFET, "ss_cold_low", 6.0, 20.0, density * 20.0)
    assert single.vgs == pytest.approx(curve.vgs[8], rel=1e-9)
    assert single.gm == pytest.approx(curve.gm_id[8] * density * 10.0, rel=1e-9)
    assert double.gm == pytest.approx(2 * single.gm)
    assert double.noise_1khz == pytest.approx(2 * single.noise_1khz)
    assert double.vdsat == pytest.approx(single.vdsat)


# refusals

def test_density_below_range_refused():
    low = kit.gmid_table().curve(NFET, "tt", 2.0).density[0]
    with pytest.raises(KitError, match="outside"):
        kit.operating_point(NFET, "tt", 2.0, 10.0, low * 10.0 * 0.999)


def test_density_above_range_refused():
    high = kit.gmid_table().curve(PFET, "ff_hot_high", 16.0).density[-1]
    with pytest.raises(KitError, match="outside"):
        kit.operating_point(PFET, "ff_hot_high", 16.0, 10.0, high * 10.0 * 1.001)


def test_unknown_device_refused():
    with pytest.raises(KitError, match="nokit_fet"):
        kit.operating_point("nokit_fet", "tt", 2.0, 10.0, 1e-6)


def test_passive_device_refused():
    with pytest.raises(KitError, match="res_high_po"):
        kit.largest_density("sky130_fd_pr__res_high_po", "tt", 2.0, 0.2)


def test_unknown_corner_refused():
    with pytest.raises(KitError, match="nokit_corner"):
        kit.operating_point(NFET, "nokit_corner", 2.0, 10.0, 1e-6)


def test_unknown_length_refused():
    with pytest.raises(KitError, match="2.5"):
        kit.operating_point(NFET, "tt", 2.5, 10.0, 1e-6)


def test_bad_width_refused():
    with pytest.raises(KitError, match="positive"):
        kit.operating_point(NFET, "tt", 2.0, 0.0, 1e-6)


def test_missing_table_refused(tmp_path):
    with pytest.raises(KitError, match="not found"):
        kit.read_table(tmp_path / "gmid.csv")


@pytest.mark.parametrize("garble, message", [
    (lambda fields: fields[:-1], "columns"),
    (lambda fields: fields + ["1"], "columns"),
    (lambda fields: fields[:4] + ["0.8x"] + fields[5:], "not a number"),
    (lambda fields: fields[:5] + ["nan"] + fields[6:], "not finite"),
    (lambda fields: fields[:2] + ["2.5"] + fields[3:], "table length"),
    (lambda fields: ["nokit_fet"] + fields[1:], "nokit_fet"),
])
def test_garbled_line_refused(tmp_path, garble, message):
    lines = kit.TABLE_PATH.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(PFET)) + 3
    lines[index] = ",".join(garble(lines[index].split(",")))
    path = tmp_path / "gmid.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(KitError, match=message):
        kit.read_table(path)


def test_wrong_header_refused(tmp_path):
    text = kit.TABLE_PATH.read_text().replace("vdsat_v", "vdsat", 1)
    (tmp_path / "gmid.csv").write_text(text)
    with pytest.raises(KitError, match="header"):
        kit.read_table(tmp_path / "gmid.csv")


@pytest.mark.parametrize("skip", [(NFET, "tt", 3.0), (PFET, "ff_hot_high", 1.0), (PFET, "ss_cold_low", 16.0)])
def test_missing_curve_refused(tmp_path, skip):
    with pytest.raises(KitError, match="fewer than two rows"):
        made_up(tmp_path, skip=skip)


def test_missing_device_refused(tmp_path):
    text = "".join(line + "\n" for line in kit.TABLE_PATH.read_text().splitlines() if not line.startswith(NFET))
    (tmp_path / "gmid.csv").write_text(text)
    with pytest.raises(KitError, match=NFET):
        kit.read_table(tmp_path / "gmid.csv")


def test_kit_error_is_value_error():
    assert issubclass(KitError, ValueError)


# largest density

def test_largest_density_monotonic(tmp_path):
    table = made_up(tmp_path)
    assert table.largest_density(NFET, "tt", 1.0, 0.2) == pytest.approx(1e-6)
    assert table.largest_density(NFET, "tt", 1.0, math.sqrt(0.1 * 0.2)) == pytest.approx(math.sqrt(1e-13))
    assert table.largest_density(NFET, "tt", 1.0, 2.0) == pytest.approx(1e-5)
    with pytest.raises(KitError, match="vdsat"):
        table.largest_density(NFET, "tt", 1.0, 0.04)


def test_largest_density_rows_in_either_order(tmp_path):
    forward = made_up(tmp_path)
    backward = kit.read_table(write_table(tmp_path / "backward.csv",
                                          special={(PFET, "ss_cold_low", 8.0): MADE_UP[::-1]}))
    for vdsat_max in (0.055, 0.15, 0.3):
        assert backward.largest_density(PFET, "ss_cold_low", 8.0, vdsat_max) == pytest.approx(
            forward.largest_density(PFET, "ss_cold_low", 8.0, vdsat_max))


def test_largest_density_picks_the_largest(tmp_path):
    # vdsat dips back under the limit at 1e-7 A/um, so the answer lies above that point
    bumpy = [(density, vgs, gm_id, vdsat, sid) for (density, vgs, gm_id, _, sid), vdsat
             in zip(MADE_UP, (0.05, 0.2, 0.1, 0.3, 0.5))]
    table = made_up(tmp_path, special={(NFET, "ff_hot_high", 6.0): bumpy[::-1]})
    assert table.largest_density(NFET, "ff_hot_high", 6.0, 0.15) == pytest.approx(
        1e-7 * 10 ** (math.log(1.5) / math.log(3.0)))


def test_largest_density_meets_its_vdsat():
    density = kit.largest_density(NFET, "ss_cold_low", 2.0, 0.2)
    assert kit.operating_point(NFET, "ss_cold_low", 2.0, 10.0, density * 10.0).vdsat == pytest.approx(0.2)


# flicker area

def test_flicker_width(tmp_path):
    # sid grows with the square of the density, so the device noise is 1e-12 * density * current
    table = made_up(tmp_path)
    width = table.flicker_width(NFET, "tt", 2.0, 1e-6, 1e-26)
    assert width == pytest.approx(100.0)
    assert table.operating_point(NFET, "tt", 2.0, width, 1e-6).noise_1khz == pytest.approx(1e-26)
    with pytest.raises(KitError, match="1 kHz"):
        table.flicker_width(NFET, "tt", 2.0, 1e-6, 1e-40)


def test_flicker_area_picks_the_least(tmp_path):
    quiet = [(density, vgs, gm_id, vdsat, sid / 100) for density, vgs, gm_id, vdsat, sid in MADE_UP]
    table = made_up(tmp_path, special={(PFET, "tt", 6.0): quiet})
    width, length = table.flicker_area(PFET, "tt", 1e-6, 1e-26)
    assert (width, length) == (pytest.approx(1.0), 6.0)
    width, length = table.flicker_area(PFET, "tt", 1e-6, 1e-26, vdsat_max=0.1)
    assert (width, length) == (pytest.approx(10.0), 6.0)


def test_flicker_area_on_the_kit_table():
    target = (5e-12) ** 2
    width, length = kit.flicker_area(NFET, "tt", 5e-6, target, vdsat_max=0.15)
    point = kit.operating_point(NFET, "tt", length, width, 5e-6)
    assert point.noise_1khz <= target * (1 + 1e-6)
    assert point.vdsat <= 0.15 * (1 + 1e-6)


# hand checks

def test_saturation_voltage_near_square_law():
    # square law gives vdsat = 2 / (gm/id); the bulk-charge factor (about n, near 2 here)
    # and velocity saturation only lower the model's vdsat, so it lies within half of that
    for curve in kit.gmid_table().curves.values():
        strong = curve.gm_id < 5.0
        assert strong.any(), curve.name
        ratio = curve.vdsat[strong] * curve.gm_id[strong] / 2
        assert ratio.min() >= 0.5 and ratio.max() <= 1.0, curve.name


def test_weak_inversion_under_thermal_limit():
    for (device, corner, length), curve in kit.gmid_table().curves.items():
        thermal = BOLTZMANN_OVER_CHARGE * (spice.CORNERS[corner][2] + 273.15)
        slope = 1 / (curve.gm_id.max() * thermal)
        assert 1.0 < slope < 2.5, curve.name


def test_table_names_its_generator():
    assert "samplechain.gmid" in kit.TABLE_PATH.read_text().splitlines()[0]


# against ngspice

# the reference runs at a tight reltol, because at the default the servo settles up to
# 0.8 % off its current in moderate inversion once a second device shares the matrix
DIRECT = """direct operating point and noise of the kit transistors
{header}
.option reltol=1e-6
xn dn gn 0 0 {nfet} w=30 l=2 nf=3
in 0 dn 5u
en gn 0 dn nref 1e4
vnref nref 0 1
xp dp gp 0 0 {pfet} w=80 l=2 nf=8
ip dp 0 5u
ep gp 0 dp pref 1e4
vpref pref 0 -1
xnq dnq gnq 0 0 {nfet} w=30 l=2 nf=3
vnd dnq 0 1
vng gnq 0 dc 0 ac 1
hn noisen 0 vnd 1
xpq dpq gpq 0 0 {pfet} w=80 l=2 nf=8
vpd dpq 0 -1
vpg gpq 0 dc 0 ac 1
hp noisep 0 vpd 1
.control
op
let n_vgs = v(gn)
let n_gm = @m.xn.m{nfet}[gm]
let n_vdsat = abs(@m.xn.m{nfet}[vdsat])
let p_vgs = -v(gp)
let p_gm = @m.xp.m{pfet}[gm]
let p_vdsat = abs(@m.xp.m{pfet}[vdsat])
print n_vgs n_gm n_vdsat p_vgs p_gm p_vdsat
alter vng dc = v(gn)
alter vpg dc = v(gp)
noise v(noisen) vng dec 1 1k 1meg
setplot previous
let n_low = onoise_spectrum[0] ^ 2
let n_high = onoise_spectrum[3] ^ 2
print n_low n_high
noise v(noisep) vpg dec 1 1k 1meg
setplot previous
let p_low = onoise_spectrum[0] ^ 2
let p_high = onoise_spectrum[3] ^ 2
print p_low p_high
.endc
.end
"""


def test_table_against_ngspice(tmp_path):
    deck = DIRECT.format(header=spice.header("tt"), nfet=NFET, pfet=PFET)
    names = [f"{kind}_{figure}" for kind in "np" for figure in ("vgs", "gm", "vdsat", "low", "high")]
    figures = spice.run(deck, tmp_path, names)
    for kind, device, width in (("n", NFET, 30.0), ("p", PFET, 80.0)):
        point = kit.operating_point(device, "tt", 2.0, width, 5e-6)
        assert point.vgs == pytest.approx(figures[f"{kind}_vgs"], rel=0.01)
        assert point.gm == pytest.approx(figures[f"{kind}_gm"], rel=0.01)
        assert point.vdsat == pytest.approx(figures[f"{kind}_vdsat"], rel=0.01)
        assert point.noise_1khz == pytest.approx(figures[f"{kind}_low"], rel=0.05)
        assert point.noise_1mhz == pytest.approx(figures[f"{kind}_high"], rel=0.05)
