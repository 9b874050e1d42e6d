import math
from dataclasses import dataclass, field

import gdstk

from samplechain.kit import GRID, LAYERS, RULES, KitError

R = RULES


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


# routing grid: every used node gets a square of met1 or met2; squares two steps apart keep m1.2 and m2.2
SQUARE = max(R["via.1a"] + 2 * R["via.5a"], R["via.1a"] + 2 * R["m2.5"], R["ct.1"] + 2 * R["m1.5"])
PITCH = snap_up((SQUARE + max(R["m1.2"], R["m2.2"])) / 2)


def to_pitch(value):
    return round(math.ceil(value / PITCH - 1e-6) * PITCH, 3)


def on_pitch(value):
    return abs(value / PITCH - round(value / PITCH)) < 1e-6


def pitch_points(low, high):
    """Grid coordinates from low to high, both included."""
    first = math.ceil(low / PITCH - 1e-6)
    last = math.floor(high / PITCH + 1e-6)
    return [round(index * PITCH, 3) for index in range(first, last + 1)]


CONTACT = R["licon.1"]
CONTACT_PITCH = R["licon.1"] + R["licon.2"]
# two steps of slack keep a centred gate on the manufacturing grid
SD_MIN = 2 * R["licon.11"] + R["licon.1"] + 2 * GRID
DIFF_END = R["licon.1"] / 2 + R["licon.5a"]
# 0.02 um past li.5 keeps a one-contact strip above the li.6 area
LI_END = R["li.5"] + 0.02
STRAP_HALF = R["licon.1"] / 2 + R["licon.8"]
NPC_HALF = R["licon.1"] / 2 + R["licon.15"]
GATE_LI_END = R["licon.1"] / 2 + R["li.5"]
TAP_WIDTH = R["licon.1"] + 2 * R["licon.7"]
TAP_LI = R["licon.1"] + 2 * R["licon.5a"]
TAP_IMPLANT = R["nsd.5a"]
# diffusion and gate contacts kept this far from a tap
TAP_CLEAR = max(R["difftap.15b"], R["hvntm.6a"] + R["hvntm.3"])
WELL_ENCLOSURE = R["difftap.19"]
WELL_TO_PTAP = R["difftap.11"]
# an n-tap in its well and a p-tap outside
TAPS_APART = max(R["difftap.20"], WELL_TO_PTAP) + WELL_ENCLOSURE
DIFF_SPACE = R["difftap.15a"]
ROW_SPACE = max(R["npc.2"], R["difftap.15a"], R["poly.2"])
MIM_EDGE = R["capm.3"]
# unrelated met3 keeps capm.2b plus the plate margin from the capacitor
MIM_CLEAR = R["capm.2b"] + R["capm.3"]
VIA3_LANDING = R["via3.1"] / 2 + R["via3.5"]


def pc_to_diff(kind):
    if kind == "p":
        return R["licon.9"] + R["psd.5a"]
    return R["licon.14"]


class Drawing:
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

    def label(self, layer, text, x, y):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


@dataclass
class Pin:
    """A piece of local interconnect of one net, reached by mcon at any of its nodes."""
    net: str
    nodes: list
    current: bool = False
    ring: bool = False
    # devices whose fingers border a source or drain strip
    devices: tuple = ()


def contact_rows(length, size=CONTACT, pitch=CONTACT_PITCH, margin=R["licon.5c"]):
    count = int((length - 2 * margin - size) / pitch + 1e-6) + 1
    if count < 1:
        raise KitError(f"no room for a contact in {length} um")
    span = (count - 1) * pitch + size
    start = snap_down((length - span) / 2)
    return [snap(start + size / 2 + index * pitch) for index in range(count)]


@dataclass
class Finger:
    gate: str
    device: str = None

    @property
    def dummy(self):
        return self.device is None


@dataclass
class Island:
    """One piece of diffusion: nets of its source and drain strips, and the fingers between them."""
    nets: list
    fingers: list


