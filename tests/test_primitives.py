import gdstk
import pytest

from samplechain.kit import GRID, LAYERS, RULES, KitError
from samplechain.layout import primitives as prim


def shapes(drawing, layer):
    number, datatype = LAYERS[layer]
    return drawing.cell.get_polygons(layer=number, datatype=datatype)


def boxes(polygons):
    return sorted(tuple(map(tuple, p.bounding_box())) for p in polygons)


def gates(drawing):
    return boxes(gdstk.boolean(shapes(drawing, "poly"), shapes(drawing, "diff"), "and"))


def device(kind="n", width=5.0, length=2.0, fingers=4, gate="G"):
    nets = ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
    island = prim.Island(nets, [prim.Finger(gate, "M1") for _ in range(fingers)])
    return prim.Chain("M1", kind, length, width, [island])


def drawn(chain, x0=0.0):
    drawing = prim.Drawing(chain.name)
    y0 = round(prim.to_pitch(chain.top_contact) - chain.top_contact, 3)
    pins = chain.draw(drawing, x0, y0)
    return drawing, pins


def test_finger_count_and_width():
    drawing, _ = drawn(device("n", 5.0, 2.0, 4))
    found = gates(drawing)
    assert len(found) == 4
    for (x0, y0), (x1, y1) in found:
        assert x1 - x0 == pytest.approx(2)
        assert y1 - y0 == pytest.approx(5)


def test_single_finger_pmos():
    drawing, _ = drawn(device("p", 4.0, 2.0, 1))
    ((x0, y0), (x1, y1)), = gates(drawing)
    assert (x1 - x0, y1 - y0) == pytest.approx((2, 4))


def test_gate_spacing_and_contact_clearance():
    drawing, _ = drawn(device("n", 5.0, 1.0, 4))
    found = gates(drawing)
    for left, right in zip(found, found[1:]):
        assert right[0][0] - left[1][0] >= RULES["poly.2"] - 1e-9
    diff = shapes(drawing, "diff")
    for contact in boxes(gdstk.boolean(shapes(drawing, "licon1"), diff, "and")):
        for gate in found:
            gap = max(gate[0][0] - contact[1][0], contact[0][0] - gate[1][0])
            assert gap >= RULES["licon.11"] - 1e-9


def test_gate_contacts_clear_of_diffusion():
    for kind, least in (("n", RULES["licon.14"]), ("p", RULES["licon.9"] + RULES["psd.5a"])):
        drawing, _ = drawn(device(kind, 3.0, 1.0, 2))
        diff = boxes(shapes(drawing, "diff"))[0]
        on_poly = boxes(gdstk.boolean(shapes(drawing, "licon1"), shapes(drawing, "diff"), "not"))
        assert on_poly
        for (x0, y0), (x1, y1) in on_poly:
            assert y0 - diff[1][1] >= least - 1e-9


def test_strips_sit_on_the_routing_grid():
    chain = device("n", 5.0, 3.0, 4)
    assert prim.on_pitch(chain.pitch)
    assert chain.pitch >= 3.0 + 2 * RULES["licon.11"] + RULES["licon.1"]
    for x, _, _ in chain.strips:
        assert prim.on_pitch(x)


def test_vertices_on_grid():
    drawing = prim.Drawing("grid")
    device("n", 3.0, 0.5, 1).draw(drawing, 0.0, round(prim.to_pitch(1) - device("n", 3.0, 0.5, 1).top_contact, 3))
    prim.tap_ring(drawing, "p", 0.0, -4.6, 9.2, -1.38, "VSS", [-2.76])
    prim.mim(drawing, 0.0, -20.7, 5.0, 5.0, "A", "B")
    for polygon in drawing.cell.get_polygons():
        for x, y in polygon.points:
            assert abs(x / GRID - round(x / GRID)) < 1e-6
            assert abs(y / GRID - round(y / GRID)) < 1e-6


def test_pins_for_every_strip_and_gate():
    drawing, pins = drawn(device("n", 4.0, 1.0, 2, gate="G"))
    nets = [pin.net for pin in pins]
    assert nets.count("S") == 2 and nets.count("D") == 1 and nets.count("G") == 1
    li = shapes(drawing, "li1")
    for pin in pins:
        assert pin.nodes
        for x, y in pin.nodes:
            assert prim.on_pitch(x) and prim.on_pitch(y)
            mcon = gdstk.rectangle((x - 0.085, y - 0.085), (x + 0.085, y + 0.085))
            assert gdstk.boolean([mcon], li, "not") == []


def test_short_strip_reaches_a_grid_node():
    for width in (0.42, 0.5, 0.6, 0.75):
        _, pins = drawn(device("n", width, 1.0, 1))
        assert all(pin.nodes for pin in pins)


def test_two_gate_nets_take_both_sides():
    island = prim.Island(["S", "A", "S", "B", "S"], [prim.Finger("GA", "MA"), prim.Finger("GA", "MA"),
                                                     prim.Finger("GB", "MB"), prim.Finger("GB", "MB")])
    chain = prim.Chain("pair", "n", 1.0, 4.0, [island])
    assert (chain.top_gate, chain.bottom_gate) == ("GA", "GB")
    assert prim.on_pitch(chain.top_contact - chain.bottom_contact)
    drawing, pins = drawn(chain)
    gate_pins = {pin.net: pin.nodes[0][1] for pin in pins if pin.net in ("GA", "GB")}
    diff = boxes(shapes(drawing, "diff"))[0]
    assert gate_pins["GA"] > diff[1][1] and gate_pins["GB"] < diff[0][1]
    poly = gdstk.boolean(shapes(drawing, "poly"), [], "or")
    assert len(poly) == 2


