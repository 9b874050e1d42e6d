import math

import gdstk

from samplechain.kit import GRID, LAYERS, RULES, KitError

R = RULES

# derived sizes
CONTACT = R["licon.1"]
CONTACT_PITCH = max(R["licon.1"] + R["licon.2"], R["ct.1"] + R["ct.2"])
SD_WIDTH = 2 * R["licon.11"] + R["licon.1"]
# 0.02 um past li.5 keeps a one-contact strip above the li.6 area
LI_END = R["li.5"] + 0.02
M1_STRIP = R["ct.1"] + 2 * R["m1.4"]
VIA_PAD = R["via.1a"] + 2 * R["via.4a"]
VIA_END = R["via.5a"]
BAR = VIA_PAD
TAP_WIDTH = R["licon.1"] + 2 * R["licon.7"]
RING_LI = R["licon.1"] + 2 * R["licon.5a"]
RING_M1 = R["ct.1"] + 2 * R["m1.5"]
RING_CLEAR = max(R["difftap.20"], R["difftap.15b"], R["hvntm.6a"] + R["hvntm.3"])
CORE_TO_NTAP = max(R["difftap.15b"], R["poly.6"])
STUB_WIDTH = max(VIA_PAD, R["via2.1a"] + 2 * R["via2.4"])
STUB_PITCH = STUB_WIDTH + R["m2.2"]
LANDING = R["via2.1a"] + 2 * R["via2.5"]

DEVICE_SPACING = max(R["nwell.2a"], R["nwell.8"], R["capm.2b"], R["hvi.2"])


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


class Device:
    def __init__(self, cell, kind):
        self.cell = cell
        self.kind = kind
        self.bbox = None
        self.pins = {}
        self.pin_layer = {}
        self.inner = None

    def finish(self):
        box = self.cell.bounding_box()
        self.bbox = ((snap(box[0][0]), snap(box[0][1])), (snap(box[1][0]), snap(box[1][1])))
        return self


def device_gap(a, b):
    kinds = {a.kind, b.kind}
    # thick-oxide wells need the wider nwell.8 space, not nwell.2a
    if kinds == {"pmos"}:
        return max(R["nwell.2a"], R["nwell.8"])
    if kinds == {"mim"}:
        return R["capm.2b"]
    return max(R["hvi.2"], R["capm.2b"] if "mim" in kinds else 0.0)


class _Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} rectangle in {self.cell.name}")
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return ((x0, y0), (x1, y1))

    def square(self, layer, xc, yc, size):
        half = size / 2
        return self.rect(layer, xc - half, yc - half, xc + half, yc + half)

    def extent(self):
        return self.cell.bounding_box()


def _contact_rows(length, size, pitch, margin):
    count = int((length - 2 * margin - size) / pitch + 1e-6) + 1
    if count < 1:
        raise KitError(f"no room for a contact in {length} um")
    span = (count - 1) * pitch + size
    start = snap_down((length - span) / 2)
    return [snap(start + size / 2 + index * pitch) for index in range(count)]


def _via1(draw, x, y):
    draw.square("via", x, y, R["via.1a"])


