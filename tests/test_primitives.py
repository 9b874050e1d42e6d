import gdstk
import pytest

from samplechain.kit import GRID, LAYERS, RULES, KitError
from samplechain.layout import primitives as prim


def shapes(device, layer):
    number, datatype = LAYERS[layer]
    return [p for p in device.cell.get_polygons(layer=number, datatype=datatype)]


def boxes(polygons):
    return sorted(tuple(map(tuple, p.bounding_box())) for p in polygons)


def gates(device):
    return boxes(gdstk.boolean(shapes(device, "poly"), shapes(device, "diff"), "and"))


def test_finger_count_and_width():
    device = prim.mos("n", 20, 2, 4)
    found = gates(device)
    assert len(found) == 4
    for (x0, y0), (x1, y1) in found:
        assert x1 - x0 == pytest.approx(2)
        assert y1 - y0 == pytest.approx(5)


def test_single_finger_pmos():
    device = prim.mos("p", 4, 2, 1)
    ((x0, y0), (x1, y1)), = gates(device)
    assert (x1 - x0, y1 - y0) == pytest.approx((2, 4))


def test_gate_spacing_and_contact_clearance():
    device = prim.mos("n", 20, 1, 4)
    found = gates(device)
    for left, right in zip(found, found[1:]):
        assert right[0][0] - left[1][0] >= RULES["poly.2"] - 1e-9
    diff = shapes(device, "diff")
    for contact in boxes(gdstk.boolean(shapes(device, "licon1"), diff, "and")):
        for gate in found:
            gap = max(gate[0][0] - contact[1][0], contact[0][0] - gate[1][0])
            assert gap >= RULES["licon.11"] - 1e-9


def test_thick_oxide_covers_diffusion():
    device = prim.mos("p", 40, 2, 4)
    outside = gdstk.boolean(shapes(device, "diff") + shapes(device, "tap"), shapes(device, "hvi"), "not")
    assert outside == []
    assert gdstk.boolean(shapes(device, "tap"), shapes(device, "nwell"), "not") == []


def test_vertices_on_grid():
    for device in (prim.mos("n", 3, 0.5, 1), prim.mos("p", 10, 1, 2), prim.ptap_ring(0, 0, 12, 6), prim.mim(5, 5)):
        for polygon in device.cell.get_polygons():
            for x, y in polygon.points:
                assert abs(x / GRID - round(x / GRID)) < 1e-6
                assert abs(y / GRID - round(y / GRID)) < 1e-6


@pytest.mark.parametrize("kind, terminals", [("n", {"d", "g", "s"}), ("p", {"d", "g", "s", "b"})])
def test_pins_for_every_terminal(kind, terminals):
    device = prim.mos(kind, 8, 1, 2)
    assert set(device.pins) == terminals
    top = device.bbox[1][1]
    centers = []
    for terminal in terminals:
        assert device.pin_layer[terminal] == "met2"
        (x0, y0), (x1, y1) = device.pins[terminal][0]
        assert y1 == pytest.approx(top)
        assert x1 - x0 >= RULES["via2.1a"] + 2 * RULES["via2.4"] - 1e-9
        assert y1 - y0 >= RULES["via2.1a"] + 2 * RULES["via2.5"] - 1e-9
        covered = gdstk.boolean([gdstk.rectangle((x0, y0), (x1, y1))], shapes(device, "met2"), "not")
        assert covered == []
        centers.append((x0 + x1) / 2)
    centers.sort()
    for left, right in zip(centers, centers[1:]):
        assert right - left >= prim.STUB_WIDTH + RULES["m2.2"] - 1e-9


def test_ring_and_mim_pins():
    ring = prim.ptap_ring(0, 0, 20, 10)
    assert ring.pin_layer == {"b": "met1"}
    (ix0, iy0), (ix1, iy1) = ring.inner
    assert 0 < ix0 < ix1 < 20 and 0 < iy0 < iy1 < 10
    cap = prim.mim(8, 8)
    assert cap.pin_layer == {"top": "met4", "bot": "met3"}
    assert len(shapes(cap, "via3")) > 1


def test_limits_refused():
    with pytest.raises(KitError):
        prim.mos("n", 2, 0.4, 1)
    with pytest.raises(KitError):
        prim.mos("n", 0.6, 1, 2)
    with pytest.raises(KitError):
        prim.mos("x", 2, 1, 1)
    with pytest.raises(KitError):
        prim.mim(0.5, 4)


def test_device_gap():
    pmos = prim.mos("p", 4, 1, 1)
    nmos = prim.mos("n", 4, 1, 1)
    assert prim.device_gap(pmos, pmos) >= max(RULES["nwell.2a"], RULES["nwell.8"])
    assert prim.device_gap(nmos, pmos) >= RULES["hvi.2"]
    assert prim.DEVICE_SPACING >= prim.device_gap(nmos, pmos)


def test_ptap_strip_contacts_stay_clear_of_its_ends():
    strip = prim.ptap_strip(0.0, 10.0, 1.0, "strip")
    contacts = boxes(shapes(strip, "licon1"))
    assert len(contacts) > 10
    assert contacts[0][0][0] >= prim.TAP_WIDTH + RULES["ct.2"] - 1e-9
    assert contacts[-1][1][0] <= 10.0 - prim.TAP_WIDTH - RULES["ct.2"] + 1e-9
    (x0, y0), (x1, y1) = boxes(shapes(strip, "tap"))[0]
    assert (x0, y0, x1) == (0.0, 1.0, 10.0) and y1 - y0 == pytest.approx(prim.TAP_WIDTH)
    assert strip.pin_layer["b"] == "met1"
