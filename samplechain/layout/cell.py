import itertools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from samplechain.kit import RULES, KitError, check_device
from samplechain.layout import primitives
from samplechain.layout.router import M1, M2, Net, Router, RoutingError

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


def _read(path, name):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such netlist")
    ports = None
    instances = []
    matches = []
    for number, text in _logical_lines(path):
        where = f"{path}:{number}"
        tokens = text.split()
        if not tokens:
            continue
        if tokens[0].startswith("*"):
            words = (" ".join(tokens)[1:]).split()
            if ports is not None and words and words[0].lower() == "match":
                matches.append((where, words[1:]))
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
    return ports, instances, matches


def read_subckt(path, name):
    ports, instances, _ = _read(path, name)
    return ports, instances


def read_matches(path, name):
    """The matched groups of the subckt's '* match A B' lines, each checked for equal fingers."""
    _, instances, lines = _read(path, name)
    return matched_groups(instances, lines)


def matched_groups(instances, lines):
    by_name = {instance.name.lower(): instance for instance in instances}
    seen = set()
    groups = []
    for where, names in lines:
        if len(names) < 2:
            raise ValueError(f"{where}: a match line names two devices at least")
        group = []
        for text in names:
            instance = by_name.get(text.lower()) or by_name.get("x" + text.lower())
            if instance is None:
                raise ValueError(f"{where}: match names {text}, which is not in the subckt")
            if instance.model not in (NFET, PFET):
                raise ValueError(f"{where}: {instance.name} is not a transistor")
            if instance.name in seen:
                raise ValueError(f"{where}: {instance.name} is matched twice")
            seen.add(instance.name)
            group.append(instance)
        first = group[0]
        for other in group[1:]:
            if (other.model != first.model or abs(other.l - first.l) > 1e-9 or other.nf != first.nf
                    or abs(other.w / other.nf - first.w / first.nf) > 1e-9):
                raise ValueError(f"{where}: {other.name} differs from {first.name} in model, l, finger width or nf")
        groups.append(tuple(group))
    return groups