def _mos_core(draw, kind, finger_width, length, fingers):
    sd = SD_WIDTH
    pitch = sd + length
    diff_right = fingers * pitch + sd
    centers = [snap(index * pitch + sd / 2) for index in range(fingers + 1)]
    top = finger_width

    # diffusion and gates
    draw.rect("diff", 0, 0, diff_right, top)
    source_y = -R["m1.2"] - BAR / 2
    drain_y = top + R["m1.2"] + BAR / 2
    contact_y = snap(max(
        drain_y + BAR + R["m1.2"],
        top + R["licon.14"] + CONTACT / 2,
        top + R["poly.4"] + R["licon.8a"] + CONTACT / 2,
        top + R["npc.4"] + R["licon.15"] + CONTACT / 2,
    ))
    strap_bottom = contact_y - CONTACT / 2 - R["licon.8a"]
    strap_top = contact_y + CONTACT / 2 + R["licon.8a"]
    gates = []
    for index in range(fingers):
        x0 = index * pitch + sd
        draw.rect("poly", x0, -R["poly.8"], x0 + length, strap_top)
        gates.append(snap(x0 + length / 2))
    draw.rect("poly", sd, strap_bottom, fingers * pitch, strap_top)

    # source and drain contacts
    rows = _contact_rows(top, CONTACT, CONTACT_PITCH, R["licon.5c"])
    for xc in centers:
        for yc in rows:
            draw.square("licon1", xc, yc, CONTACT)
            draw.square("mcon", xc, yc, R["ct.1"])
        draw.rect("li1", xc - CONTACT / 2, rows[0] - CONTACT / 2 - LI_END,
                  xc + CONTACT / 2, rows[-1] + CONTACT / 2 + LI_END)

    # source and drain bars on met1
    m1_low = rows[0] - CONTACT / 2 - R["m1.5"]
    m1_high = rows[-1] + CONTACT / 2 + R["m1.5"]
    sources = centers[0::2]
    drains = centers[1::2]
    for xc in sources:
        draw.rect("met1", xc - M1_STRIP / 2, source_y - BAR / 2, xc + M1_STRIP / 2, m1_high)
    for xc in drains:
        draw.rect("met1", xc - M1_STRIP / 2, m1_low, xc + M1_STRIP / 2, drain_y + BAR / 2)
    end = R["via.1a"] / 2 + VIA_END
    draw.rect("met1", sources[0] - end, source_y - BAR / 2, sources[-1] + end, source_y + BAR / 2)
    draw.rect("met1", drains[0] - end, drain_y - BAR / 2, drains[-1] + end, drain_y + BAR / 2)

    # gate contacts and strap
    for xc in gates:
        draw.square("licon1", xc, contact_y, CONTACT)
        draw.square("mcon", xc, contact_y, R["ct.1"])
    draw.rect("npc", gates[0] - CONTACT / 2 - R["licon.15"], contact_y - CONTACT / 2 - R["licon.15"],
              gates[-1] + CONTACT / 2 + R["licon.15"], contact_y + CONTACT / 2 + R["licon.15"])
    draw.rect("li1", gates[0] - CONTACT / 2 - R["li.5"], contact_y - CONTACT / 2,
              gates[-1] + CONTACT / 2 + R["li.5"], contact_y + CONTACT / 2)
    gate_x = snap(max(centers[-1], gates[-1]) + STUB_PITCH)
    draw.rect("met1", gates[0] - CONTACT / 2 - R["m1.5"], contact_y - BAR / 2,
              gate_x + end, contact_y + BAR / 2)

    # vias to the met2 stubs
    stubs = {"s": (sources[0], source_y), "d": (drains[0], drain_y), "g": (gate_x, contact_y)}
    for x, y in stubs.values():
        _via1(draw, x, y)

    # thick oxide and implants
    hv = max(R["difftap.22"], R["hvntm.3"])
    draw.rect("hvi", -hv, -hv, diff_right + hv, top + hv)
    implant = R["nsd.5a"] if kind == "n" else R["psd.5a"]
    draw.rect("nsdm" if kind == "n" else "psdm", -implant, -implant, diff_right + implant, top + implant)
    if kind == "n":
        tip = R["hvntm.3"]
        grow = max(tip, (R["hvntm.1"] - top) / 2)
        draw.rect("hvntm", -tip, -grow, diff_right + tip, top + grow)
    return stubs


def _stub(draw, x, y, top):
    half = STUB_WIDTH / 2
    return draw.rect("met2", x - half, y - R["via.1a"] / 2 - R["m2.5"], x + half, top)


