import shutil
import subprocess
import sys
import time
from itertools import combinations

import klayout.db as db
import klayout.rdb as rdb
import pytest

from cases.router_block import block
from cases.router_drc import faulty, few_nets
from sahmir import kit
from sahmir.geometry import Box
from sahmir.kit import area_rule, rule
from sahmir.primitives.router import Lines, Router, Terminal, grid_phase, merged, route, routing_order
from sahmir.views import Canvas

AREA = Box(0, 0, 24000, 18000)
SPACE = max(rule("Mn_b"), rule("Mn_e"))
KIT_RULES = ("M2.a", "M2.b", "M2.d", "M2.e", "M2.f", "M3.a", "M3.b", "M3.c", "M3.c1", "M3.d", "M3.e", "M3.f",
             "V2.a", "V2.b", "V2.c", "V2.c1")


def region(boxes) -> db.Region:
    result = db.Region()
    for box in boxes:
        result.insert(db.Box(box.left, box.bottom, box.right, box.top))
    return result.merged()


def drawn(routes, net, layer, terminals=()) -> db.Region:
    return region([box for kind, box in routes[net] if kind == layer]
                  + [t.box for t in terminals if t.net == net and t.layer == layer])


def touching(first: Box, second: Box) -> bool:
    across = min(first.right, second.right) - max(first.left, second.left)
    along = min(first.top, second.top) - max(first.bottom, second.bottom)
    return across >= 0 and along >= 0 and (across > 0 or along > 0)


def joined(routes, terminals, net) -> bool:
    """Whether the net's terminals and routed shapes form one piece through shared metal and Via2 cuts."""
    pieces = [(t.layer, t.box) for t in terminals if t.net == net] + list(routes[net])
    group = list(range(len(pieces)))

    def find(index):
        while group[index] != index:
            index = group[index]
        return index

    for (first, (layer, box)), (second, (other_layer, other)) in combinations(enumerate(pieces), 2):
        same_metal = layer == other_layer != "Via2" and touching(box, other)
        through_cut = {layer, other_layer} in ({"Via2", "Metal2"}, {"Via2", "Metal3"}) and (
            box.contains(other) or other.contains(box))
        if same_metal or through_cut:
            group[find(first)] = find(second)
    terminal_count = sum(t.net == net for t in terminals)
    return len({find(index) for index in range(terminal_count)}) == 1


def rule_problems(canvas: Canvas, layers=("Metal2", "Metal3")) -> list[str]:
    """Width, spacing, notch, area and Via2 enclosure faults on the canvas's Metal2 and Metal3."""
    problems = []
    cuts = canvas.region("Via2.drawing")
    for layer in layers:
        metal = canvas.region(f"{layer}.drawing")
        assert not metal.is_empty(), f"no {layer} to judge"
        checks = {"width": metal.width_check(rule("Mn_a")), "space": metal.space_check(rule("Mn_b")),
                  "notch": metal.notch_check(rule("Mn_b")), "enclosure": cuts.enclosed_check(metal, rule("Vn_c1")),
                  "cut outside": cuts - metal}
        for name, faults in checks.items():
            if not faults.is_empty():
                problems.append(f"{layer} {name} at {faults.bbox()}")
        small = metal.with_area(0, area_rule("Mn_d"), False)
        if not small.is_empty():
            problems.append(f"{layer} area at {small.bbox()}")
    return problems


def row_case(*obstacles: tuple[str, Box]) -> tuple[Canvas, list[Terminal]]:
    canvas = Canvas("case")
    for layer, box in obstacles:
        canvas.box(f"{layer}.drawing", box)
    terminals = [Terminal("a", "Metal2", Box(1000, 2850, 3000, 3150)),
                 Terminal("a", "Metal2", Box(12000, 2850, 14000, 3150))]
    return canvas, terminals


def test_two_terminals_on_one_row_join_on_metal2():
    canvas, terminals = row_case()
    routes = route(canvas, terminals, AREA)
    assert [layer for layer, _ in routes["a"]] == ["Metal2"]
    (_, box), = routes["a"]
    assert (box.bottom, box.top) == (2850, 3150)
    assert joined(routes, terminals, "a")