def test_dummy_gate_joins_its_outer_strip():
    island = prim.Island(["S", "S", "D", "S", "S"], [prim.Finger("S"), prim.Finger("G", "M"),
                                                     prim.Finger("G", "M"), prim.Finger("S")])
    drawing, pins = drawn(prim.Chain("dummies", "p", 1.0, 3.0, [island]))
    li = gdstk.boolean(shapes(drawing, "li1"), [], "or")
    contacts = boxes(shapes(drawing, "licon1"))
    diff = boxes(shapes(drawing, "diff"))[0]
    strips = {round((c[0][0] + c[1][0]) / 2, 3) for c in contacts if c[1][1] <= diff[1][1]}
    outer = (min(strips), max(strips))
    for polygon in li:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if x0 < outer[0] < x1 and y1 > diff[1][1]:
            break
    else:
        pytest.fail("no local interconnect from the left dummy gate to its outer strip")
    gate_pins = [pin for pin in pins if pin.net == "G"]
    assert len(gate_pins) == 1


def test_islands_stand_apart():
    chain = prim.Chain("split", "n", 2.0, 3.0, [prim.Island(["A", "B", "A"], [prim.Finger("G", "M")] * 2),
                                                 prim.Island(["C", "D", "C"], [prim.Finger("G", "N")] * 2)])
    drawing, _ = drawn(chain)
    diffs = boxes(shapes(drawing, "diff"))
    assert len(diffs) == 2
    assert diffs[1][0][0] - diffs[0][1][0] >= RULES["difftap.15a"] - 1e-9


def test_ring_strips_and_contacts():
    drawing = prim.Drawing("ring")
    pin = prim.tap_ring(drawing, "n", 0.0, 0.0, 9.2, 6.9, "VDD", [3.45])
    assert pin.net == "VDD"
    assert all(prim.on_pitch(x) and prim.on_pitch(y) for x, y in pin.nodes)
    assert (4.6, 3.45) in pin.nodes
    contacts = boxes(shapes(drawing, "licon1"))
    for index, a in enumerate(contacts):
        for b in contacts[index + 1:]:
            gap = max(b[0][0] - a[1][0], a[0][0] - b[1][0], b[0][1] - a[1][1], a[0][1] - b[1][1])
            assert gap >= RULES["licon.2"] - 1e-9
    tap = gdstk.boolean(shapes(drawing, "tap"), [], "or")
    assert len(tap) == 1
    assert gdstk.boolean(shapes(drawing, "tap"), shapes(drawing, "nsdm"), "not") == []


def test_mim_landings():
    drawing = prim.Drawing("cap")
    landings = prim.mim(drawing, 0.0, 0.0, 8.0, 8.0, "TOP", "BOT")
    assert [net for net, _ in landings] == ["TOP", "BOT"]
    for _, nodes in landings:
        (xa, ya), (xb, yb) = nodes
        assert xa == xb and yb - ya == pytest.approx(prim.PITCH)
        assert prim.on_pitch(xa) and prim.on_pitch(ya)
    assert len(shapes(drawing, "via3")) > 1
    capm = boxes(shapes(drawing, "capm"))[0]
    for via in boxes(shapes(drawing, "via2")):
        gap = max(capm[0][1] - via[1][1], via[0][1] - capm[1][1], capm[0][0] - via[1][0], via[0][0] - capm[1][0])
        assert gap >= RULES["capm.8"] - 1e-9


def test_limits_refused():
    with pytest.raises(KitError):
        device("n", 2.0, 0.4, 1)
    with pytest.raises(KitError):
        device("n", 0.25, 1.0, 1)
    with pytest.raises(KitError):
        device("x", 2.0, 1.0, 1)
    with pytest.raises(KitError):
        prim.mim_frame(0.5, 4)
    with pytest.raises(KitError):
        prim.tap_ring(prim.Drawing("small"), "p", 0.0, 0.0, 0.46, 0.46, "VSS")
    with pytest.raises(KitError, match="two gate nets"):
        prim.Chain("three", "n", 1.0, 2.0, [prim.Island(["S", "A", "S", "B"], [
            prim.Finger("G1", "M1"), prim.Finger("G2", "M2"), prim.Finger("G3", "M3")])])
    with pytest.raises(KitError, match="off the routing grid"):
        device().draw(prim.Drawing("off"), 0.1, 0.0)


def test_strip_devices_name_the_fingers_beside_each_strip():
    fingers = [prim.Finger("G", "XMA"), prim.Finger("G", "XMB")]
    island = prim.Island(["S", "D", "S"], fingers)
    chain = prim.Chain("pair", "n", 2.0, 4.0, [island], devices=["XMA", "XMB"])
    assert chain.strip_devices() == [("XMA",), ("XMA", "XMB"), ("XMB",)]
    dummy = prim.Island(["S", "S", "D", "S", "S"], [prim.Finger("S")] + [prim.Finger("G", "XMA")] * 2 + [prim.Finger("S")])
    chain = prim.Chain("single", "n", 2.0, 4.0, [dummy], devices=["XMA"])
    assert chain.strip_devices() == [("XMA",)] * 5