def _tap_ring(draw, x0, y0, x1, y1, tap_layer):
    w = TAP_WIDTH
    inner = (x0 + w, y0 + w, x1 - w, y1 - w)
    if inner[2] - inner[0] < 2 * R["difftap.3"] or inner[3] - inner[1] < 2 * R["difftap.3"]:
        raise KitError(f"tap ring {x1 - x0} x {y1 - y0} um is too small")
    sides = [
        (x0, y0, x1, y0 + w),
        (x0, y1 - w, x1, y1),
        (x0, y0 + w, x0 + w, y1 - w),
        (x1 - w, y0 + w, x1, y1 - w),
    ]
    for side in sides:
        draw.rect(tap_layer, *side)

    # contacts along each side, clear of the corners
    middle = w / 2
    metal = []
    li_half = RING_LI / 2
    m1_half = RING_M1 / 2
    for horizontal, a, b, fixed in (
        (True, x0, x1, y0 + middle),
        (True, x0, x1, y1 - middle),
        (False, y0 + w, y1 - w, x0 + middle),
        (False, y0 + w, y1 - w, x1 - middle),
    ):
        if horizontal:
            a, b = a + w, b - w
        span = b - a
        for position in _contact_rows(span, CONTACT, CONTACT_PITCH, R["licon.7"]):
            c = a + position
            xy = (c, fixed) if horizontal else (fixed, c)
            draw.square("licon1", xy[0], xy[1], CONTACT)
            draw.square("mcon", xy[0], xy[1], R["ct.1"])
    xm0, ym0, xm1, ym1 = x0 + middle, y0 + middle, x1 - middle, y1 - middle
    for half, layer in ((li_half, "li1"), (m1_half, "met1")):
        rects = [
            draw.rect(layer, xm0 - half, ym0 - half, xm1 + half, ym0 + half),
            draw.rect(layer, xm0 - half, ym1 - half, xm1 + half, ym1 + half),
            draw.rect(layer, xm0 - half, ym0 + half, xm0 + half, ym1 - half),
            draw.rect(layer, xm1 - half, ym0 + half, xm1 + half, ym1 - half),
        ]
        if layer == "met1":
            metal = rects
    # a via pad clear of the corner, so two adjacent edges never both sit at the minimum
    return metal, inner, (snap(xm0 + STUB_PITCH), ym1)


def mos(kind, w, l, nf=1, name=None):
    if kind not in ("n", "p"):
        raise KitError(f"mos kind {kind!r} is neither 'n' nor 'p'")
    nf = int(nf)
    finger_width = snap(w / nf)
    if not on_grid(l) or abs(finger_width * nf - w) > 1e-6:
        raise KitError(f"w={w} l={l} nf={nf} is off the {GRID} um grid")
    if l < R["poly.13"]:
        raise KitError(f"l={l} um is under the thick-oxide minimum {R['poly.13']} um")
    if finger_width < max(R["difftap.2"], R["difftap.14"]):
        raise KitError(f"finger width {finger_width} um is under {R['difftap.2']} um")
    name = name or f"{kind}fet_w{w:g}_l{l:g}_nf{nf}".replace(".", "p")
    draw = _Drawing(name)
    stubs = _mos_core(draw, kind, finger_width, l, nf)

    device = Device(draw.cell, "nmos" if kind == "n" else "pmos")
    if kind == "p":
        (cx0, cy0), (cx1, cy1) = draw.extent()
        gap = CORE_TO_NTAP
        x0, y0 = snap_down(cx0 - gap - TAP_WIDTH), snap_down(cy0 - gap - TAP_WIDTH)
        x1, y1 = snap(cx1 + gap + TAP_WIDTH), snap(cy1 + gap + TAP_WIDTH)
        metal, inner, corner = _tap_ring(draw, x0, y0, x1, y1, "tap")
        implant = R["nsd.5a"]
        for side in _ring_sides(x0 - implant, y0 - implant, x1 + implant, y1 + implant, TAP_WIDTH + 2 * implant):
            draw.rect("nsdm", *side)
        draw.rect("psdm", inner[0] + implant, inner[1] + implant, inner[2] - implant, inner[3] - implant)
        well = R["difftap.19"]
        draw.rect("nwell", x0 - well, y0 - well, x1 + well, y1 + well)
        draw.rect("hvi", x0 - well, y0 - well, x1 + well, y1 + well)
        _via1(draw, corner[0], corner[1])
        stubs["b"] = corner

    # every stub keeps room for a via2 landing at its top end
    (bx0, by0), (bx1, by1) = draw.extent()
    top = snap(max(by1, max(y for x, y in stubs.values()) + R["via.1a"] / 2 + LANDING))
    for terminal, (x, y) in stubs.items():
        device.pins[terminal] = [_stub(draw, x, y, top)]
        device.pin_layer[terminal] = "met2"
    return device.finish()


