from collections import Counter
from dataclasses import dataclass
from heapq import heapify, heappop, heappush

import klayout.db as db
import numpy as np

from ..geometry import GRID, Box, bounding, centered
from ..kit import area_rule, rule
from ..views.gds import Canvas
from .wiring import STRAP_WIDTH, Strap, ViaStack, cut_size, stretch

PITCH = 600
LAYERS = ("Metal2", "Metal3")
VIA_COST = 2
VIA = ViaStack("Metal2", "Metal3")
HALF = STRAP_WIDTH // 2
KINDS = ("node", "edge", "stub")


@dataclass(frozen=True)
class Terminal:
    net: str
    layer: str
    box: Box

    def __post_init__(self):
        if not isinstance(self.net, str) or not self.net:
            raise ValueError(f"terminal net {self.net!r} is not a name")
        if self.layer not in LAYERS:
            raise ValueError(f"terminal of net {self.net} is on {self.layer!r}; the router lands only on "
                             f"{' or '.join(LAYERS)}")
        if not isinstance(self.box, Box):
            raise TypeError(f"terminal of net {self.net} has {self.box!r}, not a Box")
        if not self.box.width or not self.box.height or not self.box.on_grid():
            raise ValueError(f"terminal of net {self.net} on {self.layer} is {self.box}, which is empty or off "
                             f"the {GRID} nm grid")

    def __str__(self):
        box = self.box
        return f"{self.layer} ({box.left}, {box.bottom}; {box.right}, {box.top})"


def routing_order(terminals: list[Terminal], order: list[str] | None = None) -> list[str]:
    """Nets with two or more terminals, those in order first and the rest by bounding half-perimeter, longest first."""
    groups: dict[str, list[Box]] = {}
    for terminal in terminals:
        groups.setdefault(terminal.net, []).append(terminal.box)
    spans = {}
    for net, boxes in groups.items():
        if len(boxes) > 1:
            extent = bounding(boxes)
            spans[net] = extent.width + extent.height
    longest = sorted(spans, key=lambda net: (-spans[net], net))
    if order is None:
        return longest

    if len(set(order)) != len(order):
        raise ValueError(f"order {order!r} names a net twice")
    unknown = [net for net in order if net not in groups]
    if unknown:
        raise ValueError(f"order names {', '.join(map(str, unknown))}, which has no terminal")
    listed = [net for net in order if net in spans]
    return listed + [net for net in longest if net not in listed]