# chains of fingers
def _units(instance):
    return [(instance, 2)] * (instance.nf // 2) + ([(instance, 1)] if instance.nf % 2 else [])


def _turns(instance, size):
    s, d = instance.nets["s"], instance.nets["d"]
    if size == 2:
        return [(s, d, s), (d, s, d)]
    return [(s, d), (d, s)]


BREAK_COST = 10


def _islands(units):
    """Turn each unit so that neighbours share diffusion, sources outside, and split where they cannot."""
    options = [_turns(instance, size) for instance, size in units]

    def outside(index, nets):
        source = units[index][0].nets["s"]
        return (nets[0] != source) + (nets[-1] != source)

    best = [[outside(0, nets) + (nets[0] != units[0][0].nets["s"]) for nets in options[0]]]
    back = [[None] * len(options[0])]
    for index in range(1, len(units)):
        row, links = [], []
        for nets in options[index]:
            costs = [best[-1][p] + (BREAK_COST if options[index - 1][p][-1] != nets[0] else 0)
                     for p in range(len(options[index - 1]))]
            choice = min(range(len(costs)), key=lambda p: (costs[p], p))
            row.append(costs[choice] + outside(index, nets))
            links.append(choice)
        best.append(row)
        back.append(links)
    last = len(units) - 1
    final = [best[last][o] + (options[last][o][-1] != units[last][0].nets["s"]) for o in range(len(options[last]))]
    turn = min(range(len(final)), key=lambda o: (final[o], o))
    turns = [turn]
    for index in range(last, 0, -1):
        turn = back[index][turn]
        turns.append(turn)
    turns.reverse()

    islands = []
    for (instance, size), turn in zip(units, turns):
        nets = list(_turns(instance, size)[turn])
        fingers = [primitives.Finger(instance.nets["g"], instance.name) for _ in range(size)]
        if islands and islands[-1].nets[-1] == nets[0]:
            islands[-1].nets.extend(nets[1:])
            islands[-1].fingers.extend(fingers)
        else:
            islands.append(primitives.Island(nets, fingers))
    return islands


def _kind(instance):
    return "n" if instance.model == NFET else "p"


def _interleaved(group):
    queues = [_units(instance) for instance in group]
    units = []
    for index in range(max(len(queue) for queue in queues)):
        units += [queue[index] for queue in queues if index < len(queue)]
    return units


def _chain(name, units, dummies):
    islands = _islands(units)
    if dummies:
        first, last = islands[0], islands[-1]
        first.nets.insert(0, first.nets[0])
        first.fingers.insert(0, primitives.Finger(first.nets[0]))
        last.nets.append(last.nets[-1])
        last.fingers.append(primitives.Finger(last.nets[-1]))
    lead = units[0][0]
    width = primitives.snap(lead.w / lead.nf)
    if abs(width * lead.nf - lead.w) > 1e-6:
        raise KitError(f"{lead.name}: w={lead.w} over nf={lead.nf} is off the grid")
    devices = list(dict.fromkeys(instance.name for instance, _ in units))
    return primitives.Chain(name, _kind(lead), lead.l, width, islands, devices=devices)


def _pieces(name, units, dummies, limit):
    """The chain, or its units cut into the fewest rows no longer than limit, each row a chain of its own;
    a matched group is never cut into rows that miss one of its devices."""
    devices = {instance.name for instance, _ in units}
    chains = None
    for count in range(1, len(units) + 1):
        size = math.ceil(len(units) / count)
        parts = [units[index:index + size] for index in range(0, len(units), size)]
        if chains is not None and dummies and any({i.name for i, _ in part} != devices for part in parts):
            return chains
        chains = [_chain(name if len(parts) == 1 else f"{name}_{index}", part, dummies)
                  for index, part in enumerate(parts)]
        if limit is None or max(chain.span for chain in chains) <= limit + 1e-9:
            return chains
    return chains


def matched_chain(group, limit=None):
    """Units of two fingers taken in turn from each device, with a dummy finger at both ends of each row."""
    return _pieces("_".join(instance.name for instance in group), _interleaved(group), True, limit)


def single_chain(instance, limit=None):
    if instance.m != 1:
        raise ValueError(f"{instance.name}: m={instance.m} cannot be drawn, use nf or more instances")
    return _pieces(instance.name, _units(instance), False, limit)


def build_chains(instances, groups, limit=None):
    matched = {instance.name for group in groups for instance in group}
    for group in groups:
        for instance in group:
            if instance.m != 1:
                raise ValueError(f"{instance.name}: m={instance.m} cannot be drawn, use nf or more instances")
    chains = [chain for group in groups for chain in matched_chain(group, limit)]
    chains += [chain for i in instances if i.model in (NFET, PFET) and i.name not in matched
               for chain in single_chain(i, limit)]
    return chains


# placement
CHAIN_GAP = primitives.to_pitch(2 * primitives.DIFF_END + primitives.DIFF_SPACE)
FIRST_STRIP = primitives.to_pitch(primitives.TAP_WIDTH / 2 + primitives.TAP_CLEAR + primitives.DIFF_END)
# latch-up distance less a margin for the contact rows along the tap
LATCHUP = min(RULES["lu.2"], RULES["lu.3"]) - 1.0
WELL_GAP = primitives.to_pitch(primitives.TAP_WIDTH + primitives.TAPS_APART)
# outer edge of a ring beyond its centre line: hvi around a p-tap, nwell around an n-tap
RING_OUTER = {"n": primitives.TAP_WIDTH / 2 + RULES["difftap.22"], "p": primitives.TAP_WIDTH / 2 + primitives.WELL_ENCLOSURE}
# the capacitors stand clear of the rings and wells, which keep the transistors further off
CAP_GAP = primitives.to_pitch(RULES["m3.2"])
SLACK = 0.01


def _height(chain):
    low, high = chain.outline()[1], chain.outline()[3]
    return high - low


@dataclass
class Region:
    kind: str
    placements: list
    right: float
    top: float
    strips: list
    bands: list

    @property
    def outer(self):
        margin = RING_OUTER[self.kind]
        return (-margin, -margin, self.right + margin, self.top + margin)


ORDERS = {
    "height": lambda c: (-round(_height(c), 3), -c.span, c.name),
    "area": lambda c: (-round(_height(c) * c.span, 3), c.name),
    "length": lambda c: (-c.span, -round(_height(c), 3), c.name),
}


SIDES = ("left", "flush")


def lay_region(kind, chains, limit, order="height", side="left"):
    """Chains set lowest first on a skyline no wider than limit between the first and last strips, in bands
    between taps that keep every diffusion within the latch-up distance; ring centre lines at x = 0 and y = 0.
    A chain goes to the left end of a skyline step, or with side "flush" also against its right end."""
    if side not in SIDES:
        raise ValueError(f"side {side!r} is neither of {', '.join(SIDES)}")
    start = primitives.TAP_WIDTH / 2 + primitives.TAP_CLEAR
    reach = round(FIRST_STRIP + limit + CHAIN_GAP, 3)
    tap = 0.0
    skyline = [(FIRST_STRIP, reach, start)]
    placements, strips, bands, band = [], [], [], []
    for chain in sorted(chains, key=ORDERS[order]):
        if chain.span > limit + 1e-9:
            raise ValueError(f"{chain.name}: {chain.span} um is longer than the row limit {limit} um")
        spot = _spot(chain, skyline, reach, tap, band, side)
        if spot is None and band:
            top = max(y + c.outline()[3] for c, _, y in band)
            tap = primitives.to_pitch(top + primitives.TAP_CLEAR + primitives.TAP_WIDTH / 2)
            strips.append(tap)
            bands.append(band)
            band = []
            skyline = [(FIRST_STRIP, reach, round(tap + start, 3))]
            spot = _spot(chain, skyline, reach, tap, band, side)
        if spot is None:
            raise ValueError(f"{chain.name}: fingers {chain.width} um wide leave diffusion more than {LATCHUP:g} um"
                             " from both taps of a band (latch-up); draw more, narrower fingers")
        x, y = spot
        band.append((chain, x, y))
        placements.append((chain, x, y))
        skyline = _raise(skyline, x, round(x + chain.span + CHAIN_GAP, 3), round(y + chain.outline()[3] + primitives.ROW_SPACE, 3))
    bands.append(band)
    top = primitives.to_pitch(max(y + c.outline()[3] for c, _, y in band) + primitives.TAP_CLEAR + primitives.TAP_WIDTH / 2)
    right = primitives.to_pitch(max(x + chain.span for chain, x, _ in placements) + primitives.DIFF_END
                          + primitives.TAP_CLEAR + primitives.TAP_WIDTH / 2)
    return Region(kind, placements, right, top, strips, bands)


def _spot(chain, skyline, reach, tap, band, side="left"):
    """The place on the skyline where the chain's top ends lowest, leftmost among equals."""
    width = chain.span + CHAIN_GAP
    low, high = chain.outline()[1], chain.outline()[3]
    places = {x for x, _, _ in skyline}
    if side == "flush":
        places |= {_pitch_below(end - width) for _, end, _ in skyline}
    best = None
    for x in sorted(places):
        if x < FIRST_STRIP - 1e-9 or x + width > reach + 1e-9:
            continue
        base = max(y for a, b, y in skyline if a < x + width - 1e-9 and b > x + 1e-9)
        y0 = round(primitives.to_pitch(base - low + chain.top_contact) - chain.top_contact, 3)
        while chain.kind == "n" and _marker_gap(chain, x, y0, band):
            y0 = round(y0 + primitives.PITCH, 3)
        if primitives.to_pitch(y0 + high + primitives.TAP_CLEAR + primitives.TAP_WIDTH / 2) - tap > 2 * LATCHUP + 1e-9:
            continue
        key = (round(y0 + high, 3), x)
        if best is None or key < best[0]:
            best = (key, (x, y0))
    return best[1] if best else None


def _pitch_below(value):
    return round(math.floor(value / primitives.PITCH + 1e-6) * primitives.PITCH, 3)


def _raise(skyline, a, b, y):
    pieces = []
    for x0, x1, height in skyline:
        if x0 < a:
            pieces.append((x0, min(x1, a), height))
        if x1 > b:
            pieces.append((max(x0, b), x1, height))
    pieces.append((a, b, y))
    pieces.sort()
    merged = [pieces[0]]
    for piece in pieces[1:]:
        if abs(piece[2] - merged[-1][2]) < 1e-9 and abs(piece[0] - merged[-1][1]) < 1e-9:
            merged[-1] = (merged[-1][0], piece[1], piece[2])
        else:
            merged.append(piece)
    return merged


def _marker_gap(chain, x, y0, below):
    """True where an n diffusion of the chain would leave the hvntm that Magic grows around every n
    diffusion with a neck or a gap under hvntm.1 and hvntm.2 against a diffusion already placed."""
    # Magic grows hvntm.3 around each diffusion, bridges corners and closes gaps under 0.69 um:
    # neighbours must be far apart or face each other along at least hvntm.1
    grow = RULES["hvntm.3"]
    far = RULES["hvntm.2"]
    broad = RULES["hvntm.1"]
    # Magic's tech file closes the grown layer by 0.345 um from each side
    closed = 2 * 0.345
    mine = [(x + a - grow, y0 + b - grow, x + c + grow, y0 + d + grow) for a, b, c, d in chain.diffusions()]
    for other, other_x, other_y in below:
        for a, b, c, d in other.diffusions():
            theirs = (other_x + a - grow, other_y + b - grow, other_x + c + grow, other_y + d + grow)
            for box in mine:
                along_x = min(box[2], theirs[2]) - max(box[0], theirs[0])
                along_y = min(box[3], theirs[3]) - max(box[1], theirs[1])
                if -along_x >= far - 1e-9 or -along_y >= far - 1e-9:
                    continue
                if along_x > 0 and along_y > 0:
                    continue
                if along_y > 0 and -along_x < closed - 1e-9 and along_y >= broad - 1e-9:
                    continue
                if along_x > 0 and -along_y < closed - 1e-9 and along_x >= broad - 1e-9:
                    continue
                return True
    return False


def _limits(chains, step=0.92):
    """Row limits from a short row up to one row holding every chain."""
    low = min(max(chain.span for chain in chains), 10.0)
    high = sum(chain.span for chain in chains) + CHAIN_GAP * (len(chains) - 1)
    count = max(1, math.ceil((high - low) / step))
    return sorted({round(min(high, low + index * step), 3) for index in range(count + 1)})


@dataclass
class Caps:
    instances: list
    columns: int
    frames: list = None

    def __post_init__(self):
        self.frames = [primitives.mim_frame(i.w, i.l) for i in self.instances]
        width = max(frame["plate"][2] for frame in self.frames)
        self.pitch_x = primitives.to_pitch(width + primitives.MIM_CLEAR - primitives.MIM_EDGE)
        island = min(frame["via_y"] for frame in self.frames) - primitives.VIA3_LANDING
        height = max(frame["plate"][3] for frame in self.frames)
        self.pitch_y = primitives.to_pitch(height - primitives.MIM_EDGE + primitives.MIM_CLEAR - island)
        self.positions = []
        rows = math.ceil(len(self.instances) / self.columns)
        for index in range(len(self.instances)):
            row, column = divmod(index, self.columns)
            self.positions.append((round(column * self.pitch_x, 3), round((rows - 1 - row) * self.pitch_y, 3)))
        boxes = [(x + f["outline"][0], y + f["outline"][1], x + f["outline"][2], y + f["outline"][3])
                 for (x, y), f in zip(self.positions, self.frames)]
        self.box = (min(b[0] for b in boxes), min(b[1] for b in boxes),
                    max(b[2] for b in boxes), max(b[3] for b in boxes))


def _grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def _arrangements(n_region, p_region, caps):
    """Every way to set the regions and the capacitor block side by side; each gives offsets and a box."""
    regions = [r for r in (n_region, p_region) if r is not None]
    stack = []
    y = 0.0
    for region in regions:
        if stack:
            y = primitives.to_pitch(stack[-1][1] + stack[-1][0].top + WELL_GAP)
        stack.append((region, y))
    offsets = {region.kind: (0.0, y) for region, y in stack}
    outers = [(r.outer[0], y + r.outer[1], r.outer[2], y + r.outer[3]) for r, y in stack]
    box = (min(o[0] for o in outers), min(o[1] for o in outers), max(o[2] for o in outers), max(o[3] for o in outers))
    if caps is None:
        return [(box, offsets, None)]
    height = caps.box[3] - caps.box[1]
    found = []

    def put(x, y):
        x, y = primitives.to_pitch(x - caps.box[0]), primitives.to_pitch(y - caps.box[1])
        cap_box = (x + caps.box[0], y + caps.box[1], x + caps.box[2], y + caps.box[3])
        if any(_overlap(_grow(outer, CAP_GAP - 1e-6), cap_box) for outer in outers):
            return
        whole = (min(box[0], cap_box[0]), min(box[1], cap_box[1]), max(box[2], cap_box[2]), max(box[3], cap_box[3]))
        found.append((whole, offsets, (x, y)))

    put(box[2] + CAP_GAP, box[1])
    put(box[0], box[3] + CAP_GAP)
    for outer in outers:
        put(outer[2] + CAP_GAP, outer[1])
        put(outer[2] + CAP_GAP, outer[3] - height)
    return found


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


def plan(instances, groups, caps_instances):
    """Row limits, rows cut from long chains and the capacitor block's side that give the least bounding box."""
    choices = {}
    for kind, model in (("n", NFET), ("p", PFET)):
        members = [i for i in instances if i.model == model]
        kept = [group for group in groups if group[0].model == model]
        if not members:
            choices[kind] = [None]
            continue
        regions = {}
        for limit in _limits(build_chains(members, kept)):
            chains = build_chains(members, kept, limit)
            if max(chain.span for chain in chains) > limit + 1e-9:
                continue
            for order, side in itertools.product(ORDERS, SIDES):
                region = lay_region(kind, chains, limit, order, side)
                regions.setdefault((region.right, region.top), region)
        choices[kind] = list(regions.values())
    cap_options = [None]
    if caps_instances:
        cap_options = [Caps(caps_instances, columns) for columns in range(1, len(caps_instances) + 1)]
    found = []
    for n_region, p_region, caps in itertools.product(choices["n"], choices["p"], cap_options):
        for box, offsets, cap_at in _arrangements(n_region, p_region, caps):
            found.append((round(_area(box), 3), _aspect(box), len(found), (n_region, p_region, caps, box, offsets, cap_at)))
    # the squarest of the boxes within SLACK of the least, for the floorplan's two rows
    least = min(item[0] for item in found)
    return min((item for item in found if item[0] <= least * (1 + SLACK)), key=lambda item: item[1:3])[3]


def _aspect(box):
    width, height = box[2] - box[0], box[3] - box[1]
    return round(max(width / height, height / width), 3)


def _body_net(instances, model, ports, what):
    bodies = {instance.nets["b"] for instance in instances if instance.model == model}
    if len(bodies) > 1:
        raise ValueError(f"{what} bodies on several nets ({', '.join(sorted(bodies))}), one tap ring only")
    net = bodies.pop() if bodies else None
    if net is not None and net not in ports:
        raise ValueError(f"{what} body net {net} is not a port")
    return net


def _current_order(instances, ports):
    """Devices in the drain-source path of a signal port first, nearest first."""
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


SUPPLIES = ("VDD", "VSS")


def output_devices(instances, ports):
    """Names of the transistors that carry the load current or a copy of it: those in the drain-source
    path of an output port, those that share the gate of such a device with its source on a supply,
    and the paths of these in turn. The drain of a diode is a bias line, which is neither an output port
    nor a gate that makes a copy."""
    transistors = [instance for instance in instances if instance.model in (NFET, PFET)]
    diodes = {instance.nets["d"] for instance in transistors if instance.nets["d"] == instance.nets["g"]}
    nets = {port for port in ports if port not in SUPPLIES and port not in diodes}
    found = set()
    changed = True
    while changed:
        changed = False
        gates = {instance.nets["g"] for instance in transistors
                 if instance.name in found and instance.nets["s"] in SUPPLIES} - diodes
        for instance in transistors:
            if instance.name in found:
                continue
            ends = {instance.nets["d"], instance.nets["s"]}
            if ends & nets or (instance.nets["s"] in SUPPLIES and instance.nets["g"] in gates):
                found.add(instance.name)
                nets |= ends - set(SUPPLIES)
                changed = True
    return found


def tail_nets(groups, ports):
    """The common source of each matched group off the supplies and ports, with the group's devices."""
    tails = {}
    for group in groups:
        sources = {instance.nets["s"] for instance in group}
        if len(sources) == 1 and not sources & set(ports):
            tails[sources.pop()] = {instance.name for instance in group}
    return tails


def _tail_first(pins, tails):
    """Pins with the middle strip of each tail's own devices first, so that the tail device joins
    the pair there and its current reaches both halves alike."""
    middle = {}
    for net, devices in tails.items():
        strips = [pin for pin in pins if pin.net == net and pin.current and set(pin.devices) <= devices]
        if strips:
            xs = sorted(pin.nodes[0][0] for pin in strips)
            centre = (xs[0] + xs[-1]) / 2
            middle[net] = id(min(strips, key=lambda pin: (abs(pin.nodes[0][0] - centre), pin.nodes[0])))
    return sorted(pins, key=lambda pin: 0 if id(pin) in middle.values() else 1)


def quiet_pins(pins, ports, loud, split=True):
    """Pins joined to their port apart from the rest of the net. On a signal port that carries current
    these are its gates (the Kelvin sense of X and IB). On a supply they are every pin but the strips
    of the output devices, so that the load current drops on a strap of its own and never where the
    tap ring, inputs, tails, folded sources and bias sense the supply."""
    ringed = {pin.net for pin in pins if pin.ring}
    carrying = {pin.net for pin in pins if pin.current}
    quiet = []
    for pin in pins:
        if pin.net not in ports or pin.net not in carrying:
            continue
        if pin.net not in ringed:
            if not pin.current:
                quiet.append(pin)
        elif split and pin.net in SUPPLIES and not any(device in loud for device in pin.devices):
            quiet.append(pin)
    # a supply that feeds no output device keeps all its pins together
    count = {}
    for pin in pins:
        count[pin.net] = count.get(pin.net, 0) + 1
    for pin in quiet:
        count[pin.net] -= 1
    return [pin for pin in quiet if count[pin.net] > 0]


def _draw_region(drawing, region, dx, dy, net):
    """Chains, the tap ring with its strips, implants and the thick-oxide n marker of one region."""
    pins = []
    for chain, x, y in region.placements:
        pins += chain.draw(drawing, round(dx + x, 3), round(dy + y, 3))
    strips = [round(dy + y, 3) for y in region.strips]
    tap = "p" if region.kind == "n" else "n"
    ring = primitives.tap_ring(drawing, tap, dx, dy, round(dx + region.right, 3), round(dy + region.top, 3), net, strips)
    pins.append(ring)

    # implants between the taps, abutting the taps' own
    inset = primitives.TAP_WIDTH / 2 + primitives.TAP_IMPLANT
    stops = [dy] + strips + [round(dy + region.top, 3)]
    implant = "nsdm" if region.kind == "n" else "psdm"
    for (low, high), band in zip(zip(stops, stops[1:]), region.bands):
        drawing.rect(implant, dx + inset, low + inset, dx + region.right - inset, high - inset)
        if region.kind == "n" and band:
            margin = RULES["hvntm.3"]
            x0 = min(x - primitives.DIFF_END for _, x, _ in band)
            x1 = max(x + chain.span + primitives.DIFF_END for chain, x, _ in band)
            y0 = min(y for _, _, y in band)
            y1 = max(y + chain.width for chain, _, y in band)
            drawing.rect("hvntm", dx + x0 - margin, dy + y0 - margin, dx + x1 + margin, dy + y1 + margin)
    if region.kind == "p":
        well = primitives.TAP_WIDTH / 2 + primitives.WELL_ENCLOSURE
        drawing.rect("nwell", dx - well, dy - well, dx + region.right + well, dy + region.top + well)
    return pins


def _fill_holes(router, owner, limit=6):
    """Fill small empty pockets that one net closes on a layer, which would be metal holes under met1.7."""
    nx, ny = router.nx, router.ny
    for layer in (M1, M2):
        grid = owner[layer]
        seen = bytearray(nx * ny)
        for start in range(nx * ny):
            if grid[start] != -1 or seen[start]:
                continue
            pocket = [start]
            seen[start] = 1
            bounding = set()
            open_edge = False
            index = 0
            while index < len(pocket):
                node = pocket[index]
                index += 1
                j, i = divmod(node, nx)
                if i in (0, nx - 1) or j in (0, ny - 1):
                    open_edge = True
                for other in (node - 1 if i > 0 else -1, node + 1 if i < nx - 1 else -1,
                              node - nx if j > 0 else -1, node + nx if j < ny - 1 else -1):
                    if other < 0:
                        continue
                    if grid[other] == -1:
                        if not seen[other]:
                            seen[other] = 1
                            pocket.append(other)
                    else:
                        bounding.add(grid[other])
            if not open_edge and len(bounding) == 1 and len(pocket) <= limit:
                net = bounding.pop()
                for node in pocket:
                    grid[node] = net


def _reinforce(router, result, pins):
    """Run each source or drain strip's own met1 along it as far as other nets allow, so that the
    current of a tall finger does not flow the length of its local interconnect."""
    for number, nodes in pins:
        if len(nodes) < 3 or len({node % router.nx for node in nodes}) != 1:
            continue
        column = sorted(nodes)
        kept = {other for node in router.kept for other in router._neighbourhood(node)}
        column = [node for node in column if node not in kept]
        owned = [index for index, node in enumerate(column) if result.owner[M1][node] == number]
        if not owned:
            continue
        for step in (1, -1):
            index = owned[-1] if step == 1 else owned[0]
            while 0 <= index + step < len(column):
                node = column[index + step]
                if result.owner[M1][node] != -1 or router.near[M1][node] not in (-1, number):
                    break
                router._take(M1, node, number)
                index += step


def _widen(router, result, numbers):
    """Grow the given nets by one node on met1 and met2 wherever no other net is near, and put vias
    wherever both layers of a net overlap, so that the supply currents see less resistance."""
    nx = router.nx
    sensing = router.kept
    kept = {other for node in sensing for other in router._neighbourhood(node)}
    for number in numbers:
        for layer in (M1, M2):
            owner = result.owner[layer]
            edge = set()
            for node, mine in enumerate(owner):
                if mine != number:
                    continue
                j, i = divmod(node, nx)
                for other in (node - 1 if i > 0 else -1, node + 1 if i < nx - 1 else -1,
                              node - nx if j > 0 else -1, node + nx if j < router.ny - 1 else -1):
                    if other >= 0 and owner[other] == -1:
                        edge.add(other)
            for node in sorted(edge - kept):
                if owner[node] == -1 and router.near[layer][node] in (-1, number):
                    router._take(layer, node, number)
    counts = [0] * router.size
    for node in result.vias:
        for other in router._neighbourhood(node):
            counts[other] += 1
    # a sense path that crosses its own net on the other layer must stay apart there
    for number in numbers:
        for node in range(router.size):
            if (result.owner[M1][node] == number and result.owner[M2][node] == number
                    and node not in result.vias and counts[node] == 0 and node not in sensing):
                result.vias[node] = number
                for other in router._neighbourhood(node):
                    counts[other] += 1


def _join_corners(router, result):
    """Two squares of one net that touch only at a corner leave a neck under m1.1 or m2.1: fill one of
    the two nodes beside them, or refuse the cell."""
    nx, ny = router.nx, router.ny
    changed = True
    while changed:
        changed = False
        for layer in (M1, M2):
            owner = result.owner[layer]
            for node in range(router.size):
                number = owner[node]
                if number < 0:
                    continue
                j, i = divmod(node, nx)
                for step in (-1, 1):
                    if not (0 <= i + step < nx and j + 1 < ny):
                        continue
                    beside = (node + step, node + nx)
                    if owner[node + nx + step] != number or any(owner[other] == number for other in beside):
                        continue
                    for other in beside:
                        if owner[other] == -1 and router.near[layer][other] in (-1, number):
                            router._take(layer, other, number)
                            changed = True
                            break
                    else:
                        x, y = router.point(node)
                        raise ValueError(f"{router.nets[number].name} touches itself at a corner near ({x}, {y})")


def _extra_mcons(router, result, pins):
    """More mcons wherever a pin's own met1 already lies on it, for less contact resistance."""
    counts = [0] * router.size
    for node in result.mcons:
        for other in router._neighbourhood(node):
            counts[other] += 1
    sensed = {node for net in router.nets for pin in net.sense for node in pin}
    for number, nodes in pins:
        for node in nodes:
            # sense metal reaches sense pins only, and the rest of the net never reaches them
            if ((M1, node) in router.sense_metal) != (node in sensed):
                continue
            if result.owner[M1][node] == number and node not in result.mcons and counts[node] == 0:
                result.mcons[node] = number
                for other in router._neighbourhood(node):
                    counts[other] += 1


class Pieces:
    """Union-find over drawn items: squares of metal, pins and ports."""

    def __init__(self):
        self.parent = {}

    def find(self, item):
        while self.parent.setdefault(item, item) != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def split_nets(router, result):
    """Names of the nets whose pins, landings and port do not meet in one piece of drawn metal."""
    pieces_of = Pieces()
    find, join = pieces_of.find, pieces_of.join

    for layer in (M1, M2):
        owner = result.owner[layer]
        for node, number in enumerate(owner):
            if number < 0:
                continue
            j, i = divmod(node, router.nx)
            for other in (node + 1 if i < router.nx - 1 else -1, node + router.nx if j < router.ny - 1 else -1):
                if other >= 0 and owner[other] == number:
                    join((layer, node), (layer, other))
    for node, number in result.vias.items():
        if result.owner[M1][node] == number and result.owner[M2][node] == number:
            join((M1, node), (M2, node))
    split = []
    for number, net in enumerate(router.nets):
        pins = net.pins + net.sense + net.feeds
        for index, pin in enumerate(pins):
            for node in pin:
                if result.mcons.get(node) == number and result.owner[M1][node] == number:
                    join(("pin", number, index), (M1, node))
        pieces = {find(("pin", number, index)) for index in range(len(pins))}
        pieces |= {find((M2, group[0])) for group in net.landings}
        if net.port:
            port = result.ports.get(net.name)
            pieces.add(find((M2, router.index(*port))) if port else None)
        if len(pieces) > 1:
            split.append(net.name)
    return split


def kelvin_breaks(router, result):
    """Names of the nets whose sense paths and sense pins meet the rest of the net in drawn metal
    or by a cut anywhere outside the zone around the port."""
    broken = []
    for number, net in enumerate(router.nets):
        if not (net.port and net.sense) or net.name not in result.ports:
            continue
        zone = router.port_zone(router.index(*result.ports[net.name]))
        pieces_of = Pieces()
        find, join = pieces_of.find, pieces_of.join

        # squares one step apart overlap, diagonal ones included
        metal = {(layer, node) for layer in (M1, M2) for node, owner in enumerate(result.owner[layer])
                 if owner == number and node not in zone}
        for layer, node in metal:
            for other in router._neighbourhood(node):
                if (layer, other) in metal:
                    join((layer, node), (layer, other))
        for node, owner in result.vias.items():
            if owner == number and (M1, node) in metal and (M2, node) in metal:
                join((M1, node), (M2, node))
        kinds = [("sense", pin) for pin in net.sense] + [("rest", pin) for pin in net.pins]
        for index, (_, pin) in enumerate(kinds):
            for node in pin:
                if result.mcons.get(node) == number and (M1, node) in metal:
                    join(("pin", index), (M1, node))
        sensing = {find(("pin", index)) for index, (kind, _) in enumerate(kinds) if kind == "sense"}
        sensing |= {find(item) for item in router.sense_metal & metal}
        rest = {find(("pin", index)) for index, (kind, _) in enumerate(kinds) if kind == "rest"}
        rest |= {find(item) for item in metal - router.sense_metal}
        rest |= {find((M2, node)) for group in net.landings for node in group if (M2, node) in metal}
        if sensing & rest:
            broken.append(net.name)
    return broken


def draw_cell(ports, instances, name, groups=()):
    """One flat cell: n and p regions in their rings, the capacitors at one end, met1 and met2 routing,
    and every port labelled on met2 at the top or bottom edge."""
    substrate = _body_net(instances, NFET, ports, "NMOS")
    well = _body_net(instances, PFET, ports, "PMOS")
    if substrate is None:
        substrate = "VSS" if "VSS" in ports else None
    for instance in instances:
        if instance.model not in (NFET, PFET, MIM):
            raise ValueError(f"{instance.name}: no layout for {instance.model}")
        if instance.m != 1:
            raise ValueError(f"{instance.name}: m={instance.m} cannot be drawn, use nf or more instances")
    ordered = _current_order(instances, ports)
    caps = [instance for instance in instances if instance.model == MIM]
    n_region, p_region, cap_block, box, offsets, cap_at = plan(ordered, groups, caps)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    drawing = primitives.Drawing(name)
    library.add(drawing.cell)

    # devices, taps and wells
    pins = []
    if n_region is not None:
        if substrate is None:
            raise ValueError("no substrate port for the p-tap ring")
        pins += _draw_region(drawing, n_region, *offsets["n"], substrate)
    if p_region is not None:
        pins += _draw_region(drawing, p_region, *offsets["p"], well)
    landings = {}
    if cap_block is not None:
        for instance, (x, y) in zip(cap_block.instances, cap_block.positions):
            found = primitives.mim(drawing, round(cap_at[0] + x, 3), round(cap_at[1] + y, 3), instance.w, instance.l,
                             instance.nets["top"], instance.nets["bot"])
            for net, nodes in found:
                landings.setdefault(net, []).append(nodes)
    drawing.rect("hvi", *box)

    # routing grid inside the box
    half = primitives.SQUARE / 2
    x0 = primitives.to_pitch(box[0] + half)
    y0 = primitives.to_pitch(box[1] + half)
    nx = int(math.floor((box[2] - half - x0) / primitives.PITCH + 1e-6)) + 1
    ny = int(math.floor((box[3] - half - y0) / primitives.PITCH + 1e-6)) + 1
    # a cell too crowded for separate supply straps is routed with each supply whole
    loud = output_devices(instances, ports)
    tails = tail_nets(groups, ports)
    for split in (True, False):
        router = Router(x0, y0, nx, ny)
        nets = {}
        quiet = {id(pin) for pin in quiet_pins(pins, ports, loud, split)}
        for pin in _tail_first(_current_first(pins, quiet), tails):
            net = nets.setdefault(pin.net, Net(pin.net))
            nodes = [router.index(x, y) for x, y in pin.nodes]
            if id(pin) in quiet:
                net.sense.append(nodes)
            elif pin.net in tails and not set(pin.devices) <= tails[pin.net]:
                net.feeds.append(nodes)
            else:
                net.pins.append(nodes)
        for net, pairs in landings.items():
            for nodes in pairs:
                nets.setdefault(net, Net(net)).landings.append([router.index(x, y) for x, y in nodes])
        for port in ports:
            if port not in nets:
                raise ValueError(f"port {port} connects to no device")
            nets[port].port = True
            nets[port].toward = _edge_node(router, _middle([pin for pin in pins if pin.net == port
                                                            and id(pin) not in quiet]))
        numbers = {}
        for net in nets.values():
            numbers[net.name] = len(router.nets)
            router.add(net)
        try:
            result = router.route()
            break
        except RoutingError as error:
            if not split:
                raise ValueError(f"routing: {error}") from None
    broken = split_nets(router, result)
    if broken:
        raise ValueError(f"routing left {', '.join(broken)} in pieces")
    indexed = [(numbers[pin.net], [router.index(x, y) for x, y in pin.nodes]) for pin in pins]
    _reinforce(router, result, indexed)
    # signal ports stay narrow: metal added on X is capacitance that the conveyor copies to Z
    supplies = {net for net in (substrate, well) if net in ports and net in numbers}
    _widen(router, result, sorted(numbers[net] for net in supplies))
    _fill_holes(router, result.owner)
    _join_corners(router, result)
    _extra_mcons(router, result, indexed)
    broken = kelvin_breaks(router, result)
    if broken:
        raise ValueError(f"sense paths of {', '.join(broken)} meet the net away from its port")

    # metal
    for layer, metal in ((M1, "met1"), (M2, "met2")):
        for node, owner in enumerate(result.owner[layer]):
            if owner >= 0:
                x, y = router.point(node)
                drawing.square(metal, x, y, primitives.SQUARE)
    for node in result.mcons:
        x, y = router.point(node)
        drawing.square("mcon", x, y, RULES["ct.1"])
    for node in result.vias:
        x, y = router.point(node)
        drawing.square("via", x, y, RULES["via.1a"])

    # port labels on met2 at the cell edge
    last_x = round(router.x0 + (router.nx - 1) * primitives.PITCH, 3)
    last_y = round(router.y0 + (router.ny - 1) * primitives.PITCH, 3)
    for port in ports:
        x, y = result.ports[port]
        if abs(y - router.y0) < 1e-6:
            drawing.rect("met2", x - half, box[1], x + half, y)
            drawing.label("met2.label", port, x, box[1] + half)
        elif abs(y - last_y) < 1e-6:
            drawing.rect("met2", x - half, y, x + half, box[3])
            drawing.label("met2.label", port, x, box[3] - half)
        elif abs(x - router.x0) < 1e-6:
            drawing.rect("met2", box[0], y - half, x, y + half)
            drawing.label("met2.label", port, box[0] + half, y)
        else:
            drawing.rect("met2", x, y - half, box[2], y + half)
            drawing.label("met2.label", port, box[2] - half, y)
    return library


def _middle(pins):
    """Middle of the source and drain strips among the pins, or of all of them where there are none."""
    chosen = [pin for pin in pins if pin.current] or pins
    nodes = [node for pin in chosen for node in pin.nodes]
    return (sum(x for x, _ in nodes) / len(nodes), sum(y for _, y in nodes) / len(nodes))


def _edge_node(router, point):
    """The grid node on the nearest edge of the grid to a point."""
    i = min(max(round((point[0] - router.x0) / primitives.PITCH), 0), router.nx - 1)
    j = min(max(round((point[1] - router.y0) / primitives.PITCH), 0), router.ny - 1)
    sides = {"left": i, "right": router.nx - 1 - i, "bottom": j, "top": router.ny - 1 - j}
    side = min(sides, key=lambda name: (sides[name], name))
    i = {"left": 0, "right": router.nx - 1}.get(side, i)
    j = {"bottom": 0, "top": router.ny - 1}.get(side, j)
    return j * router.nx + i


def _current_first(pins, quiet=frozenset()):
    """Pins of each net with its source and drain strips first, nearest the middle of them first,
    so that a port leaves from where the net's current flows. Quiet pins (given by id) take no part
    in the middle."""
    middle = {}
    for pin in pins:
        if pin.current and id(pin) not in quiet:
            middle.setdefault(pin.net, []).extend(pin.nodes)
    for net, nodes in middle.items():
        middle[net] = (sum(x for x, _ in nodes) / len(nodes), sum(y for _, y in nodes) / len(nodes))

    def key(pin):
        if pin.net not in middle:
            return (1, 0.0)
        cx, cy = middle[pin.net]
        return (0 if pin.current else 1, min(abs(x - cx) + abs(y - cy) for x, y in pin.nodes))

    return sorted(pins, key=key)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m samplechain.layout.cell NETLIST SUBCKT OUT.gds", file=sys.stderr)
        return 2
    netlist, name, out = argv
    try:
        ports, instances, lines = _read(netlist, name)
        library = draw_cell(ports, instances, name, matched_groups(instances, lines))
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(out)
    except (ValueError, OSError) as error:
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"cell: {message}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