def _ring_sides(x0, y0, x1, y1, width):
    return [
        (x0, y0, x1, y0 + width),
        (x0, y1 - width, x1, y1),
        (x0, y0 + width, x0 + width, y1 - width),
        (x1 - width, y0 + width, x1, y1 - width),
    ]


def ptap_ring(x0, y0, x1, y1, name="ptap_ring"):
    draw = _Drawing(name)
    metal, inner, _ = _tap_ring(draw, x0, y0, x1, y1, "tap")
    implant = R["psd.5a"]
    for side in _ring_sides(x0 - implant, y0 - implant, x1 + implant, y1 + implant, TAP_WIDTH + 2 * implant):
        draw.rect("psdm", *side)
    hv = R["difftap.22"]
    draw.rect("hvi", x0 - hv, y0 - hv, x1 + hv, y1 + hv)
    device = Device(draw.cell, "ring")
    device.pins["b"] = metal
    device.pin_layer["b"] = "met1"
    clear = RING_CLEAR
    device.inner = ((snap(inner[0] + clear), snap(inner[1] + clear)),
                    (snap(inner[2] - clear), snap(inner[3] - clear)))
    return device.finish()


def mim(w, l, name=None):
    if min(w, l) < R["capm.1"]:
        raise KitError(f"mim {w} x {l} um is under the {R['capm.1']} um minimum")
    if not (on_grid(w) and on_grid(l)):
        raise KitError(f"mim {w} x {l} um is off the {GRID} um grid")
    if max(w, l) > R["capm.6"] * min(w, l):
        raise KitError(f"mim {w} x {l} um is longer than {R['capm.6']:g} times its width")
    name = name or f"mim_w{w:g}_l{l:g}".replace(".", "p")
    draw = _Drawing(name)
    edge = R["capm.3"]
    draw.rect("capm", edge, edge, edge + w, edge + l)
    bottom = draw.rect("met3", 0, 0, w + 2 * edge, l + 2 * edge)
    top = draw.rect("met4", edge, edge, edge + w, edge + l)

    # via3 array inside the plate
    size = R["via3.1"]
    pitch = size + R["via3.2"]
    margin = R["capm.4"]
    for x in _contact_rows(w, size, pitch, margin):
        for y in _contact_rows(l, size, pitch, margin):
            draw.square("via3", edge + x, edge + y, size)

    device = Device(draw.cell, "mim")
    device.pins = {"top": [top], "bot": [bottom]}
    device.pin_layer = {"top": "met4", "bot": "met3"}
    return device.finish()


def ptap_strip(x0, x1, y0, name="ptap_strip"):
    """A straight P-tap from x0 to x1 with its bottom edge at y0, contacted along its length."""
    draw = _Drawing(name)
    w = TAP_WIDTH
    y1 = y0 + w
    draw.rect("tap", x0, y0, x1, y1)
    implant = R["psd.5a"]
    draw.rect("psdm", x0 - implant, y0 - implant, x1 + implant, y1 + implant)
    middle = snap(y0 + w / 2)
    # contacts clear of the ring's legs at both ends
    start = x0 + w
    for position in _contact_rows(x1 - x0 - 2 * w, CONTACT, CONTACT_PITCH, R["ct.2"]):
        draw.square("licon1", start + position, middle, CONTACT)
        draw.square("mcon", start + position, middle, R["ct.1"])
    draw.rect("li1", x0, middle - RING_LI / 2, x1, middle + RING_LI / 2)
    metal = draw.rect("met1", x0, middle - RING_M1 / 2, x1, middle + RING_M1 / 2)
    device = Device(draw.cell, "strip")
    device.pins["b"] = [metal]
    device.pin_layer["b"] = "met1"
    return device.finish()