@dataclass
class Chain:
    """Fingers of one length and width in a row of diffusion islands, strips on the routing grid."""
    name: str
    kind: str
    length: float
    width: float
    islands: list
    top_gate: str = None
    bottom_gate: str = None
    devices: list = field(default_factory=list)

    def __post_init__(self):
        if self.kind not in ("n", "p"):
            raise KitError(f"{self.name}: mos kind {self.kind!r} is neither 'n' nor 'p'")
        if not on_grid(self.length) or not on_grid(self.width):
            raise KitError(f"{self.name}: l={self.length} or finger width {self.width} is off the {GRID} um grid")
        if self.length < R["poly.13"]:
            raise KitError(f"{self.name}: l={self.length} um is under the thick-oxide minimum {R['poly.13']} um")
        # an n finger also needs room for the hvntm that Magic grows around it
        least = R["difftap.14"] if self.kind == "p" else max(R["difftap.14"], R["hvntm.1"] - 2 * R["hvntm.3"])
        if self.width < least - 1e-9:
            raise KitError(f"{self.name}: finger width {self.width} um is under {least:g} um")
        gates = [f.gate for island in self.islands for f in island.fingers if not f.dummy]
        distinct = list(dict.fromkeys(gates))
        if len(distinct) > 2:
            raise KitError(f"{self.name}: a chain takes two gate nets at most, found {', '.join(distinct)}")
        self.top_gate = distinct[0]
        self.bottom_gate = distinct[1] if len(distinct) > 1 else None
        self.pitch = to_pitch(self.length + SD_MIN)
        self.rows = contact_rows(self.width)
        self.li_low = snap(self.rows[0] - CONTACT / 2 - LI_END)
        self.li_high = snap(self.rows[-1] + CONTACT / 2 + LI_END)
        split = self.bottom_gate is not None
        over_ends = R["poly.8"] + R["poly.2"] + STRAP_HALF if split else 0.0
        clear_li = R["li.3"] + CONTACT / 2
        top = max(self.width + pc_to_diff(self.kind) + CONTACT / 2, self.width + over_ends,
                  self.li_high + clear_li)
        self.top_contact = snap_up(top)
        # a strip too short for a grid node reaches down to the next one
        steps = math.ceil((self.top_contact - self.li_high + CONTACT / 2) / PITCH - 1e-6)
        node = round(self.top_contact - steps * PITCH, 3)
        if node < self.li_low + CONTACT / 2 - 1e-9:
            self.li_low = round(node - CONTACT / 2, 3)
        if split:
            bottom = min(-pc_to_diff(self.kind) - CONTACT / 2, -over_ends, self.li_low - clear_li)
            steps = math.ceil((self.top_contact - bottom) / PITCH - 1e-6)
            self.bottom_contact = round(self.top_contact - steps * PITCH, 3)
        else:
            self.bottom_contact = None

        # strip positions from the first strip
        self.strips = []
        self.gates = []
        x = 0.0
        for index, island in enumerate(self.islands):
            if len(island.nets) != len(island.fingers) + 1:
                raise KitError(f"{self.name}: island {index} has {len(island.fingers)} fingers and {len(island.nets)} strips")
            if index:
                x = round(x + to_pitch(2 * DIFF_END + DIFF_SPACE), 3)
            for position, net in enumerate(island.nets):
                if position:
                    x = round(x + self.pitch, 3)
                self.strips.append((x, net, index))
            for position, finger in enumerate(island.fingers):
                left = self.strips[-len(island.nets) + position][0]
                x0 = snap_down(left + (self.pitch - self.length) / 2)
                self.gates.append((x0, finger, index, position))

    @property
    def span(self):
        return self.strips[-1][0]

    def strip_devices(self):
        """Devices on either side of each strip, a strip between dummies taking the chain's devices."""
        found = []
        for island in self.islands:
            for position in range(len(island.nets)):
                beside = island.fingers[max(position - 1, 0):position + 1]
                devices = tuple(dict.fromkeys(f.device for f in beside if not f.dummy))
                found.append(devices or tuple(self.devices))
        return found

    def diffusions(self):
        """Each island's diffusion around the first strip at x = 0 and the diffusion bottom at y = 0."""
        boxes = []
        for index in range(len(self.islands)):
            xs = [x for x, _, island in self.strips if island == index]
            boxes.append((xs[0] - DIFF_END, 0.0, xs[-1] + DIFF_END, self.width))
        return boxes

    def outline(self):
        """Extent of the chain around its first strip at x = 0 and its diffusion bottom at y = 0."""
        low = self.bottom_contact - NPC_HALF if self.bottom_contact is not None else min(-R["poly.8"], self.li_low)
        return (-DIFF_END, low, self.span + DIFF_END, self.top_contact + NPC_HALF)

    def draw(self, drawing, x0, y0):
        """Draw with the first strip at x0 and the diffusion bottom at y0; returns the pins."""
        if not (on_pitch(x0) and on_pitch(y0 + self.top_contact)):
            raise KitError(f"{self.name}: placed off the routing grid at ({x0}, {y0})")
        w = self.width
        pins = []

        # diffusion islands
        for a, b, c, d in self.diffusions():
            drawing.rect("diff", x0 + a, y0 + b, x0 + c, y0 + d)

        # source and drain strips
        for (x, net, _), devices in zip(self.strips, self.strip_devices()):
            for y in self.rows:
                drawing.square("licon1", x0 + x, y0 + y, CONTACT)
            drawing.rect("li1", x0 + x - CONTACT / 2, y0 + self.li_low, x0 + x + CONTACT / 2, y0 + self.li_high)
            nodes = [(snap(x0 + x), y) for y in pitch_points(y0 + self.li_low + CONTACT / 2,
                                                             y0 + self.li_high - CONTACT / 2)]
            pins.append(Pin(net, nodes, current=True, devices=devices))

        # gates and straps
        contacts = {"top": [], "bottom": []}
        for x, finger, island, position in self.gates:
            centre = snap(x + self.length / 2)
            if finger.dummy or finger.gate == self.top_gate:
                low, high = -R["poly.8"], self.top_contact + STRAP_HALF
                contacts["top"].append((centre, x, finger, island, position))
            else:
                low, high = self.bottom_contact - STRAP_HALF, w + R["poly.8"]
                contacts["bottom"].append((centre, x, finger, island, position))
            drawing.rect("poly", x0 + x, y0 + low, x0 + x + self.length, y0 + high)
        for side, y in (("top", self.top_contact), ("bottom", self.bottom_contact)):
            found = contacts[side]
            if not found:
                continue
            for centre, *_ in found:
                drawing.square("licon1", x0 + centre, y0 + y, CONTACT)
            drawing.rect("npc", x0 + found[0][0] - NPC_HALF, y0 + y - NPC_HALF,
                         x0 + found[-1][0] + NPC_HALF, y0 + y + NPC_HALF)
            real = [item for item in found if not item[2].dummy]
            if real:
                net = real[0][2].gate
                first, last = real[0][1], real[-1][1] + self.length
                drawing.rect("poly", x0 + first, y0 + y - STRAP_HALF, x0 + last, y0 + y + STRAP_HALF)
                left, right = real[0][0] - GATE_LI_END, real[-1][0] + GATE_LI_END
                if not pitch_points(x0 + left + CONTACT / 2, x0 + right - CONTACT / 2):
                    middle = round((left + right) / 2 / PITCH) * PITCH
                    left, right = min(left, middle - CONTACT / 2), max(right, middle + CONTACT / 2)
                drawing.rect("li1", x0 + left, y0 + y - CONTACT / 2, x0 + right, y0 + y + CONTACT / 2)
                nodes = [(x, snap(y0 + y)) for x in pitch_points(x0 + left + CONTACT / 2, x0 + right - CONTACT / 2)]
                pins.append(Pin(net, nodes))

            # a dummy's gate joins its outer strip in local interconnect
            for centre, _, finger, island, position in found:
                if not finger.dummy:
                    continue
                outer = self._outer_strip(island, position)
                if outer < centre:
                    left, right = outer - CONTACT / 2, centre + GATE_LI_END
                else:
                    left, right = centre - GATE_LI_END, outer + CONTACT / 2
                drawing.rect("li1", x0 + left, y0 + y - CONTACT / 2, x0 + right, y0 + y + CONTACT / 2)
                drawing.rect("li1", x0 + outer - CONTACT / 2, y0 + self.li_high - CONTACT,
                             x0 + outer + CONTACT / 2, y0 + y + CONTACT / 2)
        return pins

    def _outer_strip(self, island, position):
        xs = [x for x, _, i in self.strips if i == island]
        if position == 0:
            return xs[0]
        if position == len(xs) - 2:
            return xs[-1]
        raise KitError(f"{self.name}: a dummy finger stands inside island {island}")