def test_an_l_shaped_join_takes_one_via():
    canvas = Canvas("case")
    terminals = [Terminal("a", "Metal2", Box(1000, 2850, 3000, 3150)),
                 Terminal("a", "Metal3", Box(8850, 6000, 9150, 9000))]
    routes = route(canvas, terminals, AREA)
    assert sorted(layer for layer, _ in routes["a"]) == ["Metal2", "Metal3", "Via2"]
    assert joined(routes, terminals, "a")


@pytest.mark.parametrize("in_subcell", [False, True])
def test_a_join_goes_round_an_obstacle(in_subcell):
    obstacle = Box(5000, 2000, 6000, 4000)
    canvas, terminals = row_case()
    if in_subcell:
        part = canvas.layout.create_cell("part")
        part.shapes(canvas.index("Metal2.drawing")).insert(db.Box(0, 0, obstacle.width, obstacle.height))
        canvas.place(part.cell_index(), obstacle.left, obstacle.bottom)
    else:
        canvas.box("Metal2.drawing", obstacle)
    routes = route(canvas, terminals, AREA)
    assert joined(routes, terminals, "a")
    metal = drawn(routes, "a", "Metal2")
    assert (metal & region([obstacle])).is_empty()
    assert metal.separation_check(region([obstacle]), rule("Mn_b")).is_empty()
    assert sum(layer == "Via2" for layer, _ in routes["a"]) == 4


def test_crossing_nets_keep_apart():
    canvas = Canvas("case")
    terminals = [Terminal("a", "Metal2", Box(1000, 8850, 3000, 9150)),
                 Terminal("a", "Metal2", Box(20000, 8850, 22000, 9150)),
                 Terminal("b", "Metal3", Box(11850, 1000, 12150, 3000)),
                 Terminal("b", "Metal3", Box(11850, 15000, 12150, 17000))]
    routes = route(canvas, terminals, AREA)
    for net in "ab":
        assert joined(routes, terminals, net)
    for layer in ("Metal2", "Metal3"):
        first, second = (drawn(routes, net, layer, terminals) for net in "ab")
        assert (first & second).is_empty()
        assert first.separation_check(second, rule("Mn_b")).is_empty()


def boxed_in() -> tuple[Canvas, Terminal]:
    """A Metal2 terminal inside a Metal2 ring under a Metal3 plate."""
    canvas = Canvas("case")
    for box in (Box(4000, 4000, 10000, 4500), Box(4000, 9500, 10000, 10000), Box(4000, 4000, 4500, 10000),
                Box(9500, 4000, 10000, 10000)):
        canvas.box("Metal2.drawing", box)
    canvas.box("Metal3.drawing", Box(4000, 4000, 10000, 10000))
    return canvas, Terminal("a", "Metal2", Box(5500, 6850, 8500, 7150))


@pytest.mark.parametrize("first", [True, False])
def test_a_boxed_in_terminal_raises_and_draws_nothing(first):
    canvas, inside = boxed_in()
    outside = Terminal("a", "Metal2", Box(15000, 6850, 18000, 7150))
    terminals = [inside, outside] if first else [outside, inside]
    metal = canvas.region("Metal2.drawing")
    with pytest.raises(ValueError, match=r"net a: terminal Metal2 \(.* cannot be reached from Metal2 \(") as error:
        route(canvas, terminals, AREA)
    assert str(inside) in str(error.value) and str(outside) in str(error.value)
    assert (canvas.region("Metal2.drawing") ^ metal).is_empty()
    assert canvas.region("Via2.drawing").is_empty()


def test_a_net_with_one_terminal_draws_nothing():
    canvas = Canvas("case")
    routes = route(canvas, [Terminal("a", "Metal2", Box(1000, 2850, 3000, 3150))], AREA)
    assert routes == {"a": []}
    assert canvas.region("Metal2.drawing").is_empty()


