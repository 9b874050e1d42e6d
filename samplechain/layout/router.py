import heapq
from dataclasses import dataclass, field

from samplechain.layout.primitives import PITCH

M1, M2 = 0, 1
LAYER_NAMES = ("met1", "met2")

# costs in tenths of a grid step
STEP = 10
ACROSS = 20
VIA = 30
MCON = 20
CROWD = 15
# a trial route may cross other nets at this price; the nets it crosses are torn up
TRESPASS = 400
HISTORY = 40
FREE, MIXED = -1, -2
# the state that every edge node of a port search leads to
SINK = -3


class RoutingError(ValueError):
    pass


@dataclass
class Net:
    name: str
    pins: list = field(default_factory=list)
    landings: list = field(default_factory=list)
    port: bool = False
    # node nearest which the port should sit on the edge
    toward: int = None
    # pins that carry no current, joined to the port apart from the rest (Kelvin)
    sense: list = field(default_factory=list)
    # pins that feed the rest, joined only at the first pin so that their current reaches the others alike
    feeds: list = field(default_factory=list)


@dataclass
class Result:
    owner: list
    mcons: dict
    vias: dict
    ports: dict


class Router:
    """Grid router on met1 (vertical first, along the source and drain strips) and met2 (horizontal first),
    entering pins of local interconnect by mcon. A net that finds no way tears up the nets in its way, which are routed again after it."""

    def __init__(self, x0, y0, nx, ny):
        self.x0, self.y0, self.nx, self.ny = x0, y0, nx, ny
        self.size = nx * ny
        self.nets = []

    def index(self, x, y):
        i = round((x - self.x0) / PITCH)
        j = round((y - self.y0) / PITCH)
        if abs(self.x0 + i * PITCH - x) > 1e-6 or abs(self.y0 + j * PITCH - y) > 1e-6:
            raise RoutingError(f"point ({x}, {y}) is off the routing grid")
        if not (0 <= i < self.nx and 0 <= j < self.ny):
            raise RoutingError(f"point ({x}, {y}) is outside the routing grid")
        return j * self.nx + i

    def point(self, node):
        j, i = divmod(node % self.size, self.nx)
        return (round(self.x0 + i * PITCH, 3), round(self.y0 + j * PITCH, 3))

    def add(self, net):
        self.nets.append(net)

    def route(self, limit=200):
        self._setup()
        queue = sorted(range(len(self.nets)), key=self._span)
        tears = 0
        while queue:
            number = queue.pop(0)
            if self._route_net(number):
                continue
            self._tear(number)
            crossed = self._route_net(number, trial=True)
            if crossed is None:
                raise RoutingError(f"no route for {self.nets[number].name} even across other nets")
            tears += 1
            if tears > limit:
                raise RoutingError(f"no route for {self.nets[number].name} after tearing up {limit} nets")
            for other in sorted(crossed):
                self._tear(other)
            if not self._route_net(number):
                self._tear(number)
                queue.insert(0, number)
            queue += [other for other in sorted(crossed) if other not in queue]
        return Result(owner=self.owner, mcons=dict(self.mcons), vias=dict(self.vias), ports=dict(self.ports))

    def _span(self, number):
        net = self.nets[number]
        nodes = [node for group in net.pins + net.sense + net.feeds + net.landings for node in group]
        if not nodes:
            return (0, number)
        xs = [node % self.nx for node in nodes]
        ys = [node // self.nx for node in nodes]
        return (max(xs) - min(xs) + max(ys) - min(ys), number)

    def _setup(self):
        size = self.size
        self.owner = [[FREE] * size, [FREE] * size]
        self.near = [[FREE] * size, [FREE] * size]
        self.history = [[0] * size, [0] * size]
        self.mcon_count = [0] * size
        self.via_count = [0] * size
        self.mcons = {}
        self.vias = {}
        self.ports = {}
        self.li_net = {}
        self.access = [FREE] * size
        self.used = [set() for _ in self.nets]
        # metal of sense paths by layer, whose nodes nothing may later widen into
        self.sense_metal = set()
        self.fixed = set()
        for number, net in enumerate(self.nets):
            for index, pin in enumerate(net.pins + net.sense + net.feeds):
                for node in pin:
                    if node in self.li_net and self.li_net[node] != number:
                        raise RoutingError(f"pins of {net.name} and {self.nets[self.li_net[node]].name} share a node")
                    self.li_net[node] = number
                    self.access[node] = number if self.access[node] in (FREE, number) else MIXED
            for group in net.landings:
                for node in group:
                    self._take(M2, node, number)
                    self.fixed.add((M2, node))
        self.pinned = [list(self.near[M1]), list(self.near[M2])]

    @property
    def kept(self):
        return {node for _, node in self.sense_metal}

    def _neighbourhood(self, node):
        j, i = divmod(node, self.nx)
        for dj in (-1, 0, 1):
            jj = j + dj
            if 0 <= jj < self.ny:
                for di in (-1, 0, 1):
                    ii = i + di
                    if 0 <= ii < self.nx:
                        yield jj * self.nx + ii

    def _take(self, layer, node, number):
        if self.owner[layer][node] == number:
            return
        if self.owner[layer][node] != FREE or self.near[layer][node] not in (FREE, number):
            raise RoutingError(f"node {self.point(node)} on {LAYER_NAMES[layer]} is taken twice")
        self.owner[layer][node] = number
        self.used[number].add(("metal", layer, node))
        near = self.near[layer]
        for other in self._neighbourhood(node):
            near[other] = number if near[other] in (FREE, number) else MIXED

    def _cut(self, kind, node, number):
        counts, cuts = (self.mcon_count, self.mcons) if kind == "mcon" else (self.via_count, self.vias)
        if node in cuts:
            return
        cuts[node] = number
        self.used[number].add((kind, 0, node))
        for other in self._neighbourhood(node):
            counts[other] += 1

    def _tear(self, number):
        """Take a net's route away, all but its landings."""
        touched = {M1: set(), M2: set()}
        for kind, layer, node in self.used[number]:
            if kind == "metal":
                if (layer, node) in self.fixed:
                    continue
                self.owner[layer][node] = FREE
                touched[layer].update(self._neighbourhood(node))
            else:
                counts, cuts = (self.mcon_count, self.mcons) if kind == "mcon" else (self.via_count, self.vias)
                del cuts[node]
                for other in self._neighbourhood(node):
                    counts[other] -= 1
        self.sense_metal -= {(layer, node) for kind, layer, node in self.used[number] if kind == "metal"}
        self.used[number] = {item for item in self.used[number] if item[0] == "metal" and (item[1], item[2]) in self.fixed}
        self.ports.pop(self.nets[number].name, None)
        for layer, nodes in touched.items():
            owner, near = self.owner[layer], self.near[layer]
            for node in nodes:
                found = FREE
                for other in self._neighbourhood(node):
                    mine = owner[other]
                    if mine != FREE:
                        found = mine if found in (FREE, mine) else MIXED
                near[node] = found

    def _route_net(self, number, trial=False):
        """Route one net; a trial crosses other nets and gives back the nets it crossed, committing nothing."""
        net = self.nets[number]
        kelvin = net.port and net.sense and not trial
        groups = [{2 * self.size + node for node in pin} for pin in net.pins]
        groups += [{self.size + node for node in group} for group in net.landings]
        if not kelvin:
            groups += [{2 * self.size + node for node in pin} for pin in net.sense]
        if trial:
            groups += [{2 * self.size + node for node in pin} for pin in net.feeds]
        crossed = set()
        tree = set(groups.pop(0)) if groups else set()
        first = True
        clear = ()
        # the port leaves from the first pin, which the caller puts where the net's current is
        if net.port and tree:
            path = self._search(number, tree, None, None, trial)
            if path is None:
                return None if trial else False
            self._settle(number, path, trial, crossed)
            if not trial:
                self.ports[net.name] = self.point(path[-1])
            tree = set(path)
            first = False
            if kelvin:
                # the rest of the net joins the port path short of the port, so that only the
                # port's own current flows where the sense paths meet it
                clear = {layer * self.size + node for node in self.port_zone(path[-1] - self.size, 3)
                         for layer in (M1, M2)}
                tree -= clear
        while groups:
            targets = {}
            for index, group in enumerate(groups):
                for state in group:
                    targets[state] = index
            path = self._search(number, tree, targets, [self._box(group) for group in groups], trial, avoid=clear)
            if path is None:
                return None if trial else False
            group = groups.pop(targets[path[-1]])
            self._settle(number, path, trial, crossed)
            # a pin is entered once: later paths leave from metal, so no current runs along local interconnect
            if first:
                tree = {state for state in tree if state < 2 * self.size}
                first = False
            tree |= set(path) | {state for state in group if state < 2 * self.size}
        if kelvin:
            return self._sense(number, tree)
        if net.feeds and not trial:
            return self._feed(number)
        return crossed if trial else True

    def _feed(self, number):
        """Join each feed pin to the first pin of the net by a path clear of the rest of the net."""
        net = self.nets[number]
        hub = net.pins[0]
        close = {other for node in hub for other in self._neighbourhood(node)}
        own = {2 * self.size + node for node in hub}
        own |= {node for node in hub if self.owner[M1][node] == number}
        return self._join_apart(number, net.feeds, own, self._clear_of(number, close))

    def _clear_of(self, number, close):
        """Grid states beside the net's metal, outside close, that a path kept apart from the net avoids."""
        avoid = set()
        for kind, layer, node in self.used[number]:
            if kind == "metal":
                avoid |= {layer * self.size + other for other in self._neighbourhood(node) if other not in close}
        return avoid

    def _join_apart(self, number, pins, own, avoid, sense=False):
        """Join each pin to own by a path of its own that avoids the given states; False where one has none."""
        for pin in pins:
            group = {2 * self.size + node for node in pin}
            path = self._search(number, own, dict.fromkeys(group, 0), [self._box(group)], avoid=avoid)
            if path is None:
                return False
            own |= set(path)
            if sense:
                self.sense_metal |= {divmod(state, self.size) for state in path if state < 2 * self.size}
            self._commit(number, path)
        return True

    def port_zone(self, port, reach=1):
        """Grid nodes within reach steps of a port node, where a sense path may meet its net."""
        zone = {port}
        for _ in range(reach):
            zone = {far for near in zone for far in self._neighbourhood(near)}
        return zone

    def _sense(self, number, tree):
        """Join each sense pin to the port node by a path of its own, clear of the rest of the net,
        so that no current flows between the port and the point the pins sense. A pin without
        such a path fails the net, which is then torn up and routed again."""
        net = self.nets[number]
        port = self.index(*self.ports[net.name])
        own = {self.size + port}
        return self._join_apart(number, net.sense, own, self._clear_of(number, self.port_zone(port)), sense=True)

    def _settle(self, number, path, trial, crossed):
        if not trial:
            self._commit(number, path)
            return
        for state in path:
            if state < 2 * self.size:
                layer, node = divmod(state, self.size)
                history = self.history[layer]
                for other in self._neighbourhood(node):
                    owner = self.owner[layer][other]
                    if owner not in (FREE, number):
                        crossed.add(owner)
                        history[other] += HISTORY

    def _box(self, group):
        nodes = [state % self.size for state in group]
        xs = [node % self.nx for node in nodes]
        ys = [node // self.nx for node in nodes]
        return (min(xs), min(ys), max(xs), max(ys))

    def _search(self, number, sources, targets, boxes, trial=False, avoid=()):
        """A* from every state of the tree to the nearest target state, or to a port row when targets is None."""
        nx, ny, size = self.nx, self.ny, self.size
        li_base = 2 * size
        near = self.near
        history = self.history
        access = self.access
        li_net = self.li_net
        mcon_count, via_count, mcons, vias = self.mcon_count, self.via_count, self.mcons, self.vias
        last_column, last_row = nx - 1, ny - 1
        pinned = self.pinned

        toward = self.nets[number].toward
        if targets is None:
            aim_row, aim_column = divmod(toward, nx) if toward is not None else (None, None)

            def estimate(i, j):
                edge = min(i, last_column - i, j, last_row - j)
                if aim_row is None:
                    return STEP * edge
                return STEP * max(edge, abs(i - aim_column) + abs(j - aim_row))
        else:
            def estimate(i, j):
                best = None
                for x0, y0, x1, y1 in boxes:
                    d = (x0 - i if i < x0 else i - x1 if i > x1 else 0) + (y0 - j if j < y0 else j - y1 if j > y1 else 0)
                    if best is None or d < best:
                        best = d
                return STEP * best

        def price(layer, node):
            """Extra cost of standing on a node, None where the net may not go."""
            n = near[layer][node]
            extra = history[layer][node]
            if avoid and layer * size + node in avoid:
                return None
            if n != FREE and n != number:
                if not trial or pinned[layer][node] not in (FREE, number):
                    return None
                extra += TRESPASS
            return extra

        cost = {}
        previous = {}
        heap = []
        for state in sources:
            cost[state] = 0
            previous[state] = None
            node = state % size
            j, i = divmod(node, nx)
            heap.append((estimate(i, j), 0, state))
        heapq.heapify(heap)
        while heap:
            _, g, state = heapq.heappop(heap)
            if g > cost.get(state, g):
                continue
            if targets is not None:
                if state in targets and previous[state] is not None:
                    return self._path(previous, state)
            elif state == SINK:
                return self._path(previous, previous[SINK])
            elif size <= state < li_base:
                j, i = divmod(state - size, nx)
                if i in (0, last_column) or j in (0, last_row):
                    # the edge is reached; the port's cost grows with its distance from where it should sit
                    extra = 0 if aim_row is None else STEP * (abs(i - aim_column) + abs(j - aim_row))
                    if g + extra < cost.get(SINK, 1 << 60):
                        cost[SINK] = g + extra
                        previous[SINK] = state
                        heapq.heappush(heap, (g + extra, g + extra, SINK))
            node = state % size
            j, i = divmod(node, nx)
            moves = []
            if state >= li_base:
                if mcons.get(node) == number or mcon_count[node] == 0 or trial:
                    moves.append((node, MCON))
            else:
                layer = 0 if state < size else 1
                base = layer * size
                horizontal = ACROSS if layer == M1 else STEP
                vertical = STEP if layer == M1 else ACROSS
                if i > 0:
                    moves.append((base + node - 1, horizontal))
                if i < nx - 1:
                    moves.append((base + node + 1, horizontal))
                if j > 0:
                    moves.append((base + node - nx, vertical))
                if j < ny - 1:
                    moves.append((base + node + nx, vertical))
                if vias.get(node) == number or via_count[node] == 0 or trial:
                    moves.append(((1 - layer) * size + node, VIA))
                if layer == M1 and li_net.get(node) == number and (
                        mcons.get(node) == number or mcon_count[node] == 0 or trial):
                    moves.append((li_base + node, MCON))
            for target, step in moves:
                if target < li_base:
                    layer, other = divmod(target, size)
                    extra = price(layer, other)
                    if extra is None:
                        continue
                    step += extra
                    if layer == M1 and access[other] not in (FREE, number):
                        step += CROWD
                else:
                    other = target - li_base
                total = g + step
                if total < cost.get(target, 1 << 60):
                    cost[target] = total
                    previous[target] = state
                    row, column = divmod(other, nx)
                    heapq.heappush(heap, (total + estimate(column, row), total, target))
        return None

    def _path(self, previous, state):
        path = []
        while state is not None:
            path.append(state)
            state = previous[state]
        path.reverse()
        return path

    def _commit(self, number, path):
        size = self.size
        li_base = 2 * size
        for state, following in zip(path, path[1:] + [None]):
            if state < li_base:
                layer, node = divmod(state, size)
                self._take(layer, node, number)
            if following is None:
                continue
            a, b = sorted((state, following))
            if b >= li_base and a < size and b - li_base == a:
                self._cut("mcon", a, number)
            elif a < size and size <= b < li_base and b - size == a:
                self._cut("via", a, number)