def tap_ring(drawing, kind, x0, y0, x1, y1, net, strips=()):
    """A closed tap ring on the centre lines x0, x1, y0, y1, with strips across it at the given y."""
    half = TAP_WIDTH / 2
    if x1 - x0 < 2 * TAP_WIDTH + 2 * R["difftap.3"] or y1 - y0 < 2 * TAP_WIDTH + 2 * R["difftap.3"]:
        raise KitError(f"tap ring {x1 - x0} x {y1 - y0} um is too small")
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x0 - half, y0 - half, x1 + half, y0 + half), (x0 - half, y1 - half, x1 + half, y1 + half),
             (x0 - half, y0 + half, x0 + half, y1 - half), (x1 - half, y0 + half, x1 + half, y1 - half)]
    sides += [(x0 + half, y - half, x1 - half, y + half) for y in strips]
    for a, b, c, d in sides:
        drawing.rect("tap", a, b, c, d)
        drawing.rect(implant, a - TAP_IMPLANT, b - TAP_IMPLANT, c + TAP_IMPLANT, d + TAP_IMPLANT)

    # contacts clear of the corners and of the strips' joints
    rows = [(True, x0 + half, x1 - half, y) for y in (y0, y1, *strips)]
    columns = []
    stops = sorted((y0, y1, *strips))
    for low, high in zip(stops, stops[1:]):
        columns += [(False, low + half, high - half, x) for x in (x0, x1)]
    for horizontal, a, b, fixed in rows + columns:
        if horizontal and fixed in strips:
            a, b = a + R["licon.2"], b - R["licon.2"]
        if b - a < CONTACT + 2 * R["licon.7"]:
            continue
        for position in contact_rows(b - a, margin=R["licon.7"]):
            xy = (a + position, fixed) if horizontal else (fixed, a + position)
            drawing.square("licon1", xy[0], xy[1], CONTACT)
    half_li = TAP_LI / 2
    nodes = set()
    for y in (y0, y1, *strips):
        drawing.rect("li1", x0 - half_li, y - half_li, x1 + half_li, y + half_li)
        nodes |= {(x, snap(y)) for x in pitch_points(x0, x1)}
    for x in (x0, x1):
        drawing.rect("li1", x - half_li, y0 - half_li, x + half_li, y1 + half_li)
        nodes |= {(snap(x), y) for y in pitch_points(y0, y1)}
    return Pin(net, sorted(nodes), ring=True)


