import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import numpy

from samplechain.kit import GRID, LAYERS, RULES, KitError, check_device
from samplechain.layout import primitives

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = "sky130_fd_pr__res_high_po"

TERMINALS = {
    NFET: ("d", "g", "s", "b"),
    PFET: ("d", "g", "s", "b"),
    MIM: ("top", "bot"),
    RESISTOR: ("a", "b", "sub"),
}
PARAMETERS = {"w", "l", "nf", "m"}


@dataclass
class Instance:
    name: str
    model: str
    nets: dict
    w: float
    l: float
    nf: int = 1
    m: int = 1
    line: int = field(default=0, compare=False)


def _logical_lines(path):
    lines = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        text = text.split(";")[0].rstrip()
        stripped = text.strip()
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def _number(text, where, key):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {key}={text} is not a plain number") from None
    if not value > 0:
        raise ValueError(f"{where}: {key}={text} must be positive")
    return value


def _count(text, where, key):
    value = _number(text, where, key)
    if value != int(value):
        raise ValueError(f"{where}: {key}={text} must be a whole number")
    return int(value)


def _instance(tokens, where):
    positional = []
    params = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            key = key.lower()
            if key not in PARAMETERS or not value or key in params:
                raise ValueError(f"{where}: cannot read parameter {token!r}")
            params[key] = value
        elif params:
            raise ValueError(f"{where}: {token!r} follows the parameters")
        else:
            positional.append(token)
    if len(positional) < 3:
        raise ValueError(f"{where}: instance needs nets and a model")
    name, nodes, model = positional[0], positional[1:-1], positional[-1]
    try:
        check_device(model)
    except KitError as error:
        raise ValueError(f"{where}: {error}") from None
    terminals = TERMINALS[model]
    if model == RESISTOR and len(nodes) == 2:
        terminals = terminals[:2]
    if len(nodes) != len(terminals):
        raise ValueError(f"{where}: {model} takes {len(terminals)} nets, found {len(nodes)}")
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"{where}: {name} has no {key}")
    if "nf" in params and model not in (NFET, PFET):
        raise ValueError(f"{where}: nf applies to a transistor only")
    return Instance(
        name=name,
        model=model,
        nets=dict(zip(terminals, nodes)),
        w=_number(params["w"], where, "w"),
        l=_number(params["l"], where, "l"),
        nf=_count(params.get("nf", "1"), where, "nf"),
        m=_count(params.get("m", "1"), where, "m"),
    )


def read_subckt(path, name):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such netlist")
    ports = None
    instances = []
    for number, text in _logical_lines(path):
        where = f"{path}:{number}"
        tokens = text.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name.lower():
                ports = tokens[2:]
                if any("=" in port or port.lower() == "params:" for port in ports):
                    raise ValueError(f"{where}: subckt {name} has parameters")
                if len(set(ports)) != len(ports):
                    raise ValueError(f"{where}: subckt {name} repeats a port")
            continue
        if keyword == ".ends":
            break
        if not keyword.startswith("x"):
            raise ValueError(f"{where}: cannot read line {text!r}")
        instance = _instance(tokens, where)
        instance.line = number
        if any(other.name.lower() == instance.name.lower() for other in instances):
            raise ValueError(f"{where}: instance {instance.name} appears twice")
        instances.append(instance)
    else:
        if ports is None:
            raise ValueError(f"{path}: no subckt {name}")
        raise ValueError(f"{path}: subckt {name} has no .ends")
    if not instances:
        raise ValueError(f"{path}: subckt {name} holds no device")
    return ports, instances


# wiring rules
VIA1 = RULES["via.1a"]
VIA1_METAL = max(RULES["via.5a"], RULES["m2.5"])
VIA2 = RULES["via2.1a"]
VIA2_M2_SIDE = RULES["via2.4"]
VIA2_M2_END = RULES["via2.5"]
VIA2_M3 = RULES["m3.4"]
VIA3 = RULES["via3.1"]
VIA3_M3 = RULES["via3.5"]
VIA3_M4 = RULES["m4.5"]
M2_SPACE = RULES["m2.2"]
M3_SPACE = RULES["m3.2"]
MIM_CLEAR = RULES["capm.2b"] + RULES["capm.3"]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


