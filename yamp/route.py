import heapq
from dataclasses import dataclass, field

import klayout.db as db

from yamp import kit
from yamp.terminal import Terminal


class RouteError(ValueError):
    """A route that can't be made, or input the router can't use."""


# LAYERS
STACK = ("Metal1", "Metal2", "Metal3", "Metal4")
METALS = STACK[1:]
HORIZONTAL = ("Metal2", "Metal4")
VIA_OF = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3"}
VIAS = tuple(VIA_OF.values())
PAIR_LAYERS = ("Metal2", "Metal3")

# COSTS
STEP = 1
VIA_COST = {"Via1": 2, "Via2": 2, "Via3": 6}
CROWD = 6  # crossing a landing of a net not yet routed
PENALTY = 1000  # taking another net's node, only when a failure is explained
FLANK = 40  # running beside a pair's crossing, on a track kept for its flank
LEG_TRIALS = 12  # pairs of crossing legs tried on one row before the row is given up
GRID = 5  # manufacturing grid, dbu


def _coordinate(index):
    return index * kit.PITCH_DBU


def _via(one, other):
    return VIA_OF.get((one, other)) or VIA_OF[(other, one)]


def _um(value):
    return f"{value * kit.DBU:g}"


def _at(node):
    return f"({_um(_coordinate(node[1]))}, {_um(_coordinate(node[2]))}) um"


def _box_text(box):
    return f"({_um(box.left)}, {_um(box.bottom)}; {_um(box.right)}, {_um(box.top)}) um"


def _along(node):
    layer, ix, iy = node
    if layer in HORIZONTAL:
        return (layer, ix - 1, iy), (layer, ix + 1, iy)
    return (layer, ix, iy - 1), (layer, ix, iy + 1)


def _path_shapes(path):
    metal = set(path)
    vias = {(_via(a[0], b[0]), a[1], a[2]) for a, b in zip(path, path[1:]) if a[0] != b[0]}
    return metal, vias


def _runs(layer, metal):
    """Stretches of neighbouring nodes on each track of a layer, as (first, last) index pairs."""
    nodes = [(ix, iy) for name, ix, iy in metal if name == layer]
    if layer in HORIZONTAL:
        nodes.sort(key=lambda node: (node[1], node[0]))
        step = (1, 0)
    else:
        nodes.sort()
        step = (0, 1)
    runs = []
    for ix, iy in nodes:
        if runs and runs[-1][1] == (ix - step[0], iy - step[1]):
            runs[-1][1] = (ix, iy)
        else:
            runs.append([(ix, iy), (ix, iy)])
    return [tuple(run) for run in runs]


def _left_half(k):
    """Nodes left of the axis at k / 2 pitches, and those on it."""
    def keep(node):
        return 2 * node[1] <= k
    return keep