def test_drawn_boxes_are_on_the_grid_and_below_metal4():
    canvas, terminals, area = few_nets()
    routes = route(canvas, terminals, area)
    boxes = [box for shapes in routes.values() for _, box in shapes]
    assert boxes and all(box.on_grid() and area.contains(box) for box in boxes)
    assert canvas.region("Metal4.drawing").is_empty()
    assert canvas.region("Via3.drawing").is_empty()


def test_few_nets_keep_the_metal_rules_and_their_spacing():
    canvas, terminals, area = few_nets()
    obstacles = {layer: canvas.region(f"{layer}.drawing") - region([t.box for t in terminals if t.layer == layer])
                 for layer in ("Metal2", "Metal3")}
    routes = route(canvas, terminals, area)
    assert rule_problems(canvas) == []
    for net in routes:
        assert joined(routes, terminals, net), net
    for layer in ("Metal2", "Metal3"):
        for first, second in combinations(sorted(routes), 2):
            one, other = drawn(routes, first, layer, terminals), drawn(routes, second, layer, terminals)
            assert (one & other).is_empty(), (layer, first, second)
            assert one.space_check(rule("Mn_b")).is_empty() and other.space_check(rule("Mn_b")).is_empty()
            assert one.separation_check(other, rule("Mn_b")).is_empty(), (layer, first, second)
        routed = region([box for shapes in routes.values() for kind, box in shapes if kind == layer])
        assert routed.separation_check(obstacles[layer], rule("Mn_b")).is_empty()
        assert (routed & obstacles[layer]).is_empty()


def test_the_join_check_sees_a_missing_cut():
    terminals = [Terminal("a", "Metal2", Box(1000, 2850, 3000, 3150)),
                 Terminal("a", "Metal3", Box(8850, 6000, 9150, 9000))]
    routes = route(Canvas("case"), terminals, AREA)
    assert joined(routes, terminals, "a")
    assert not joined({"a": [shape for shape in routes["a"] if shape[0] != "Via2"]}, terminals, "a")


def test_the_rule_check_sees_a_diagonal_neck():
    canvas = Canvas("neck")
    canvas.box("Metal2.drawing", Box(1000, 6050, 3000, 6550))
    canvas.box("Metal2.drawing", Box(2855, 6450, 8545, 6750))
    canvas.box("Metal3.drawing", Box(0, 0, 300, 1000))
    problems = rule_problems(canvas)
    assert len(problems) == 1 and problems[0].startswith("Metal2 width at")


def test_a_block_of_twenty_nets_routes_in_well_under_a_minute():
    canvas, terminals, area = block()
    start = time.monotonic()
    routes = route(canvas, terminals, area)
    assert time.monotonic() - start < 20
    assert len(routes) == 20 and len(terminals) == 96
    for net in routes:
        assert joined(routes, terminals, net), net

    # the pins are drawn afterwards, as a cell's finish draws them
    for terminal in terminals:
        canvas.box(f"{terminal.layer}.drawing", terminal.box)
    assert rule_problems(canvas) == []


@pytest.mark.parametrize("gap, straight", [(SPACE, True), (SPACE - 5, False)])
def test_a_wire_keeps_the_spacing_to_a_wide_bar_and_no_more(gap, straight):
    canvas, terminals = row_case(("Metal2", Box(5000, 3150 + gap, 10000, 4150 + gap)))
    routes = route(canvas, terminals, AREA)
    assert joined(routes, terminals, "a")
    assert (not any(layer == "Via2" for layer, _ in routes["a"])) == straight


@pytest.mark.parametrize("side, gap, straight", [(12000, 600, True), (12000, 595, False), (10000, 595, True)])
def test_a_wire_keeps_the_spacing_to_a_plate_over_ten_microns_wide(side, gap, straight):
    canvas = Canvas("case")
    canvas.box("Metal2.drawing", Box(5000, 3150 + gap, 5000 + side, 3150 + gap + side))
    terminals = [Terminal("a", "Metal2", Box(1000, 2850, 3000, 3150)),
                 Terminal("a", "Metal2", Box(20000, 2850, 22000, 3150))]
    routes = route(canvas, terminals, AREA)
    assert joined(routes, terminals, "a")
    assert (not any(layer == "Via2" for layer, _ in routes["a"])) == straight