def mim_frame(w, l):
    """Plate, landing and outline of a MIM capacitor with its plate corner at the origin."""
    if min(w, l) < R["capm.1"]:
        raise KitError(f"mim {w} x {l} um is under the {R['capm.1']} um minimum")
    if not (on_grid(w) and on_grid(l)):
        raise KitError(f"mim {w} x {l} um is off the {GRID} um grid")
    if max(w, l) > R["capm.6"] * min(w, l):
        raise KitError(f"mim {w} x {l} um is longer than {R['capm.6']:g} times its width")
    plate = (0.0, 0.0, snap(w + 2 * MIM_EDGE), snap(l + 2 * MIM_EDGE))
    # landings below the plate: a met3 island for the top plate, a tab of the plate itself for the bottom
    line = -to_pitch(MIM_CLEAR - MIM_EDGE + VIA3_LANDING + PITCH / 2)
    via_y = round(line + PITCH / 2, 3)
    top_x = to_pitch(MIM_EDGE + R["via3.1"] / 2 + R["m4.3"] + 2 * PITCH)
    arm_x = round(top_x - 2 * PITCH, 3)
    bottom_x = round(top_x + to_pitch(R["via2.1a"] / 2 + R["m3.4"] + R["m3.2"] + R["via2.1a"] / 2 + R["m3.4"]), 3)
    if bottom_x + R["via2.1a"] / 2 + R["m3.4"] > plate[2]:
        raise KitError(f"mim {w} um is too narrow for both plate landings")
    low = round(line - SQUARE / 2, 3)
    return {"plate": plate, "line": line, "via_y": via_y, "top_x": top_x, "arm_x": arm_x,
            "bottom_x": bottom_x, "outline": (0.0, low, plate[2], plate[3])}