def _ceil_to(value, grid):
    return -(-value // grid) * grid


class _Rules:
    """Wire and via geometry on the routing grid, from the kit's rule values."""

    def __init__(self):
        pitch = kit.PITCH_DBU
        width = kit.to_dbu(kit.rule("Mn_a"))
        self.space = kit.to_dbu(kit.rule("Mn_b"))
        self.half_width = width // 2
        self.via_half = {"Via1": kit.to_dbu(kit.rule("V1_a")) // 2,
                         "Via2": kit.to_dbu(kit.rule("Vn_a")) // 2,
                         "Via3": kit.to_dbu(kit.rule("Vn_a")) // 2}
        via_space = {"Via1": kit.to_dbu(kit.rule("V1_b")),
                     "Via2": kit.to_dbu(kit.rule("Vn_b")),
                     "Via3": kit.to_dbu(kit.rule("Vn_b"))}
        self.m1_enclosure = (kit.to_dbu(kit.rule("V1_c1")), kit.to_dbu(kit.rule("V1_c")))
        side = max(kit.to_dbu(kit.rule("Mn_c")), kit.to_dbu(kit.rule("Vn_c")))
        endcap = max(kit.to_dbu(kit.rule("Mn_c1")), kit.to_dbu(kit.rule("Vn_c1")))
        self.min_area = kit.rule("Mn_d")
        via_half = max(self.via_half.values())

        # A wire runs past its last node by the via endcap, or further where a
        # two-node piece would otherwise fall short of the minimum area.
        shortest = -(-round(self.min_area / kit.DBU ** 2) // width)
        two_node = -(-(shortest - pitch) // 2)
        self.end = _ceil_to(max(via_half + endcap, two_node), GRID)

        problems = []
        if self.half_width - via_half < side:
            problems.append("a wire does not enclose its via")
        if pitch - width < self.space:
            problems.append("wires on neighbouring tracks are too close")
        if pitch - 2 * via_half < max(via_space.values()):
            problems.append("vias on neighbouring nodes are too close")
        if 2 * pitch - 2 * self.end < self.space:
            problems.append("wire ends two nodes apart are too close")
        if problems:
            raise kit.KitError(f"the {pitch} dbu routing grid does not fit the kit's rules: "
                               + ", ".join(problems))

        # Half sizes around a node inside which another net's shape breaks the spacing
        horizontal = (self.end + self.space, self.half_width + self.space)
        self.keepout = {"Metal2": horizontal, "Metal4": horizontal,
                        "Metal3": horizontal[::-1]}
        for via, half in self.via_half.items():
            self.keepout[via] = (half + via_space[via], half + via_space[via])


@dataclass
class _Piece:
    metal: set = field(default_factory=set)
    vias: set = field(default_factory=set)

    def mirrored(self, mirror):
        return _Piece({mirror(node) for node in self.metal}, {mirror(via) for via in self.vias})


@dataclass(frozen=True)
class _Mirror:
    k: int  # twice the axis x, in pitches
    partner: str
    dy: int = 0  # track shift, for the second crossing of a pair

    def __call__(self, node):
        name, ix, iy = node
        return name, self.k - ix, iy + self.dy


@dataclass(frozen=True)
class _Group:
    layer: str
    box: db.Box  # bounding box of the merged terminal shape
    landings: tuple  # metal nodes where a route can join the group

    @property
    def via1(self):
        return self.layer == "Metal1"


class Router:
    def __init__(self, layout, cell, area):
        pitch = kit.PITCH_DBU
        if not isinstance(area, db.Box) or area.empty() or area.width() == 0 or area.height() == 0:
            raise RouteError(f"area must be a non-empty db.Box in database units, not {area!r}")
        if any(value % pitch for value in (area.left, area.bottom, area.right, area.top)):
            raise RouteError(f"area {_box_text(area)} is not aligned to the {_um(pitch)} um routing grid")
        if abs(layout.dbu - kit.DBU) > 1e-9:
            raise RouteError(f"layout dbu is {layout.dbu} um, the router draws in {kit.DBU} um")
        self._layout = layout
        self._cell = cell
        self._area = area
        self._columns = range(area.left // pitch, area.right // pitch + 1)
        self._rows = range(area.bottom // pitch, area.top // pitch + 1)
        self._rules = _Rules()
        self._terminals = {}
        self._obstacles = []
        self._frozen = False
        self._blocked = {}  # (layer, ix, iy) -> owners of shapes too close; None owns for every net
        self._groups = {}
        self._crowd = {}  # node -> unrouted nets that land on it or within two nodes along its track
        self._landing = {}  # landing node -> nets that land there
        self._metal1 = {}  # (ix, iy) -> nets whose Metal1 terminal covers the node
        self._owner = {}  # metal node -> routed net
        self._reserved = {}  # Metal2 node beside a pair's crossing -> the net whose flank it is, dear for others
        self._routes = {}  # net -> {piece name: _Piece}, in routing order
        self._failed = None
        self._written = False

    # INPUT

    def add_terminals(self, terminals):
        self._check_open("terminals")
        try:
            items = list(terminals)
        except TypeError:
            raise RouteError(f"terminals must be a list of Terminal, not {terminals!r}") from None
        for terminal in items:
            if not isinstance(terminal, Terminal):
                raise RouteError(f"terminals: {terminal!r} is not a yamp.terminal.Terminal")
            self._check_net(terminal.net, "terminal net")
            where = f"terminal of {terminal.net}"
            self._check_shape(terminal.layer, terminal.box, STACK, where)
            if not terminal.box.inside(self._area):
                raise RouteError(f"{where} on {terminal.layer} at {_box_text(terminal.box)} lies outside "
                                 f"the routing area {_box_text(self._area)}")
        for terminal in items:
            self._terminals.setdefault(terminal.net, []).append(terminal)

    def add_obstacle(self, layer_name, box, net=None):
        self._check_open("obstacles")
        if net is not None:
            self._check_net(net, "obstacle net")
        self._check_shape(layer_name, box, STACK + VIAS, "obstacle")
        self._obstacles.append((layer_name, box, net))

    def _check_open(self, what):
        if self._frozen:
            raise RouteError(f"{what} must be added before the first route")

    @staticmethod
    def _check_net(net, what):
        if not isinstance(net, str) or not net.strip():
            raise RouteError(f"{what} must be a non-empty string, not {net!r}")

    @staticmethod
    def _check_shape(layer, box, layers, where):
        if layer not in layers:
            raise RouteError(f"{where}: unknown layer {layer!r}; the router knows {', '.join(layers)}")
        if not isinstance(box, db.Box) or box.empty() or box.width() == 0 or box.height() == 0:
            raise RouteError(f"{where} on {layer}: box must be a non-empty db.Box, not {box!r}")

    @staticmethod
    def _check_layers(layers):
        try:
            layers = tuple(layers) if not isinstance(layers, str) else None
        except TypeError:
            layers = None
        if layers not in (METALS[:1], METALS[:2], METALS):
            raise RouteError(f"layers must be ('Metal2',), ('Metal2', 'Metal3') or "
                             f"('Metal2', 'Metal3', 'Metal4'), not {layers!r}")
        return layers

    # GRID STATE

    def _freeze(self):
        if self._frozen:
            return
        self._frozen = True
        shapes = [(terminal.layer, terminal.box, net)
                  for net in sorted(self._terminals) for terminal in self._terminals[net]]
        shapes += self._obstacles
        pitch = kit.PITCH_DBU
        for layer, box, owner in shapes:
            if layer != "Metal1":
                self._block(layer, box, owner)
                continue
            for ix in range(-(-box.left // pitch), box.right // pitch + 1):
                for iy in range(-(-box.bottom // pitch), box.top // pitch + 1):
                    self._metal1.setdefault((ix, iy), set()).add(owner)
        for net in sorted(self._terminals):
            try:
                self._groups[net] = self._find_groups(net, shapes)
            except RouteError as error:
                self._groups[net] = error
                continue
            # A landing needs a free node beside it, and that node a free neighbour
            # in turn, so a landing stays usable only while two nodes on each side are clear.
            for group in self._groups[net]:
                for node in group.landings:
                    self._landing.setdefault(node, set()).add(net)
                    layer, ix, iy = node
                    for offset in range(-2, 3):
                        spot = (layer, ix + offset, iy) if layer in HORIZONTAL else (layer, ix, iy + offset)
                        self._crowd.setdefault(spot, set()).add(net)

    def _block(self, layer, box, owner):
        pitch = kit.PITCH_DBU
        half_x, half_y = self._rules.keepout[layer]
        columns = range(max((box.left - half_x) // pitch + 1, self._columns.start),
                        min(-(-(box.right + half_x) // pitch), self._columns.stop))
        rows = range(max((box.bottom - half_y) // pitch + 1, self._rows.start),
                     min(-(-(box.top + half_y) // pitch), self._rows.stop))
        for ix in columns:
            for iy in rows:
                self._blocked.setdefault((layer, ix, iy), set()).add(owner)

    def _find_groups(self, net, shapes):
        groups = []
        for layer in STACK:
            own = db.Region()
            for terminal in self._terminals[net]:
                if terminal.layer == layer:
                    own.insert(terminal.box)
            if own.is_empty():
                continue
            foreign = db.Region()
            for other_layer, box, owner in shapes:
                if other_layer == layer and owner != net:
                    foreign.insert(box)
            polygons = sorted(own.merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom,
                                                                 p.bbox().right, p.bbox().top))
            for polygon in polygons:
                landings = self._landings(layer, polygon, foreign)
                if not landings:
                    fit = ("no Via1 with its Metal1 enclosure" if layer == "Metal1"
                           else f"no {_um(2 * self._rules.half_width)} um wire")
                    raise RouteError(f"terminal of {net} on {layer} at {_box_text(polygon.bbox())} has no "
                                     f"access node: {fit} fits on a free node of the routing grid")
                groups.append(_Group(layer, polygon.bbox(), landings))
        return groups

    def _landings(self, layer, polygon, foreign):
        pitch = kit.PITCH_DBU
        inside = db.Region(polygon)
        box = polygon.bbox()
        if layer == "Metal1":
            half = self._rules.via_half["Via1"]
            endcap, side = self._rules.m1_enclosure
            probes = ((half + endcap, half + side), (half + side, half + endcap))
            landing_layer = "Metal2"
        else:
            probes = ((self._rules.half_width, self._rules.half_width),)
            landing_layer = layer
        found = []
        for ix in range(max(-(-box.left // pitch), self._columns.start),
                        min(box.right // pitch + 1, self._columns.stop)):
            for iy in range(max(-(-box.bottom // pitch), self._rows.start),
                            min(box.top // pitch + 1, self._rows.stop)):
                x, y = _coordinate(ix), _coordinate(iy)
                for half_x, half_y in probes:
                    probe = db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y))
                    if (probe - inside).is_empty() and (probe & foreign).is_empty():
                        found.append((landing_layer, ix, iy))
                        break
        return tuple(found)

    def _inside(self, node):
        return node[1] in self._columns and node[2] in self._rows

    def _crowded(self, node, net):
        return any(name != net and name not in self._routes for name in self._crowd.get(node, ()))

    @staticmethod
    def _foreign(owners, net):
        return bool(owners) and any(owner != net for owner in owners)

    def _free(self, node, net, owner):
        if not self._inside(node) or self._foreign(self._blocked.get(node), net):
            return False
        # Wire ends on neighbouring nodes of one track would come too close.
        for spot in (node, *_along(node)):
            holder = owner.get(spot)
            if holder is not None and holder != net:
                return False
        return True

    def _via_free(self, via, net):
        return not self._foreign(self._blocked.get(via), net)

    def _blocker(self, node, net, owner):
        if not self._inside(node):
            return "the edge of the routing area"
        for spot in (node, *_along(node)):
            holder = owner.get(spot)
            if holder is not None and holder != net:
                return holder
        others = sorted((name for name in self._blocked.get(node, ()) if name != net),
                        key=lambda name: (name is None, name or ""))
        if others:
            return others[0] if others[0] is not None else "an obstacle"
        return None

    # SEARCH

    def _search(self, net, sources, targets, layers, owner, keep=None, mirror=None, explain=False):
        """Cheapest path from a source to a target, or None. Sources and targets map nodes to end costs."""
        costs = {}

        def entry(node):
            if node not in costs:
                cost = None
                if node[0] in layers and (keep is None or keep(node)):
                    cost = CROWD if self._crowded(node, net) else 0
                    # A later net takes a crossing's flank only where a way round costs more.
                    if self._reserved.get(node, net) != net:
                        cost += FLANK
                    free = self._free(node, net, owner)
                    if mirror is not None:
                        free = free and self._free(mirror(node), mirror.partner, owner)
                    if not free:
                        reachable = self._inside(node) and (mirror is None or self._inside(mirror(node)))
                        cost = cost + PENALTY if explain and reachable else None
                costs[node] = cost
            return costs[node]

        best, parent, heap = {}, {}, []
        for node in sorted(sources):
            extra = entry(node)
            if extra is not None and sources[node] + extra < best.get(node, float("inf")):
                best[node] = sources[node] + extra
                parent[node] = None
                heapq.heappush(heap, (best[node], node, False))

        while heap:
            cost, node, final = heapq.heappop(heap)
            if final:
                path = [node]
                while parent[path[-1]] is not None:
                    path.append(parent[path[-1]])
                return path[::-1]
            if cost > best[node]:
                continue
            if node in targets:
                heapq.heappush(heap, (cost + targets[node], node, True))
            for step, price in self._moves(node, layers, net, mirror):
                extra = entry(step)
                if extra is not None and cost + price + extra < best.get(step, float("inf")):
                    best[step] = cost + price + extra
                    parent[step] = node
                    heapq.heappush(heap, (best[step], step, False))
        return None

    def _moves(self, node, layers, net, mirror):
        layer, ix, iy = node
        for spot in _along(node):
            yield spot, STEP
        index = STACK.index(layer)
        for other in STACK[index - 1:index] + STACK[index + 1:index + 2]:
            if other not in layers:
                continue
            via = (_via(layer, other), ix, iy)
            if self._via_free(via, net) and (mirror is None or self._via_free(mirror(via), mirror.partner)):
                yield (other, ix, iy), VIA_COST[via[0]]

    def _ends(self, net, groups, mirror=None):
        """Landing nodes of groups with their Via1 cost; under a mirror, those the partner can also use."""
        match = self._landing_set(mirror.partner) if mirror is not None else None
        ends = {}
        for group in groups:
            for node in group.landings:
                if group.via1 and not self._via_free(("Via1", node[1], node[2]), net):
                    continue
                if match is not None and mirror(node) not in match:
                    continue
                ends[node] = VIA_COST["Via1"] if group.via1 else 0
        return ends

    def _landing_set(self, net):
        return {node for group in self._groups[net] for node in group.landings}

    def _explain(self, net, sources, targets, layers, owner, keep, mirror, what):
        path = self._search(net, sources, targets, layers, owner, keep, mirror, explain=True)
        for node in path or ():
            blocker = self._blocker(node, net, owner)
            if blocker:
                return RouteError(f"route of {net} would touch {blocker} on {node[0]} at {_at(node)}")
            if mirror is not None:
                image = mirror(node)
                blocker = self._blocker(image, mirror.partner, owner)
                if blocker:
                    return RouteError(f"route of {net} needs {image[0]} at {_at(image)} for its mirror "
                                      f"{mirror.partner}, which would touch {blocker}")
        return RouteError(f"route of {net} can't reach {what} on {'/'.join(layers)} inside the routing area")

    # TREES

    def _claimer(self, net, piece, owner, mirror=None):
        def take(node, name):
            holder = owner.setdefault(node, name)
            if holder != name:
                raise RouteError(f"route of {name} would touch {holder} on {node[0]} at {_at(node)}")

        def claim(metal, vias):
            for node in sorted(metal):
                take(node, net)
                if mirror is not None:
                    take(mirror(node), mirror.partner)
            piece.metal |= metal
            piece.vias |= vias
        return claim

    def _grow(self, net, groups, layers, owner, piece, claim, keep=None, mirror=None):
        """Join the groups into one tree, each time by the cheapest path to a group not yet joined."""
        if len(groups) < 2:
            return
        joined, waiting = [groups[0]], list(groups[1:])
        while waiting:
            sources = self._ends(net, joined, mirror)
            sources.update({node: 0 for node in piece.metal if node[0] in layers})
            targets = self._ends(net, waiting, mirror)
            path = self._search(net, sources, targets, layers, owner, keep, mirror)
            if path is None:
                what = f"its terminal at {_box_text(waiting[0].box)}"
                raise self._explain(net, sources, targets, layers, owner, keep, mirror, what)

            metal, vias = _path_shapes(path)
            start, end = path[0], path[-1]
            if start not in piece.metal:
                if next(group for group in joined if start in group.landings).via1:
                    vias.add(("Via1", start[1], start[2]))
            reached = next(group for group in waiting if end in group.landings)
            if reached.via1:
                vias.add(("Via1", end[1], end[2]))
            claim(metal, vias)
            joined.append(reached)
            waiting.remove(reached)

    def _fill(self, net, piece, base, layers, owner, claim, keep=None, mirror=None):
        """Lengthen every one-node piece along its track so that it meets the minimum area."""
        own_metal = {node for group in self._groups[net] if not group.via1 for node in group.landings}
        for node in sorted(piece.metal):
            metal = base | piece.metal
            if node in own_metal or any(spot in metal for spot in _along(node)):
                continue
            spots = sorted(_along(node), key=lambda spot: self._crowded(spot, net))
            for spot in spots:
                usable = (spot[0] in layers and (keep is None or keep(spot))
                          and self._free(spot, net, owner)
                          and (mirror is None or self._free(mirror(spot), mirror.partner, owner)))
                if usable:
                    claim({spot}, set())
                    break
            else:
                raise RouteError(f"route of {net} leaves a one-node {node[0]} piece at {_at(node)}, "
                                 f"under the {self._rules.min_area:g} um2 minimum area, "
                                 f"and no node beside it is free")

    def _check_clear(self, net, piece, others):
        """The last occupancy check of a finished net against every other net, kept apart from the search."""
        for node in sorted(piece.metal):
            blocker = self._blocker(node, net, others)
            if blocker:
                raise RouteError(f"route of {net} would touch {blocker} on {node[0]} at {_at(node)}")
        for via in sorted(piece.vias):
            if not self._via_free(via, net):
                raise RouteError(f"route of {net} would place {via[0]} at {_at(via)} too close to "
                                 f"another net's {via[0]}")

    def _start(self, net):
        self._check_net(net, "net")
        self._freeze()
        if net not in self._terminals:
            raise RouteError(f"net {net!r} has no terminals to route")
        if net in self._routes:
            raise RouteError(f"net {net!r} is already routed")
        groups = self._groups[net]
        if isinstance(groups, RouteError):
            raise groups
        return groups

    # ROUTES

    def route(self, net, layers=("Metal2", "Metal3")):
        """Connect every terminal of a net into one tree."""
        try:
            layers = self._check_layers(layers)
            groups = self._start(net)
            owner = dict(self._owner)
            piece = _Piece()
            claim = self._claimer(net, piece, owner)
            self._grow(net, groups, layers, owner, piece, claim)
            self._fill(net, piece, set(), layers, owner, claim)
            self._check_clear(net, piece, self._owner)
        except RouteError:
            self._failed = self._failed or repr(net)
            raise
        self._owner = owner
        self._routes[net] = {"tree": piece}

    def route_pair(self, net_a, net_b, axis_x):
        """Route two nets as mirror images of each other about the vertical line x = axis_x."""
        try:
            for net in (net_a, net_b):
                self._check_net(net, "net")
            if net_a == net_b:
                raise RouteError(f"a mirror pair needs two nets, not {net_a!r} twice")
            self._check_axis(axis_x)
            groups = {net: self._start(net) for net in (net_a, net_b)}
            self._check_mirror(net_a, net_b, axis_x)
            owner, pieces, reserved = self._pair(net_a, net_b, axis_x, groups)
        except RouteError:
            self._failed = self._failed or f"{net_a!r}/{net_b!r}"
            raise
        self._owner = owner
        self._routes.update(pieces)
        self._reserved.update(reserved)

    def _check_axis(self, axis_x):
        if isinstance(axis_x, bool) or not isinstance(axis_x, int) or (2 * axis_x) % kit.PITCH_DBU:
            raise RouteError(f"axis_x must be in dbu on a grid node or half-way between two, "
                             f"not {axis_x!r}")
        if not self._area.left < axis_x < self._area.right:
            raise RouteError(f"axis_x {_um(axis_x)} um lies outside the routing area "
                             f"{_box_text(self._area)}")

    def _check_mirror(self, net_a, net_b, axis_x):
        def key(terminal, flip):
            box = terminal.box
            if flip:
                box = db.Box(2 * axis_x - box.right, box.bottom, 2 * axis_x - box.left, box.top)
            return terminal.layer, box.left, box.bottom, box.right, box.top

        for net, other in ((net_a, net_b), (net_b, net_a)):
            theirs = {key(terminal, False) for terminal in self._terminals[other]}
            for terminal in self._terminals[net]:
                if key(terminal, True) not in theirs:
                    raise RouteError(f"mirror pair {net_a}/{net_b}: the {terminal.layer} terminal of {net} "
                                     f"at {_box_text(terminal.box)} has no mirror terminal of {other} "
                                     f"about x = {_um(axis_x)} um")

    def _pair(self, net_a, net_b, axis_x, groups):
        k = 2 * axis_x // kit.PITCH_DBU
        sides = {}
        for net in (net_a, net_b):
            left = [group for group in groups[net] if group.box.right <= axis_x]
            right = [group for group in groups[net] if group.box.left >= axis_x]
            if len(left) + len(right) != len(groups[net]):
                straddling = next(group for group in groups[net] if group not in left + right)
                raise RouteError(f"terminal of {net} at {_box_text(straddling.box)} straddles the mirror "
                                 f"axis at x = {_um(axis_x)} um")
            sides[net] = left, right

        # Each net's left tree is routed in the left half only, and its image
        # becomes the partner's right tree. A node and its image on one
        # horizontal track must keep a free node between them.
        def half(node):
            return k - 2 * node[1] >= (2 if node[0] in HORIZONTAL else 1)

        owner = dict(self._owner)
        pieces = {net_a: {}, net_b: {}}
        for net, partner in ((net_a, net_b), (net_b, net_a)):
            mirror = _Mirror(k, partner)
            piece = _Piece()
            claim = self._claimer(net, piece, owner, mirror)
            self._grow(net, sides[net][0], PAIR_LAYERS, owner, piece, claim, half, mirror)
            self._fill(net, piece, set(), PAIR_LAYERS, owner, claim, half, mirror)
            pieces[net]["left"] = piece
            pieces[partner]["right"] = piece.mirrored(mirror)

        reserved = {}
        if sides[net_a][0] and sides[net_a][1]:
            crossing, reserved = self._cross(net_a, net_b, k, sides, pieces, owner)
            for net in (net_a, net_b):
                pieces[net]["crossing"] = crossing[net]

        for net, partner in ((net_a, net_b), (net_b, net_a)):
            others = dict(self._owner)
            for piece in pieces[partner].values():
                others.update(dict.fromkeys(piece.metal, partner))
            for piece in pieces[net].values():
                self._check_clear(net, piece, others)
        return owner, pieces, reserved

    def _cross(self, net_a, net_b, k, sides, pieces, owner):
        """A Z-shaped crossing for A, and for B its mirror image with the Metal2 run moved by one or two tracks.

        A's run on the crossing row ends in Metal3 legs that leave it in opposite
        directions. Moving B's run shortens one of B's legs and lengthens the other by
        as much, so both nets carry the same metal and vias.
        """
        image = _Mirror(k, net_b)
        sources = self._ends(net_a, sides[net_a][0], image)
        sources.update({node: 0 for node in pieces[net_a]["left"].metal})
        targets = self._ends(net_a, sides[net_a][1], image)
        targets.update({node: 0 for node in pieces[net_a]["right"].metal})

        # Of the crossings that can be built, the one whose two runs are surrounded most
        # alike wins, and then the cheapest. Landings of nets not yet routed only make a
        # crossing dearer, and _z_pair refuses one that would shut a terminal off.
        # Where every crossing found runs its legs along A's own trees, and B's image of it
        # then falls apart, the search is made again with the legs kept off the trees.
        trees = pieces[net_a]["left"].metal | pieces[net_a]["right"].metal
        for apart in (set(), trees):
            for _, _, row, dy, rise, path, first, last in sorted(self._z_paths(net_a, net_b, k, sources, targets,
                                                                               owner, apart)):
                built = self._z_pair(net_a, net_b, k, row, dy, rise, (path, first, last), sides, pieces, owner)
                if built is not None:
                    crossing, reserved, trial = built
                    owner.update(trial)
                    return crossing, reserved
        raise RouteError(f"mirror pair {net_a}/{net_b}: no Metal2 track lets {net_a} and {net_b} cross "
                         f"the axis at x = {_um(k * kit.PITCH_DBU / 2)} um in mirrored Z-shaped crossings "
                         f"one or two tracks apart")

    def _z_paths(self, net_a, net_b, k, sources, targets, owner, apart):
        """The cheapest Z-shaped path for A on each crossing row and shape, with how alike the runs' surroundings are.

        Yields (unlikeness, cost, row, dy, rise, path, first, last), where path[first:last + 1]
        is the Metal2 run, the right leg leaves it towards rise and the left leg the other way,
        and B's run lies dy tracks over. The leg that B's moved run shortens is longer than
        |dy| pitches in A's path. The run and the legs but their far ends keep off the nodes apart.
        """
        image = _Mirror(k, net_b)
        via_cost = VIA_COST["Via2"]

        # Crowding and another pair's flanks count on A's node and on its image, which B takes.
        def crowd(node):
            crowded = CROWD * (self._crowded(node, net_a) + self._crowded(image(node), net_b))
            return crowded + FLANK * ((self._reserved.get(node, net_a) != net_a)
                                      + (self._reserved.get(image(node), net_b) != net_b))

        def allowed(node, side):
            reach = 2 if node[0] in HORIZONTAL else 1
            return (node[0] in PAIR_LAYERS and self._inside(node) and side * (2 * node[1] - k) >= reach
                    and self._free(node, net_a, owner) and self._free(image(node), net_b, owner))

        # Each half is searched once: costs from the sources on the left, and to the
        # targets on the right, each node's crowding paid where a path enters it.
        def half(seeds, side, forward):
            best, parent, heap = {}, {}, []
            for node in sorted(seeds):
                if allowed(node, side):
                    best[node] = seeds[node] + (crowd(node) if forward else 0)
                    parent[node] = None
                    heapq.heappush(heap, (best[node], node))
            while heap:
                cost, node = heapq.heappop(heap)
                if cost > best[node]:
                    continue
                for step, price in self._moves(node, PAIR_LAYERS, net_a, image):
                    if not allowed(step, side):
                        continue
                    total = cost + price + (crowd(step) if forward else crowd(node))
                    if total < best.get(step, float("inf")):
                        best[step] = total
                        parent[step] = node
                        heapq.heappush(heap, (total, step))
            return best, parent

        into, before = half(sources, -1, True)
        out, after = half(targets, 1, False)

        def chain(parent, node):
            nodes = [node]
            while parent[nodes[-1]] is not None:
                nodes.append(parent[nodes[-1]])
            return nodes

        left_columns = [ix for ix in self._columns if 2 * ix < k]
        right_columns = [ix for ix in self._columns if 2 * ix > k]
        for row in self._rows:
            for dy in (1, -1, 2, -2):
                if row + dy not in self._rows:
                    continue
                free = {ix: self._free(("Metal2", ix, row), net_a, owner) and self._free(("Metal2", k - ix, row + dy), net_b, owner)
                        and ("Metal2", ix, row) not in apart for ix in self._columns}
                # Every run holds the columns next to the axis.
                if not all(free.get(ix, False) for ix in range((k - 1) // 2, k // 2 + 2)):
                    continue
                for rise in (1, -1):
                    lengths = {side: abs(dy) + 1 if side * rise * dy > 0 else 1 for side in (-1, 1)}

                    def leg(ix, side):
                        direction = rise * side
                        nodes = [("Metal3", ix, row + direction * step) for step in range(lengths[side] + 1)]
                        if all(self._inside(node) and self._free(node, net_a, owner) for node in nodes) and apart.isdisjoint(nodes[:-1]):
                            if self._via_free(("Via2", ix, row), net_a):
                                return nodes
                        return None

                    entries = {}
                    for ix in left_columns:
                        nodes = leg(ix, -1)
                        if nodes and free[ix] and nodes[-1] in into:
                            entries[ix] = (into[nodes[-1]] + len(nodes[:-1]) * STEP + via_cost
                                           + sum(crowd(node) for node in nodes[:-1]) + crowd(("Metal2", ix, row)), nodes)
                    exits = {}
                    for ix in right_columns:
                        nodes = leg(ix, 1)
                        if nodes and free[ix] and nodes[-1] in out:
                            exits[ix] = (out[nodes[-1]] + len(nodes[:-1]) * STEP + via_cost
                                         + sum(crowd(node) for node in nodes), nodes)
                    runs = []
                    for first_ix, (cost_in, _) in entries.items():
                        run = 0
                        for ix in range(first_ix + 1, self._columns.stop):
                            if not free[ix]:
                                break
                            run += STEP + crowd(("Metal2", ix, row))
                            if ix in exits and first_ix + ix != k:
                                runs.append((cost_in + run + exits[ix][0], first_ix, ix))

                    # A half whose best way to its leg runs along the leg or the run doubles back,
                    # and B's moved run would then cut its image or leave a stub, so the next
                    # cheapest pair of legs is tried.
                    for total, first_ix, last_ix in sorted(runs)[:LEG_TRIALS]:
                        left_leg, right_leg = entries[first_ix][1], exits[last_ix][1]
                        path = chain(before, left_leg[-1])[::-1] + left_leg[-2::-1]
                        first = len(path)
                        path += [("Metal2", ix, row) for ix in range(first_ix, last_ix + 1)]
                        last = len(path) - 1
                        path += right_leg[:-1] + chain(after, right_leg[-1])
                        if len(set(path)) == len(path):
                            break
                    else:
                        continue
                    yield (self._unlike(row, dy, (first_ix, last_ix), (net_a, net_b), owner), total, row, dy, rise,
                           path, first, last)

    def _z_pair(self, net_a, net_b, k, row, dy, rise, found, sides, pieces, owner):
        """Both crossings and their reserved flanks, or None where B's image, a fill or a flank is not free
        or the two nets would carry different metal."""
        path, first, last = found
        image = _Mirror(k, net_b)
        toward = 1 if dy > 0 else -1
        columns = (path[first][1], path[last][1])
        metal_a, vias_a = _path_shapes(path)
        for end, side in ((path[0], 0), (path[-1], 1)):
            if end not in pieces[net_a]["left" if side == 0 else "right"].metal:
                group = next(group for group in sides[net_a][side] if end in group.landings)
                if group.via1:
                    vias_a.add(("Via1", end[1], end[2]))

        # B: A's image, with the run dy tracks over and the legs joined to it
        metal_b = {("Metal2", k - node[1], row + dy) if first <= index <= last else image(node)
                   for index, node in enumerate(path)}
        for ix, direction in zip(columns, (-rise, rise)):
            for step in range(abs(dy)):
                if direction == toward:
                    metal_b.discard(("Metal3", k - ix, row + toward * step))
                else:
                    metal_b.add(("Metal3", k - ix, row + toward * (step + 1)))
        run_ends = {("Via2", ix, row) for ix in columns}
        vias_b = {("Via2", k - via[1], row + dy) if via in run_ends else image(via) for via in vias_a}

        if metal_a & metal_b:
            return None
        for net, metal, vias in ((net_a, metal_a, vias_a), (net_b, metal_b, vias_b)):
            parts = [*pieces[net].values(), _Piece(metal, vias)]
            if not self._whole(net, set().union(*(part.metal for part in parts)),
                               set().union(*(part.vias for part in parts))):
                return None
        trial = dict(owner)
        trial.update(dict.fromkeys(metal_a, net_a))
        trial.update(dict.fromkeys(metal_b, net_b))
        for net, metal, vias in ((net_a, metal_a, vias_a), (net_b, metal_b, vias_b)):
            if not all(node[0] in PAIR_LAYERS and self._free(node, net, trial) for node in metal):
                return None
            if not all(self._via_free(via, net) for via in vias):
                return None

        if not self._landings_open(metal_a | metal_b, (net_a, net_b), trial):
            return None

        crossing = {net_a: _Piece(metal_a, vias_a), net_b: _Piece(metal_b, vias_b)}
        try:
            for net, piece in crossing.items():
                base = pieces[net]["left"].metal | pieces[net]["right"].metal
                self._fill(net, piece, base, PAIR_LAYERS, trial, self._claimer(net, piece, trial))
        except RouteError:
            return None
        carried = [self._carried(net, [*pieces[net].values(), crossing[net]]) for net in (net_a, net_b)]
        if carried[0] != carried[1]:
            return None

        # Each run has its partner on one side. The two tracks on its other side, over the run
        # and a node past each end, are made dear for nets routed later, except beside a landing.
        reserved = {}
        low, high = min(columns), max(columns)
        flanks = [(net_a, range(low - 1, high + 2), row - toward * away) for away in (1, 2)]
        flanks += [(net_b, range(k - high - 1, k - low + 2), row + dy + toward * away) for away in (1, 2)]
        flanks += [(net_a, range(low - 1, high + 2), row + toward * step) for step in range(1, abs(dy))]
        for net, span, iy in flanks:
            for ix in span:
                node = ("Metal2", ix, iy)
                if self._inside(node) and node not in trial and not self._shuts_landing(node, (net_a, net_b)):
                    reserved[node] = net
        return crossing, reserved, trial

    def _unlike(self, row, dy, columns, nets, owner):
        """How differently other nets surround the two run rows, mirrored about the channel between them.

        Outside the crossings the pair is its own mirror image, so B's run sees on its side
        what A's side holds dy tracks over. Nodes near the runs count more than far ones.
        """
        score = 0
        toward = 1 if dy > 0 else -1
        low, high = min(columns) - 2, max(columns) + 2
        for away, weight in ((0, 4), (1, 2), (2, 1)):
            for ix in range(low, high + 1):
                here = self._occupants(ix, row - toward * away, nets, owner)
                there = self._occupants(ix, row + dy + toward * away, nets, owner)
                score += weight * sum(1 for layer in here if here[layer] != there[layer])
        return score

    def _occupants(self, ix, iy, nets, owner):
        """Nets other than nets that occupy a node, layer by layer."""
        found = {"Metal1": frozenset(self._metal1.get((ix, iy), ()))}
        for layer in METALS:
            node = (layer, ix, iy)
            names = set(self._blocked.get(node, ())) | {owner.get(node), self._reserved.get(node)}
            found[layer] = frozenset(names)
        return {layer: names - set(nets) - {None} for layer, names in found.items()}

    def _whole(self, net, metal, vias):
        """Whether a net's metal and terminal groups form one piece."""
        groups = self._groups[net]
        parent = {node: node for node in metal}
        parent.update({index: index for index in range(len(groups))})

        def find(item):
            while parent[item] != item:
                parent[item] = parent[parent[item]]
                item = parent[item]
            return item

        for node in metal:
            layer, ix, iy = node
            links = [spot for spot in _along(node) if spot in metal]
            index = STACK.index(layer)
            for other in STACK[index - 1:index] + STACK[index + 1:index + 2]:
                if (other, ix, iy) in metal and (_via(layer, other), ix, iy) in vias:
                    links.append((other, ix, iy))
            for number, group in enumerate(groups):
                if node in group.landings and (not group.via1 or ("Via1", ix, iy) in vias):
                    links.append(number)
            for link in links:
                parent[find(node)] = find(link)
        return len({find(item) for item in parent}) == 1

    def _landings_open(self, metal, nets, owner):
        """Whether every group of a net not yet routed that lands beside this metal keeps a usable landing."""
        near = {name for node in metal for spot in (node, *_along(node)) for name in self._landing.get(spot, ())}
        for net in sorted(near - set(nets) - set(self._routes)):
            groups = self._groups[net] if not isinstance(self._groups[net], RouteError) else []
            for group in groups:
                if not any(self._free(landing, net, owner)
                           and any(self._free(step, net, owner) for step in (*_along(landing), ("Metal3", *landing[1:])))
                           for landing in group.landings):
                    return False
        return True

    def _shuts_landing(self, node, nets):
        """Whether keeping node free of other nets would leave a landing of a net not yet routed without its neighbour."""
        return any(name not in nets and name not in self._routes
                   for spot in (node, *_along(node)) for name in self._landing.get(spot, ()))

    def _carried(self, net, parts):
        """Merged area of each wiring layer and the count of each via layer, over a net's pieces."""
        metal = set().union(*(part.metal for part in parts))
        vias = set().union(*(part.vias for part in parts))
        drawn = self._draw(net, metal, vias)
        carried = {layer: sum(1 for name, _ in drawn if name == layer) for layer in VIAS}
        for layer in METALS:
            carried[layer] = db.Region([box for name, box in drawn if name == layer]).merged().area()
        return carried

    def route_symmetric(self, net, axis_x, layers=("Metal2", "Metal3")):
        """Route one net as its own mirror image about the vertical line x = axis_x."""
        try:
            self._check_net(net, "net")
            layers = self._check_layers(layers)
            self._check_axis(axis_x)
            groups = self._start(net)
            self._check_self_mirror(net, axis_x)
            owner, pieces = self._symmetric(net, axis_x, groups, layers)
        except RouteError:
            self._failed = self._failed or repr(net)
            raise
        self._owner = owner
        self._routes[net] = pieces

    def _check_self_mirror(self, net, axis_x):
        def key(box):
            return box.left, box.bottom, box.right, box.top

        shapes = {(terminal.layer, key(terminal.box)) for terminal in self._terminals[net]}
        for layer, (left, bottom, right, top) in sorted(shapes):
            if (layer, (2 * axis_x - right, bottom, 2 * axis_x - left, top)) not in shapes:
                box = db.Box(left, bottom, right, top)
                raise RouteError(f"symmetric net {net}: the {layer} terminal at {_box_text(box)} has no "
                                 f"mirror terminal of {net} about x = {_um(axis_x)} um")

    def _symmetric(self, net, axis_x, groups, layers):
        k = 2 * axis_x // kit.PITCH_DBU
        mirror = _Mirror(k, net)
        # Groups across the axis are their own images and are reached from the left.
        left = [group for group in groups if group.box.left < axis_x]
        half = _left_half(k)

        owner = dict(self._owner)
        piece = _Piece()
        claim = self._claimer(net, piece, owner, mirror)
        self._grow(net, left, layers, owner, piece, claim, half, mirror)
        self._fill(net, piece, piece.mirrored(mirror).metal, layers, owner, claim, half, mirror)
        pieces = {"left": piece, "right": piece.mirrored(mirror)}

        across = any(group.box.right > axis_x for group in left)
        if not across and not self._joined(piece, pieces["right"]):
            crossing = self._self_crossing(net, axis_x, left, piece, layers, owner)
            base = piece.metal | pieces["right"].metal
            claim = self._claimer(net, crossing, owner, mirror)
            claim(set(crossing.metal), set())
            self._fill(net, crossing, base | crossing.mirrored(mirror).metal, layers, owner, claim,
                       half, mirror)
            pieces["crossing"] = _Piece(crossing.metal | crossing.mirrored(mirror).metal,
                                        crossing.vias | crossing.mirrored(mirror).vias)

        for part in pieces.values():
            self._check_clear(net, part, self._owner)
        return owner, pieces

    @staticmethod
    def _joined(piece, image):
        return any(node in image.metal or any(spot in image.metal for spot in _along(node))
                   for node in piece.metal)

    def _self_crossing(self, net, axis_x, left, piece, layers, owner):
        """A path from the left tree to the Metal2 node on or next to the axis, whose image closes the run."""
        k = 2 * axis_x // kit.PITCH_DBU
        mirror = _Mirror(k, net)
        sources = self._ends(net, left, mirror)
        sources.update({node: 0 for node in piece.metal if node[0] in layers})
        targets = {("Metal2", k // 2, row): 0 for row in self._rows}
        half = _left_half(k)

        path = self._search(net, sources, targets, layers, owner, half, mirror)
        if path is None:
            what = f"the axis at x = {_um(axis_x)} um on Metal2"
            raise self._explain(net, sources, targets, layers, owner, half, mirror, what)
        metal, vias = _path_shapes(path)
        start = path[0]
        if start not in piece.metal and next(group for group in left if start in group.landings).via1:
            vias.add(("Via1", start[1], start[2]))
        return _Piece(metal, vias)

    # SHAPES

    def shapes(self, net, piece=None):
        """Every shape drawn for a net as (layer name, db.Box), wires first, then vias."""
        if net not in self._routes:
            raise RouteError(f"net {net!r} is not routed")
        pieces = self._routes[net]
        if piece is not None:
            if piece not in pieces:
                raise RouteError(f"net {net!r} has no {piece!r} piece; it has {', '.join(pieces)}")
            pieces = {piece: pieces[piece]}
        metal = set().union(*(part.metal for part in pieces.values()))
        vias = set().union(*(part.vias for part in pieces.values()))
        return self._draw(net, metal, vias)

    def _draw(self, net, metal, vias):
        drawn = []
        for layer in METALS:
            for start, end in _runs(layer, metal):
                drawn.append((layer, self._wire_box(layer, net, start, end)))
        for via in sorted(vias):
            drawn.append((via[0], self._via_box(via[0], via[1], via[2])))
        return drawn

    def _wire_box(self, layer, net, start, end):
        track = 1 if layer in HORIZONTAL else 0
        if start[track] != end[track]:
            raise RouteError(f"wire of {net} on {layer} from {start} to {end} leaves its track")
        x1, y1 = _coordinate(start[0]), _coordinate(start[1])
        x2, y2 = _coordinate(end[0]), _coordinate(end[1])
        along, across = self._rules.end, self._rules.half_width
        if layer in HORIZONTAL:
            return db.Box(x1 - along, y1 - across, x2 + along, y2 + across)
        return db.Box(x1 - across, y1 - along, x2 + across, y2 + along)

    def _via_box(self, via, ix, iy):
        half = self._rules.via_half[via]
        x, y = _coordinate(ix), _coordinate(iy)
        return db.Box(x - half, y - half, x + half, y + half)

    def write(self):
        """Draw every routed net into the cell; refused once any route has failed."""
        if self._failed is not None:
            raise RouteError(f"nothing is written because the route of {self._failed} failed")
        if self._written:
            raise RouteError("the routes are already written")
        drawn = [shape for net in self._routes for shape in self.shapes(net)]
        for layer, box in drawn:
            self._cell.shapes(kit.layer(self._layout, layer)).insert(box)
        self._written = True