def grid_phase(spans: list[tuple[int, int]], default: int) -> int:
    """The offset modulo the pitch that puts the centre lines of the most spans on the grid, the smallest on a tie."""
    counts = Counter((low + high) // 2 % PITCH for low, high in spans if (low + high) % (2 * GRID) == 0)
    if not counts:
        return default % PITCH
    return min(counts, key=lambda phase: (-counts[phase], phase))


class Lines:
    """Grid lines of one axis at the pitch, each far enough inside low to high for a wire centred on it."""

    def __init__(self, low: int, high: int, phase: int):
        self.first = low + HALF + (phase - low - HALF) % PITCH
        self.count = (high - HALF - self.first) // PITCH + 1
        if self.count < 1:
            raise ValueError(f"the area from {low} to {high} holds no grid line for a {STRAP_WIDTH} nm wire")

    def at(self, index):
        return self.first + index * PITCH

    def inside(self, low: int, high: int) -> tuple[int, int]:
        """The index range of lines strictly between low and high."""
        start = (low - self.first) // PITCH + 1
        stop = -(-(high - self.first) // PITCH)
        return max(start, 0), min(stop, self.count)

    def within(self, low: int, high: int) -> tuple[int, int]:
        """The index range of lines from low to high, both ends included."""
        start = -(-(low - self.first) // PITCH)
        stop = (high - self.first) // PITCH + 1
        return max(start, 0), min(stop, self.count)


class Router:
    def __init__(self, canvas: Canvas, terminals: list[Terminal], area: Box):
        for terminal in terminals:
            if not isinstance(terminal, Terminal):
                raise TypeError(f"{terminal!r} is not a Terminal")
        self.reach = VIA.reach
        self.stub = stretch(-self.reach, self.reach, area_rule("Mn_d") / STRAP_WIDTH)[1]
        self.least_area = area_rule("Mn_d")
        self.least_width = rule("Mn_a")

        # the wide-line spacing applies throughout, since a wire merged with a terminal can make a line over
        # Mn_e_w wide
        self.space = max(rule("Mn_b"), rule("Mn_e"))
        self.wide = rule("Mn_f_w") // 2
        self.wide_space = rule("Mn_f")

        # grid lines on the terminals
        self.area = area
        self.columns = Lines(area.left, area.right,
                             grid_phase([(t.box.left, t.box.right) for t in terminals if t.layer == "Metal3"],
                                        area.left + PITCH // 2))
        self.rows = Lines(area.bottom, area.top,
                          grid_phase([(t.box.bottom, t.box.top) for t in terminals if t.layer == "Metal2"],
                                     area.bottom + PITCH // 2))
        self.shape = (self.rows.count, self.columns.count)
        self.plane = self.rows.count * self.columns.count

        self.terminals: dict[str, list[Terminal]] = {}
        for terminal in terminals:
            self.terminals.setdefault(terminal.net, []).append(terminal)

        # obstacles and each net's metal
        self.static = [{} for _ in LAYERS]
        self.owned = {net: [{} for _ in LAYERS] for net in self.terminals}
        self.mine = {net: [[] for _ in LAYERS] for net in self.terminals}
        self.short: set[Terminal] = set()
        for level, layer in enumerate(LAYERS):
            self.read_layer(canvas, level, layer)

        self.count = [{kind: sum(self.owned[net][level][kind].astype(np.int16) for net in self.terminals)
                       for kind in KINDS} for level in range(len(LAYERS))]
        self.routed = [{kind: np.zeros(self.shape, bool) for kind in KINDS} for _ in LAYERS]

        # existing cuts
        cuts = [(box, rule("Vn_b")) for box in rectangles(canvas.region("Via2.drawing"))]
        half = cut_size(2) // 2
        self.cut_blocked = self.blocked(cuts, (half, half, half, half))

    def extents(self, level: int, kind: str) -> tuple[int, int, int, int]:
        """How far a footprint of the kind reaches left, down, right and up from its grid point."""
        back, ahead = {"node": (self.reach, self.reach), "edge": (self.reach, PITCH + self.reach),
                       "stub": (self.stub, self.stub)}[kind]
        return (back, HALF, ahead, HALF) if level == 0 else (HALF, back, HALF, ahead)

    def read_layer(self, canvas: Canvas, level: int, layer: str):
        boxes = {net: db.Region([klayout_box(t.box) for t in group if t.layer == layer])
                 for net, group in self.terminals.items()}
        every_box = db.Region()
        for region in boxes.values():
            every_box += region
        metal = (canvas.region(f"{layer}.drawing") + every_box).merged()
        wide = metal.sized(-self.wide).sized(self.wide)

        # a shape that touches a terminal belongs to the terminal's net
        for net, region in boxes.items():
            if region.is_empty():
                continue
            mine = metal.interacting(region)
            for other, other_region in boxes.items():
                if other != net and not other_region.is_empty() and not mine.interacting(other_region).is_empty():
                    raise ValueError(f"one {layer} shape joins terminals of nets {net} and {other}")
            self.mine[net][level] = ([(box, self.space) for box in rectangles(mine)]
                                     + [(box, self.wide_space) for box in rectangles(wide & mine)])
            for terminal in self.terminals[net]:
                if terminal.layer == layer:
                    if metal.interacting(db.Region(klayout_box(terminal.box))).area() < self.least_area:
                        self.short.add(terminal)

        # shapes of no net
        free = metal.not_interacting(every_box)
        static = ([(box, self.space) for box in rectangles(free)]
                  + [(box, self.wide_space) for box in rectangles(wide & free)])
        for kind in KINDS:
            extents = self.extents(level, kind)
            self.static[level][kind] = self.blocked(static, extents)
            for net in self.terminals:
                self.owned[net][level][kind] = self.blocked(self.mine[net][level], extents)

        # stubs inside the area
        stub = self.static[level]["stub"]
        if level == 0:
            start, stop = self.columns.within(self.area.left + self.stub, self.area.right - self.stub)
            stub[:, :start] = True
            stub[:, stop:] = True
        else:
            start, stop = self.rows.within(self.area.bottom + self.stub, self.area.top - self.stub)
            stub[:start, :] = True
            stub[stop:, :] = True

    def near(self, box: Box, space: int, extents: tuple[int, int, int, int]):
        left, down, right, up = extents
        columns = self.columns.inside(box.left - space - right, box.right + space + left)
        rows = self.rows.inside(box.bottom - space - up, box.top + space + down)
        return rows, columns

    def blocked(self, boxes: list[tuple[Box, int]], extents: tuple[int, int, int, int]) -> np.ndarray:
        """Grid points where a footprint of the given extents comes closer to a box than its spacing."""
        mask = np.zeros(self.shape, bool)
        for box, space in boxes:
            (row_start, row_stop), (column_start, column_stop) = self.near(box, space, extents)
            mask[row_start:row_stop, column_start:column_stop] = True
        return mask

    def own_metal(self, boxes: list[tuple[Box, int]], level: int, kind: str) -> tuple[np.ndarray, np.ndarray]:
        """Where a footprint would leave a gap under the spacing or a neck under the minimum width against a shape
        of its own net, and, for a point that stops short of such a shape along its line, the flat step on into
        the shape, which closes the gap wherever a route ends at the point."""
        left, down, right, up = self.extents(level, kind)
        bad = np.zeros(self.shape, bool)
        heading = np.zeros(self.shape, np.int64)
        for box, space in boxes:
            (row_start, row_stop), (column_start, column_stop) = self.near(box, space, (left, down, right, up))
            if row_start >= row_stop or column_start >= column_stop:
                continue
            xs = self.columns.at(np.arange(column_start, column_stop))
            ys = self.rows.at(np.arange(row_start, row_stop))
            across_x, within_x = overlap(xs - left, xs + right, box.left, box.right)
            across_y, within_y = overlap(ys - down, ys + up, box.bottom, box.top)
            across_x, within_x = across_x[None, :], within_x[None, :]
            across_y, within_y = across_y[:, None], within_y[:, None]

            # two overlapping boxes, neither spanning the other either way, meet in a diagonal neck
            neck = across_x ** 2 + across_y ** 2 >= self.least_width ** 2
            touching = (across_x >= 0) & (across_y >= 0) & (within_x | within_y | neck)
            if level == 0:
                short_of = (across_y > 0) & (across_x < 0)
                step = np.where(xs + right <= box.left, 1, -1)[None, :]
            else:
                short_of = (across_x > 0) & (across_y < 0)
                step = np.where(ys + up <= box.bottom, self.columns.count, -self.columns.count)[:, None]
            step = np.broadcast_to(step, short_of.shape)

            # points short of the shape
            window = (row_slice, column_slice) = (slice(row_start, row_stop), slice(column_start, column_stop))
            if kind == "stub":
                bad[window] |= ~touching
                continue
            bad[window] |= ~touching & ~short_of
            if kind == "node":
                headed = heading[row_slice, column_slice]
                bad[window] |= short_of & (headed != 0) & (headed != step)
                headed[short_of] = step[short_of]
        return bad, heading

    def legal(self, net: str) -> tuple[list[dict], np.ndarray, np.ndarray]:
        """Per metal and footprint kind, the grid points open to the net, where it may place a via, and the flat
        step from each point to the own metal it stops short of."""
        open_points = []
        headings = []
        for level in range(len(LAYERS)):
            kinds = {}
            for kind in KINDS:
                others = (self.count[level][kind] - self.owned[net][level][kind]) > 0
                own, heading = self.own_metal(self.mine[net][level], level, kind)
                kinds[kind] = ~(self.static[level][kind] | self.routed[level][kind] | others | own)
                if kind == "node":
                    headings.append(np.where(kinds[kind], heading, 0))

            # a point short of its own metal is open only where an edge on into that metal is
            heading = headings[-1]
            while True:
                edges = self.edges_between(kinds["edge"], kinds["node"], level)
                behind = np.zeros_like(edges)
                if level == 0:
                    behind[:, 1:] = edges[:, :-1]
                else:
                    behind[1:, :] = edges[:-1, :]
                stuck = ((heading > 0) & ~edges) | ((heading < 0) & ~behind)
                if not stuck.any():
                    break
                kinds["node"] &= ~stuck
                heading[stuck] = 0
            kinds["edge"] = edges
            open_points.append(kinds)
        vias = open_points[0]["node"] & open_points[1]["node"] & ~self.cut_blocked
        return open_points, vias, np.concatenate([heading.ravel() for heading in headings])

    @staticmethod
    def edges_between(edges: np.ndarray, nodes: np.ndarray, level: int) -> np.ndarray:
        """Edges open at both their ends, an edge running right on Metal2 and up on Metal3 from its point."""
        result = edges & nodes
        if level == 0:
            result[:, :-1] &= nodes[:, 1:]
            result[:, -1] = False
        else:
            result[:-1, :] &= nodes[1:, :]
            result[-1, :] = False
        return result

    def access(self, terminal: Terminal, open_points: list[dict]) -> list[int]:
        """Flat indices of the points on the terminal's metal whose footprint overlaps the terminal or meets it
        along an edge."""
        level = LAYERS.index(terminal.layer)
        left, down, right, up = self.extents(level, "node")
        box = terminal.box
        column_start, column_stop = self.columns.within(box.left - right, box.right + left)
        row_start, row_stop = self.rows.within(box.bottom - up, box.top + down)
        usable = open_points[level]["node"].copy()
        if terminal in self.short:
            usable &= open_points[level]["stub"]
        window = np.zeros(self.shape, bool)
        window[row_start:row_stop, column_start:column_stop] = True
        points = np.flatnonzero(usable & window)
        return [int(point) + level * self.plane for point in points]

    def route_net(self, net: str) -> list[tuple[str, Box]]:
        open_points, vias, headings = self.legal(net)
        terminals = self.terminals[net]
        access = []
        for terminal in terminals:
            points = self.access(terminal, open_points)
            if not points:
                raise ValueError(f"net {net}: terminal {terminal} has no free grid point inside the area")
            access.append(points)

        # flat tables for the search
        node_open = bytearray(np.concatenate([open_points[0]["node"].ravel(), open_points[1]["node"].ravel()]))
        rightward = bytearray(open_points[0]["edge"].ravel())
        upward = bytearray(open_points[1]["edge"].ravel())
        via_open = bytearray(vias.ravel())

        # nearest terminal first
        tree = set(access[0])
        left_over = list(range(1, len(terminals)))
        wires = (set(), set())
        cuts = set()
        while left_over:
            targets = {point: index for index in left_over for point in access[index]}
            path = self.search(tree, targets, self.guide([access[index] for index in left_over]),
                               node_open, rightward, upward, via_open)
            if path is None:
                missed = ", ".join(str(terminals[index]) for index in left_over)
                joined = ", ".join(str(terminals[index]) for index in range(len(terminals))
                                   if index not in left_over)
                raise ValueError(f"net {net}: terminal {missed} cannot be reached from {joined}")
            reached = targets[path[-1]]
            left_over.remove(reached)
            tree.update(path)
            tree.update(access[reached])
            for start, end in zip(path, path[1:]):
                low = min(start, end)
                if abs(start - end) == self.plane:
                    cuts.add(low)
                elif low < self.plane:
                    wires[0].add(low)
                else:
                    wires[1].add(low - self.plane)

        self.close(wires, cuts, headings.tolist())
        stubs = {point for index, terminal in enumerate(terminals) if terminal in self.short
                 for point in access[index]}
        shapes = self.shapes(wires, cuts, stubs)

        # block the route for later nets
        for layer, box in shapes:
            if layer in LAYERS:
                level = LAYERS.index(layer)
                for kind in KINDS:
                    self.routed[level][kind] |= self.blocked([(box, self.space)], self.extents(level, kind))
        return shapes

    def close(self, wires: tuple[set, set], cuts: set[int], steps: list[int]):
        """Run each wire or via that stops short of its own metal on into it, so that no gap stays open."""
        used = {cell + level * self.plane for level in (0, 1) for cell in cuts}
        for level, step in ((0, 1), (1, self.columns.count)):
            used |= {cell + end + level * self.plane for cell in wires[level] for end in (0, step)}
        while used:
            point = used.pop()
            if steps[point]:
                level, cell = divmod(point, self.plane)
                edge = min(cell, cell + steps[point])
                if edge not in wires[level]:
                    wires[level].add(edge)
                    used.add(point + steps[point])

    def guide(self, groups: list[list[int]]) -> list[int]:
        """Pitches from each grid point to the nearest bounding box of a group of points."""
        rows, columns = np.indices(self.shape)
        best = np.full(self.shape, np.iinfo(np.int32).max, np.int32)
        for points in groups:
            cells = np.array(points) % self.plane
            point_rows, point_columns = np.divmod(cells, self.columns.count)
            across = np.maximum(np.maximum(point_columns.min() - columns, columns - point_columns.max()), 0)
            along = np.maximum(np.maximum(point_rows.min() - rows, rows - point_rows.max()), 0)
            best = np.minimum(best, across + along)
        return best.ravel().tolist()

    def search(self, tree, targets, guide, node_open, rightward, upward, via_open) -> list[int] | None:
        """The cheapest path from the tree to a target, by A* over both metals."""
        plane = self.plane
        width = self.columns.count
        cost = [-1] * (2 * plane)
        parent = [-1] * (2 * plane)
        heap = []
        for point in tree:
            cost[point] = 0
            heap.append((guide[point % plane], 0, point))
        heapify(heap)

        while heap:
            _, spent, point = heappop(heap)
            spent = -spent
            if spent > cost[point]:
                continue
            if point in targets:
                path = [point]
                while parent[path[-1]] >= 0:
                    path.append(parent[path[-1]])
                return path[::-1]

            # moves along the metal and through a via
            if point < plane:
                cell = point
                moves = []
                if rightward[cell]:
                    moves.append((point + 1, 1))
                if cell % width and rightward[cell - 1]:
                    moves.append((point - 1, 1))
                if via_open[cell]:
                    moves.append((point + plane, VIA_COST))
            else:
                cell = point - plane
                moves = []
                if upward[cell]:
                    moves.append((point + width, 1))
                if cell >= width and upward[cell - width]:
                    moves.append((point - width, 1))
                if via_open[cell]:
                    moves.append((cell, VIA_COST))

            for step, price in moves:
                total = spent + price
                if node_open[step] and (cost[step] < 0 or total < cost[step]):
                    cost[step] = total
                    parent[step] = point
                    heappush(heap, (total + guide[step % plane], -total, step))
        return None

    def shapes(self, wires: tuple[set, set], cuts: set[int], stubs: set[int]) -> list[tuple[str, Box]]:
        """Merged straight runs on each metal, with the ends past a via by the reach, and the Via2 cuts."""
        width = self.columns.count
        shapes = []
        for level, layer in enumerate(LAYERS):
            def line_and_place(cell):
                row, column = divmod(cell, width)
                return (row, column) if level == 0 else (column, row)

            spans: dict[int, list[tuple[int, int]]] = {}
            ends = set()
            for cell in wires[level]:
                line, place = line_and_place(cell)
                spans.setdefault(line, []).append((place, place + 1))
                ends.update({(line, place), (line, place + 1)})

            # a via with no wire of this metal through it is a stub on a terminal, lengthened where the
            # terminal alone is under the minimum area
            lines, places = (self.rows, self.columns) if level == 0 else (self.columns, self.rows)
            runs: dict[int, list[tuple[int, int]]] = {}
            for line, pairs in spans.items():
                runs[line] = [(places.at(low) - self.reach, places.at(high) + self.reach) for low, high in pairs]
            for cell in cuts:
                line, place = line_and_place(cell)
                if (line, place) not in ends:
                    reach = self.stub if cell + level * self.plane in stubs else self.reach
                    runs.setdefault(line, []).append((places.at(place) - reach, places.at(place) + reach))

            for line, pairs in sorted(runs.items()):
                for low, high in merged(pairs, self.space):
                    shapes.append((layer, Strap(layer, level == 0, lines.at(line), low, high).box))

        # cuts
        size = cut_size(2)
        for cell in sorted(cuts):
            row, column = divmod(cell, width)
            shapes.append(("Via2", centered(self.columns.at(column), self.rows.at(row), size, size)))
        return shapes


def overlap(low: np.ndarray, high: np.ndarray, box_low: int, box_high: int) -> tuple[np.ndarray, np.ndarray]:
    """How far spans overlap a box's span, negative for a gap, and whether either span holds the other."""
    across = np.minimum(high, box_high) - np.maximum(low, box_low)
    within = ((low >= box_low) & (high <= box_high)) | ((low <= box_low) & (high >= box_high))
    return across, within


def merged(spans: list[tuple[int, int]], space: int) -> list[tuple[int, int]]:
    """Spans on one line joined where they overlap or leave a gap under the spacing."""
    result = []
    for low, high in sorted(spans):
        if result and low - result[-1][1] < space:
            result[-1] = (result[-1][0], max(result[-1][1], high))
        else:
            result.append((low, high))
    return result


def klayout_box(box: Box) -> db.Box:
    return db.Box(box.left, box.bottom, box.right, box.top)


def rectangles(region: db.Region) -> list[Box]:
    boxes = []
    for polygon in region.each():
        pieces = [polygon] if polygon.is_box() else polygon.decompose_trapezoids()
        for piece in pieces:
            box = piece.bbox()
            boxes.append(Box(box.left, box.bottom, box.right, box.top))
    return boxes


def route(canvas: Canvas, terminals: list[Terminal], area: Box,
          order: list[str] | None = None) -> dict[str, list[tuple[str, Box]]]:
    """Join the terminals of each net on Metal2 rows and Metal3 columns of the grid, drawing nothing unless every
    net is joined."""
    router = Router(canvas, terminals, area)
    routes = {net: [] for net in router.terminals}
    for net in routing_order(terminals, order):
        routes[net] = router.route_net(net)

    # draw
    for shapes in routes.values():
        for layer, box in shapes:
            if layer == "Via2":
                VIA.draw(canvas, *box.center)
            else:
                canvas.box(f"{layer}.drawing", box)
    return routes