def mim(drawing, x0, y0, w, l, top_net, bottom_net):
    """Draw a cap_mim_m3_1 with its plate corner at (x0, y0); returns each plate's net and met2 landing nodes."""
    frame = mim_frame(w, l)
    if not (on_pitch(x0) and on_pitch(y0)):
        raise KitError(f"mim placed off the routing grid at ({x0}, {y0})")
    edge = MIM_EDGE
    drawing.rect("met3", x0, y0, x0 + frame["plate"][2], y0 + frame["plate"][3])
    drawing.rect("capm", x0 + edge, y0 + edge, x0 + edge + w, y0 + edge + l)
    drawing.rect("met4", x0 + edge, y0 + edge, x0 + edge + w, y0 + edge + l)
    size = R["via3.1"]
    for x in contact_rows(w, size, size + R["via3.2"], R["capm.4"]):
        for y in contact_rows(l, size, size + R["via3.2"], R["capm.4"]):
            drawing.square("via3", x0 + edge + x, y0 + edge + y, size)

    # top plate: met4 arm, via3, met3 island, via2
    via_y = y0 + frame["via_y"]
    arm = x0 + frame["arm_x"]
    top = x0 + frame["top_x"]
    arm_half = max(R["m4.1"] / 2, R["via3.1"] / 2 + R["m4.3"])
    drawing.rect("met4", arm - arm_half, via_y - arm_half, arm + arm_half, y0 + edge + R["m4.1"])
    drawing.square("via3", arm, via_y, R["via3.1"])
    drawing.rect("met3", arm - VIA3_LANDING, via_y - VIA3_LANDING,
                 top + R["via2.1a"] / 2 + R["m3.4"], via_y + VIA3_LANDING)
    drawing.square("via2", top, via_y, R["via2.1a"])

    # bottom plate: a tab of the plate down to its via2
    bottom = x0 + frame["bottom_x"]
    tab = max(R["m3.1"] / 2, R["via2.1a"] / 2 + R["m3.4"])
    drawing.rect("met3", bottom - tab, via_y - tab, bottom + tab, y0 + edge)
    drawing.square("via2", bottom, via_y, R["via2.1a"])

    line = round(y0 + frame["line"], 3)
    return [(net, [(snap(x), line), (snap(x), round(line + PITCH, 3))]) for net, x in ((top_net, top), (bottom_net, bottom))]