TRACK_WIDTH = snap_up(max(RULES["m3.1"], VIA2 + 2 * VIA2_M3))
TRACK_PITCH = snap_up(TRACK_WIDTH + M3_SPACE)
# supply tracks carry the output currents; under 3 um, clear of the wide-metal spacing m3.3cd
SUPPLY_WIDTH = 2.5
SUPPLIES = ("VDD", "VSS")
COLUMN_WIDTH = snap_up(VIA2 + 2 * VIA2_M2_SIDE)
CHANNEL_MARGIN = 0.5
STRIP_BOTTOM = 0.4
MIM_LANDING = 0.5


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    lower = (snap(min(x0, x1)), snap(min(y0, y1)))
    upper = (snap(max(x0, x1)), snap(max(y0, y1)))
    cell.add(gdstk.rectangle(lower, upper, layer=number, datatype=datatype))


def cut(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def bounds(rects):
    return (
        (min(r[0][0] for r in rects), min(r[0][1] for r in rects)),
        (max(r[1][0] for r in rects), max(r[1][1] for r in rects)),
    )


@dataclass
class Placed:
    instance: Instance
    device: object
    x: float = 0.0
    y: float = 0.0
    mirror: bool = False

    def rect(self, rect):
        (x0, y0), (x1, y1) = rect
        if self.mirror:
            y0, y1 = -y1, -y0
        return ((snap(x0 + self.x), snap(y0 + self.y)), (snap(x1 + self.x), snap(y1 + self.y)))

    @property
    def bbox(self):
        return self.rect(self.device.bbox)

    def pins(self, terminal):
        return [self.rect(r) for r in self.device.pins[terminal]]

    def layer_bounds(self, layer):
        number, datatype = LAYERS[layer]
        polygons = self.device.cell.get_polygons(layer=number, datatype=datatype)
        if not polygons:
            raise ValueError(f"{self.instance.name}: device has no {layer}")
        points = numpy.vstack([p.points for p in polygons])
        low, high = points.min(axis=0), points.max(axis=0)
        return self.rect(((float(low[0]), float(low[1])), (float(high[0]), float(high[1]))))


@dataclass
class Column:
    net: str
    x0: float
    x1: float
    end: float
    up: bool
    pad: tuple = None

    @property
    def center(self):
        return snap((self.pad[0] + self.pad[1]) / 2 if self.pad else (self.x0 + self.x1) / 2)

    def clashes(self, other):
        # room for a widened via pad on either side
        grow = max(0.0, COLUMN_WIDTH - (self.x1 - self.x0)) + max(0.0, COLUMN_WIDTH - (other.x1 - other.x0))
        return self.x0 < other.x1 + M2_SPACE + grow and other.x0 < self.x1 + M2_SPACE + grow


def _column(net, rects, up):
    pin = max(rects, key=lambda r: r[1][1]) if up else min(rects, key=lambda r: r[0][1])
    (x0, y0), (x1, y1) = pin
    if x1 - x0 < RULES["m2.1"]:
        raise ValueError(f"met2 pin of {net} is narrower than {RULES['m2.1']} um")
    return Column(net, snap(x0), snap(x1), y0 if up else y1, up)


def _fit_pads(columns):
    """A pin narrower than a via2 pad gets its pad widened toward the side with more room."""
    for column in columns:
        extra = snap_up(COLUMN_WIDTH - (column.x1 - column.x0))
        if extra <= 0:
            column.pad = (column.x0, column.x1)
            continue
        left = min((column.x0 - other.x1 for other in columns if other.x1 <= column.x0), default=math.inf)
        right = min((other.x0 - column.x1 for other in columns if other.x0 >= column.x1), default=math.inf)
        if max(left, right) < M2_SPACE + extra:
            raise ValueError(f"no room for a via2 pad on the met2 column of {column.net} at x={column.x0}")
        if left >= right:
            column.pad = (snap(column.x0 - extra), column.x1)
        else:
            column.pad = (column.x0, snap(column.x1 + extra))


def _mos_columns(placed, up):
    columns = []
    for terminal in ("d", "g", "s", "b"):
        if terminal in placed.device.pins:
            columns.append(_column(placed.instance.nets[terminal], placed.pins(terminal), up))
    return columns


def _mim_columns(placed, cell):
    """Bring both plates of a bottom-row MIM to met2 landings under the channel."""
    instance = placed.instance
    capm = placed.layer_bounds("capm")
    top = bounds(placed.pins("top"))
    plate = bounds(placed.pins("bot"))
    landing = -MIM_LANDING

    # top plate up through met4, via3 and via2
    x = snap(capm[0][0] + 0.5)
    pad = VIA3 / 2 + VIA3_M3
    box(cell, "met4", x - VIA3 / 2 - VIA3_M4, top[1][1] - 0.5, x + VIA3 / 2 + VIA3_M4, landing + VIA3 / 2 + VIA3_M4)
    cut(cell, "via3", x, landing, VIA3)
    step = snap(VIA3 / 2 + RULES["via3.2"] + VIA2 / 2 + 0.05)
    box(cell, "met3", x - pad, landing - pad, x + step + pad, landing + pad)
    cut(cell, "via2", x + step, landing, VIA2)
    top_column = Column(instance.nets["top"], snap(x + step - COLUMN_WIDTH / 2), snap(x + step + COLUMN_WIDTH / 2),
                        landing - VIA2 / 2 - VIA2_M2_END, True)

    # bottom plate up through a met3 tab and via2
    x = snap(capm[1][0] - 0.5)
    box(cell, "met3", x - pad, plate[1][1] - 0.5, x + pad, landing + pad)
    cut(cell, "via2", x, landing, VIA2)
    bottom_column = Column(instance.nets["bot"], snap(x - COLUMN_WIDTH / 2), snap(x + COLUMN_WIDTH / 2),
                           landing - VIA2 / 2 - VIA2_M2_END, True)
    if top_column.x1 + pad + M3_SPACE > bottom_column.x0 - pad:
        raise ValueError(f"{instance.name}: MIM of {instance.w} um is too narrow for both plate taps")
    return [top_column, bottom_column]


def _ring_margin():
    probe = primitives.ptap_ring(0, 0, 20, 20, "probe")
    return snap_up(max(probe.inner[0][0], probe.inner[0][1]) + 0.3)


def _gap(left, right):
    if hasattr(primitives, "device_gap"):
        return primitives.device_gap(left.device, right.device)
    return primitives.DEVICE_SPACING


def _build(instance, name):
    if instance.m != 1:
        raise ValueError(f"{instance.name}: m={instance.m} cannot be drawn, use nf or more instances")
    cell_name = f"{name}_{instance.name}"
    if instance.model == NFET:
        return Placed(instance, primitives.mos("n", instance.w, instance.l, instance.nf, cell_name))
    if instance.model == PFET:
        return Placed(instance, primitives.mos("p", instance.w, instance.l, instance.nf, cell_name), mirror=True)
    if instance.model == MIM:
        return Placed(instance, primitives.mim(instance.w, instance.l, cell_name))
    raise ValueError(f"{instance.name}: no layout for {instance.model}")


def _row_starts(row):
    """Each device with the least left edge after its placed neighbour; read after the caller sets x."""
    previous = None
    cursor = 0.0
    for placed in row:
        if previous is not None:
            cursor = snap_up(previous.bbox[1][0] + _gap(previous, placed))
        yield placed, cursor
        previous = placed


def _place_bottom_row(row, cell):
    """Bottom row hangs below y = 0 with every device top at 0."""
    columns = []
    for placed, cursor in _row_starts(row):
        (x0, _), (_, y1) = placed.device.bbox
        placed.x = snap(cursor - x0)
        if placed.instance.model == MIM:
            capm = placed.layer_bounds("capm")
            top_limit = -MIM_LANDING - VIA3 / 2 - VIA3_M3 - MIM_CLEAR - 0.1
            placed.y = snap(min(top_limit - capm[1][1], -y1))
            columns += _mim_columns(placed, cell)
        else:
            placed.y = snap(-y1)
            columns += _mos_columns(placed, True)
    return columns


def _free_x(own, others, start):
    """Least offset at or above start at which no column of own clashes with others."""
    blocked = []
    for mine in own:
        for other in others:
            grow = max(0.0, COLUMN_WIDTH - (mine.x1 - mine.x0)) + max(0.0, COLUMN_WIDTH - (other.x1 - other.x0))
            reach = M2_SPACE + grow
            blocked.append((other.x0 - reach - mine.x1, other.x1 + reach - mine.x0))
    x = snap_up(start)
    while True:
        inside = [high for low, high in blocked if low - GRID < x < high]
        if not inside:
            return x
        x = snap_up(max(inside) + GRID)


def _place_top_row(row, bottom_columns, base):
    """Top row is mirrored so its pins face down, with every device bottom at base."""
    columns = []
    for placed, cursor in _row_starts(row):
        (x0, _), (_, y1) = placed.device.bbox
        placed.x = 0.0
        placed.y = snap(base + y1)
        own = _mos_columns(placed, False)
        shift = _free_x(own, bottom_columns, snap(cursor - x0))
        placed.x = shift
        own = _mos_columns(placed, False)
        if any(mine.clashes(other) for mine in own for other in bottom_columns):
            raise ValueError(f"{placed.instance.name}: no clear place for its met2 columns")
        columns += own
    return columns


def _track_order(columns):
    nets = {}
    for column in columns:
        nets.setdefault(column.net, []).append(column.up)
    return sorted(nets, key=lambda net: (-sum(nets[net]) / len(nets[net]), net))


def _substrate_net(instances, ports):
    bodies = {instance.nets["b"] for instance in instances if instance.model == NFET}
    if len(bodies) > 1:
        raise ValueError(f"NMOS bodies on several nets ({', '.join(sorted(bodies))}), one substrate tie only")
    net = bodies.pop() if bodies else "VSS"
    if net not in ports:
        raise ValueError(f"substrate net {net} is not a port")
    return net


def _add_cells(library, cell, known):
    for item in [cell] + list(cell.dependencies(True)):
        if item.name in known:
            if known[item.name] is not item:
                raise ValueError(f"two different cells are named {item.name}")
            continue
        known[item.name] = item
        library.add(item)


def _current_order(instances, ports):
    """Devices in the drain-source path of a signal port first, nearest first, so that
    output currents leave the supply tracks before they pass the bias and input devices."""
    signal = [port for port in ports if port not in SUPPLIES and any(
        instance.nets.get(t) == port for instance in instances for t in ("d", "s"))]
    depth = {}
    frontier = set(signal)
    level = 0
    while frontier:
        reached = set()
        for instance in instances:
            if instance.name in depth or instance.model not in (NFET, PFET):
                continue
            ends = {instance.nets["d"], instance.nets["s"]}
            if ends & frontier:
                depth[instance.name] = level
                reached |= ends - set(SUPPLIES) - frontier
        frontier = reached
        level += 1
    rank = {instance.name: index for index, instance in enumerate(instances)}
    return sorted(instances, key=lambda i: (depth.get(i.name, level), rank[i.name]))


def draw_cell(ports, instances, name):
    substrate = _substrate_net(instances, ports)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(name)
    known = {name: top}

    placed = [_build(instance, name) for instance in _current_order(instances, ports)]
    bottom = [p for p in placed if p.instance.model == NFET] + [p for p in placed if p.instance.model == MIM]
    upper = [p for p in placed if p.instance.model == PFET]

    # rows and columns
    bottom_columns = _place_bottom_row(bottom, top)
    order = _track_order(bottom_columns + [c for p in upper for c in _mos_columns(p, False)])
    width = {net: SUPPLY_WIDTH if net in SUPPLIES else TRACK_WIDTH for net in order}
    track_y = {}
    y = CHANNEL_MARGIN
    for net in order:
        track_y[net] = snap(y + width[net] / 2)
        y = snap(y + width[net] + M3_SPACE)
    channel_top = snap_up(y - M3_SPACE + CHANNEL_MARGIN)
    top_columns = _place_top_row(upper, bottom_columns, channel_top)
    columns = bottom_columns + top_columns

    for item in placed:
        _add_cells(library, item.device.cell, known)
        top.add(gdstk.Reference(item.device.cell, (item.x, item.y), x_reflection=item.mirror))

    # met2 columns into the channel
    _fit_pads(columns)
    for column in columns:
        y = track_y[column.net]
        reach = VIA2 / 2 + VIA2_M2_END
        low, high = (column.end, y + reach) if column.up else (y - reach, column.end)
        box(top, "met2", column.x0, low, column.x1, high)
        box(top, "met2", column.pad[0], y - reach, column.pad[1], y + reach)
        cut(top, "via2", column.center, y, VIA2)

    # met3 tracks
    extent = {}
    for column in columns:
        low, high = extent.get(column.net, (column.center, column.center))
        extent[column.net] = (min(low, column.center), max(high, column.center))
    for net in extent:
        low, high = extent[net]
        extent[net] = (low, max(high, snap(low + 1.0)))
    reach = VIA2 / 2 + VIA3_M3
    tracks = {net: ((extent[net][0] - reach, track_y[net] - width[net] / 2),
                    (extent[net][1] + reach, track_y[net] + width[net] / 2)) for net in track_y}

    # ring and substrate tie
    content = bounds([p.bbox for p in placed] + list(tracks.values()))
    margin = _ring_margin()
    ring = primitives.ptap_ring(
        snap(content[0][0] - margin), snap(content[0][1] - margin),
        snap(content[1][0] + margin), snap(content[1][1] + margin), f"{name}_ring")
    _add_cells(library, ring.cell, known)
    top.add(gdstk.Reference(ring.cell, (0, 0)))
    # p-tap along the channel's lower edge, joined to the ring's sides, for latch-up (LU.2)
    strip = primitives.ptap_strip(snap(content[0][0] - margin), snap(content[1][0] + margin),
                                  STRIP_BOTTOM, f"{name}_strip")
    _add_cells(library, strip.cell, known)
    top.add(gdstk.Reference(strip.cell, (0, 0)))
    leg = min(ring.pins["b"], key=lambda r: (r[0][0], -(r[1][1] - r[0][1])))
    ring_x = snap((leg[0][0] + leg[1][0]) / 2)
    if substrate in tracks:
        (x0, y0), (x1, y1) = tracks[substrate]
        tracks[substrate] = ((ring_x - reach, y0), (x1, y1))
        extent[substrate] = (ring_x, extent[substrate][1])
        y = track_y[substrate]
        tie = y + snap_up(VIA2 / 2 + VIA2_M2_END + M2_SPACE / 2 + VIA1 / 2 + VIA1_METAL)
        cut(top, "via2", ring_x, y, VIA2)
        box(top, "met2", ring_x - VIA1 / 2 - VIA1_METAL, y - VIA2 / 2 - VIA2_M2_END,
            ring_x + VIA1 / 2 + VIA1_METAL, tie + VIA1 / 2 + VIA1_METAL)
        cut(top, "via", ring_x, tie, VIA1)
    for (x0, y0), (x1, y1) in tracks.values():
        box(top, "met3", x0, y0, x1, y1)

    # port labels
    for port in ports:
        if port in track_y:
            # at the track's left end, where the output devices stand
            label(top, "met3.label", port, extent[port][0], track_y[port])
        elif port == substrate:
            rect = ring.pins["b"][0]
            label(top, f"{ring.pin_layer['b']}.label", port, (rect[0][0] + rect[1][0]) / 2, (rect[0][1] + rect[1][1]) / 2)
        else:
            raise ValueError(f"port {port} connects to no device")
    return library


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m samplechain.layout.cell NETLIST SUBCKT OUT.gds", file=sys.stderr)
        return 2
    netlist, name, out = argv
    try:
        ports, instances = read_subckt(netlist, name)
        library = draw_cell(ports, instances, name)
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(out)
    except (ValueError, OSError) as error:
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"cell: {message}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