@pytest.mark.parametrize("across, bad", [(120, False), (115, True)])
def test_a_corner_overlap_with_own_metal_needs_a_diagonal_of_the_minimum_width(across, bad):
    canvas, terminals = row_case()
    router = Router(canvas, terminals, AREA)
    x, y = router.columns.at(5), router.rows.at(5)
    corner = Box(x + 145 - across, y + 150 - 160, x + 645 - across, y + 650 - 160)
    found, _ = router.own_metal([(corner, SPACE)], 0, "node")
    assert found[5, 5] == bad


def test_a_route_runs_on_into_a_terminal_it_stops_short_of():
    canvas = Canvas("case")
    terminals = [Terminal("a", "Metal3", Box(7050, 600, 7350, 2400)),
                 Terminal("a", "Metal3", Box(7050, 13700, 7350, 17000))]
    routes = route(canvas, terminals, AREA)
    assert [layer for layer, _ in routes["a"]] == ["Metal3"]
    assert joined(routes, terminals, "a")
    for terminal in terminals:
        canvas.box(f"{terminal.layer}.drawing", terminal.box)
    assert rule_problems(canvas, ["Metal3"]) == []


def column_case(*obstacles: Box) -> tuple[Router, int]:
    """A drawn Metal3 column of net a whose bottom end lies 55 nm past a grid point's reach, and that point."""
    canvas = Canvas("case")
    canvas.box("Metal3.drawing", Box(7050, 3700, 7350, 17000))
    for box in obstacles:
        canvas.box("Metal3.drawing", box)
    terminals = [Terminal("a", "Metal3", Box(7050, 16000, 7350, 17000)),
                 Terminal("a", "Metal2", Box(1000, 3350, 3000, 3650))]
    router = Router(canvas, terminals, AREA)
    row, column = router.rows.within(3500, 3500)[0], router.columns.within(7200, 7200)[0]
    return router, row * router.columns.count + column


def test_a_via_short_of_its_own_metal_runs_on_into_it():
    router, cell = column_case()
    open_points, _, headings = router.legal("a")
    assert open_points[1]["node"].ravel()[cell]
    assert headings[router.plane + cell] == router.columns.count
    wires = (set(), set())
    router.close(wires, {cell}, headings.tolist())
    assert wires == (set(), {cell})


def test_a_point_short_of_its_own_metal_is_closed_where_it_cannot_run_on():
    router, cell = column_case(Box(7580, 3900, 8000, 4500))
    open_points, _, headings = router.legal("a")
    assert not open_points[1]["node"].ravel()[cell]
    assert headings[router.plane + cell] == 0


@pytest.mark.parametrize("gap, count", [(SPACE, 2), (SPACE - 5, 1)])
def test_spans_on_a_line_merge_under_the_spacing_whatever_the_listing(gap, count):
    spans = [(0, 500), (100, 300), (500 + gap, 900)]
    assert merged(spans, SPACE) == merged(spans[::-1], SPACE)
    assert len(merged(spans, SPACE)) == count
    assert merged(spans, SPACE)[0][0] == 0 and merged(spans, SPACE)[-1][1] == 900


@pytest.mark.parametrize("gap, lands", [(rule("Vn_b"), True), (rule("Vn_b") - 5, False)])
def test_a_via_keeps_the_via_spacing_and_no_more(gap, lands):
    canvas = Canvas("case")
    canvas.box("Via2.drawing", Box(5905, 9095 + gap, 6095, 9285 + gap))
    terminals = [Terminal("a", "Metal2", Box(1000, 8850, 6300, 9150)),
                 Terminal("a", "Metal3", Box(5850, 6000, 6150, 12000))]
    routes = route(canvas, terminals, AREA)
    assert joined(routes, terminals, "a")
    assert (("Via2", Box(5905, 8905, 6095, 9095)) in routes["a"]) == lands


@pytest.mark.parametrize("top, height", [(3240, 290), (3235, 480)])
def test_a_via_on_a_pad_under_the_minimum_area_gets_a_longer_stub(top, height):
    canvas = Canvas("case")
    terminals = [Terminal("a", "Metal2", Box(1000, 2850, 9000, 3150)),
                 Terminal("a", "Metal3", Box(5850, 2760, 6150, top))]
    for terminal in terminals:
        canvas.box(f"{terminal.layer}.drawing", terminal.box)
    routes = route(canvas, terminals, AREA)
    assert joined(routes, terminals, "a")
    assert [box.height for layer, box in routes["a"] if layer == "Metal3"] == [height]
    assert rule_problems(canvas) == []


@pytest.mark.parametrize("high, count", [(1050, 2), (1045, 1)])
def test_grid_lines_need_room_for_half_a_wire(high, count):
    lines = Lines(0, high, 300)
    assert lines.count == count
    assert lines.at(lines.count - 1) + 150 <= high


def test_an_area_without_a_grid_line_is_refused():
    Lines(0, 300, 150)
    with pytest.raises(ValueError, match="holds no grid line"):
        Lines(0, 295, 150)
    with pytest.raises(ValueError, match="holds no grid line"):
        route(Canvas("case"), [], Box(0, 0, 295, 5000))


def pair(net, length):
    return [Terminal(net, "Metal2", Box(0, 0, 300, 300)), Terminal(net, "Metal2", Box(length, 0, length + 300, 300))]


def test_the_longest_net_routes_first_whatever_the_listing():
    terminals = pair("short", 1000) + pair("long", 5000)
    assert routing_order(terminals) == ["long", "short"]
    assert routing_order(terminals[2:] + terminals[:2]) == ["long", "short"]
    assert routing_order(pair("b", 1000) + pair("a", 1000)) == ["a", "b"]


def test_a_given_order_comes_first():
    terminals = pair("short", 1000) + pair("long", 5000) + pair("mid", 3000)
    assert routing_order(terminals, ["short"]) == ["short", "long", "mid"]
    assert routing_order(terminals + [Terminal("lone", "Metal3", Box(0, 0, 300, 300))],
                         ["lone", "mid"]) == ["mid", "long", "short"]


@pytest.mark.parametrize("order, message", [(["nothing"], "no terminal"), (["short", "short"], "twice")])
def test_a_wrong_order_is_refused(order, message):
    with pytest.raises(ValueError, match=message):
        routing_order(pair("short", 1000), order)


def test_the_grid_follows_the_most_terminal_centres_whatever_the_listing():
    spans = [(850, 1150), (1050, 1350), (2050, 2350)]
    assert grid_phase(spans, 0) == grid_phase(spans[::-1], 0) == 400
    assert grid_phase([(850, 1150), (1050, 1350)], 450) == grid_phase([(1050, 1350), (850, 1150)], 450) == 0
    assert grid_phase([(0, 305)], 450) == 450


def test_terminals_join_nearest_first_whatever_the_listing():
    first = Terminal("a", "Metal2", Box(1000, 2850, 3000, 3150))
    near = Terminal("a", "Metal2", Box(6000, 2850, 8000, 3150))
    far = Terminal("a", "Metal3", Box(17850, 12000, 18150, 15000))
    results = []
    for listing in ([first, near, far], [first, far, near]):
        routes = route(Canvas("case"), listing, AREA)
        assert joined(routes, listing, "a")
        results.append(sorted(routes["a"], key=str))
    assert results[0] == results[1]


@pytest.mark.parametrize("fields, error, message", [
    (("a", "Metal4", Box(0, 0, 300, 300)), ValueError, "lands only on Metal2 or Metal3"),
    (("a", "Metal1", Box(0, 0, 300, 300)), ValueError, "lands only on Metal2 or Metal3"),
    (("", "Metal2", Box(0, 0, 300, 300)), ValueError, "is not a name"),
    (("a", "Metal2", Box(0, 0, 303, 300)), ValueError, "off the 5 nm grid"),
    (("a", "Metal2", Box(0, 0, 0, 300)), ValueError, "empty"),
    (("a", "Metal2", (0, 0, 300, 300)), TypeError, "not a Box"),
])
def test_a_garbled_terminal_is_refused(fields, error, message):
    with pytest.raises(error, match=message):
        Terminal(*fields)


def test_route_refuses_an_order_of_unknown_nets():
    canvas, terminals = row_case()
    with pytest.raises(ValueError, match="order names b, which has no terminal"):
        route(canvas, terminals, AREA, order=["b"])
    assert canvas.region("Metal2.drawing").is_empty()


def test_a_terminal_that_is_not_one_is_refused():
    with pytest.raises(TypeError, match="is not a Terminal"):
        route(Canvas("case"), [("a", "Metal2", Box(0, 0, 300, 300))], AREA)


def test_a_terminal_outside_the_area_is_refused():
    terminals = [Terminal("a", "Metal2", Box(1000, 2850, 3000, 3150)),
                 Terminal("a", "Metal2", Box(30000, 2850, 32000, 3150))]
    with pytest.raises(ValueError, match=r"net a: terminal Metal2 \(30000, 2850; 32000, 3150\) has no free grid"):
        route(Canvas("case"), terminals, AREA)


@pytest.mark.parametrize("drawn_shape", [True, False])
def test_terminals_of_two_nets_on_one_shape_are_refused(drawn_shape):
    canvas = Canvas("case")
    terminals = [Terminal("a", "Metal2", Box(1000, 2850, 3000, 3150)),
                 Terminal("a", "Metal2", Box(12000, 2850, 14000, 3150)),
                 Terminal("b", "Metal2", Box(5000 if drawn_shape else 2000, 2850, 6000, 3150)),
                 Terminal("b", "Metal2", Box(12000, 8850, 14000, 9150))]
    if drawn_shape:
        canvas.box("Metal2.drawing", Box(1000, 2850, 6000, 3150))
    with pytest.raises(ValueError, match="one Metal2 shape joins terminals of nets a and b"):
        route(canvas, terminals, AREA)


def kit_drc(canvas: Canvas, folder) -> dict[str, int]:
    """Items per rule from the kit's metaln and vian tables and its maximal deck, which holds the area and
    endcap rules."""
    drc = kit.klayout_dir() / "tech" / "drc"
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on the PATH"
    gds = folder / f"{canvas.cell.name}.gds"
    canvas.write(gds)
    top = canvas.cell.name

    tables = folder / f"{gds.stem}_{top}_metaln_vian.lyrdb"
    subprocess.run([sys.executable, str(drc / "run_drc.py"), f"--path={gds}", f"--run_dir={folder}",
                    "--table=metaln", "--table=vian", "--mp=1", f"--topcell={top}"],
                   capture_output=True, timeout=300)
    maximal = folder / "maximal.lyrdb"
    subprocess.run([klayout, "-b", "-r", str(drc / "rule_decks" / "sg13g2_maximal.drc"), "-rd", f"input={gds}",
                    "-rd", f"report={maximal}", "-rd", f"log={folder / 'maximal.log'}", "-rd", "run_mode=deep",
                    "-rd", "threads=1", "-rd", f"topcell={top}"], check=True, capture_output=True, timeout=300)

    counts = {}
    for report in (tables, maximal):
        assert report.is_file(), f"the DRC wrote no report {report.name}"
        database = rdb.ReportDatabase("")
        database.load(str(report))
        for category in database.each_category():
            counts[category.name()] = counts.get(category.name(), 0) + category.num_items()
    missing = [name for name in KIT_RULES if name not in counts]
    assert not missing, f"the DRC reports hold no rule {', '.join(missing)}"
    return {name: counts[name] for name in KIT_RULES}


def test_kit_drc_passes_routed_nets(tmp_path):
    canvas, terminals, area = few_nets()
    route(canvas, terminals, area)
    errors = kit_drc(canvas, tmp_path)
    assert errors == dict.fromkeys(KIT_RULES, 0)


def test_kit_drc_sees_faulty_metal(tmp_path):
    errors = kit_drc(faulty(), tmp_path)
    assert {name for name, count in errors.items() if count} == {"M2.b", "M2.d", "M3.c1"}
