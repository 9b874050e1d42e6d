from pathlib import Path

import gdstk
import pytest

from samplechain.kit import LAYERS, RULES
from samplechain.layout import cell
from samplechain.layout import primitives as prim
from samplechain.layout.router import Net, Result, Router

CASES = Path(__file__).resolve().parent / "cases"


def write(tmp_path, body, ports="A B VDD VSS"):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt c {ports}\n{body}\n.ends c\n")
    return path


def drawn(case, name, tmp_path):
    ports, instances, lines = cell._read(CASES / case, name)
    library = cell.draw_cell(ports, instances, name, cell.matched_groups(instances, lines))
    out = tmp_path / f"{name}.gds"
    library.write_gds(out)
    top = gdstk.read_gds(out).top_level()
    assert [c.name for c in top] == [name]
    return ports, top[0]


def layer(top, name):
    number, datatype = LAYERS[name]
    return top.get_polygons(layer=number, datatype=datatype)


def merged(polygons):
    return gdstk.boolean(polygons, [], "or")


@pytest.fixture(scope="module")
def miller(tmp_path_factory):
    return drawn("miller.spice", "miller", tmp_path_factory.mktemp("miller"))


def test_follower_is_drawn_with_every_port_labelled(tmp_path):
    ports, top = drawn("follower.spice", "follower", tmp_path)
    texts = {label.text for label in top.labels}
    assert texts == set(ports)


def test_port_labels_on_met1_or_met2_at_the_edge(miller):
    ports, top = miller
    (x0, y0), (x1, y1) = top.bounding_box()
    assert {label.text for label in top.labels} == set(ports)
    for label in top.labels:
        kind = {LAYERS["met1.label"]: "met1", LAYERS["met2.label"]: "met2"}.get((label.layer, label.texttype))
        assert kind is not None, label.text
        x, y = label.origin
        assert min(x - x0, x1 - x, y - y0, y1 - y) <= prim.SQUARE, label.text
        assert any(gdstk.inside([(x, y)], polygon)[0] for polygon in layer(top, kind)), label.text


def test_one_shared_nwell_around_every_pmos(miller):
    _, top = miller
    wells = merged(layer(top, "nwell"))
    assert len(wells) == 1
    p_diff = gdstk.boolean(layer(top, "diff"), layer(top, "psdm"), "and")
    assert p_diff
    assert gdstk.boolean(p_diff, wells, "not") == []
    n_taps = merged(gdstk.boolean(layer(top, "tap"), layer(top, "nsdm"), "and"))
    assert len(n_taps) == 1
    assert gdstk.boolean(n_taps, wells, "not") == []
    n_diff = gdstk.boolean(layer(top, "diff"), layer(top, "nsdm"), "and")
    assert gdstk.boolean(n_diff, wells, "and") == []


def test_one_closed_ptap_ring_around_every_nmos(miller):
    _, top = miller
    p_taps = merged(gdstk.boolean(layer(top, "tap"), layer(top, "psdm"), "and"))
    assert len(p_taps) == 1
    ring = p_taps[0]
    (rx0, ry0), (rx1, ry1) = ring.bounding_box()
    hull = gdstk.rectangle((rx0, ry0), (rx1, ry1))
    holes = gdstk.boolean([hull], [ring], "not")
    assert holes
    n_diff = gdstk.boolean(layer(top, "diff"), layer(top, "nsdm"), "and")
    assert n_diff and gdstk.boolean(n_diff, holes, "not") == []


def test_thick_oxide_covers_diffusion_and_taps(miller):
    _, top = miller
    active = layer(top, "diff") + layer(top, "tap")
    assert gdstk.boolean(active, layer(top, "hvi"), "not") == []


def test_no_met3_or_met4_over_any_transistor(miller):
    _, top = miller
    upper = layer(top, "met3") + layer(top, "met4") + layer(top, "capm")
    assert upper
    diffusion = merged(layer(top, "diff"))
    assert gdstk.boolean(upper, diffusion, "and") == []
    wells = merged(layer(top, "nwell"))
    assert gdstk.boolean(upper, wells, "and") == []


def test_half_size_conveyor_fits_its_area(tmp_path):
    ports, top = drawn("ccii_pos_half.spice", "ccii_pos", tmp_path)
    (x0, y0), (x1, y1) = top.bounding_box()
    assert (x1 - x0) * (y1 - y0) <= 4500
    assert {label.text for label in top.labels} == set(ports)
    upper = layer(top, "met3") + layer(top, "met4")
    assert gdstk.boolean(upper, merged(layer(top, "diff")), "and") == []
    assert gdstk.boolean(upper, merged(layer(top, "nwell")), "and") == []


def test_current_order_puts_the_output_path_first():
    ports, instances = cell.read_subckt(CASES / "follower.spice", "follower")
    order = [i.name for i in cell._current_order(instances, ports)]
    # XM1, XM2 and XM4 have a drain or source on a port other than a supply, XM3 sits under XM2
    assert order == ["XM1", "XM2", "XM4", "XM3"]
    reverse = [i.name for i in cell._current_order(list(reversed(instances)), ports)]
    assert reverse == ["XM4", "XM2", "XM1", "XM3"]


@pytest.mark.parametrize("body, message", [
    ("XM1 A B VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1", "takes 4 nets"),
    ("XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1", "not allowed"),
    ("XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1", "has no l"),
    ("XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1u l=1", "not a plain number"),
    ("M1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1", "cannot read line"),
    ("XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1.5", "whole number"),
])
def test_garbled_netlist_refused(tmp_path, body, message):
    with pytest.raises(ValueError, match=message):
        cell.read_subckt(write(tmp_path, body), "c")


PAIR = ("XM1 A B S VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=2\n"
        "XM2 B A S VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=2\n"
        "XM3 S A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=2\n"
        "XC1 A B sky130_fd_pr__cap_mim_m3_1 w=4 l=4")


@pytest.mark.parametrize("line, message", [
    ("* match M1", "two devices at least"),
    ("* match M1 M9", "M9, which is not in the subckt"),
    ("* match M1 C1", "not a transistor"),
    ("* match M1 M3", "differs from XM1"),
    ("* match M1 M2\n* match M2 M1", "matched twice"),
])
def test_garbled_match_refused(tmp_path, line, message):
    with pytest.raises(ValueError, match=message):
        cell.read_matches(write(tmp_path, PAIR + "\n" + line), "c")


def test_match_lines_name_devices_with_or_without_the_prefix(tmp_path):
    groups = cell.read_matches(write(tmp_path, PAIR + "\n* match M1 XM2"), "c")
    assert [[i.name for i in group] for group in groups] == [["XM1", "XM2"]]
    assert cell.read_matches(write(tmp_path, PAIR), "c") == []
    groups = cell.read_matches(CASES / "ccii_pos_half.spice", "ccii_pos")
    assert len(groups) == 12


def test_missing_netlist_and_subckt_refused(tmp_path):
    with pytest.raises(ValueError, match="no such netlist"):
        cell.read_subckt(tmp_path / "absent.spice", "c")
    with pytest.raises(ValueError, match="no subckt other"):
        cell.read_subckt(write(tmp_path, "XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1"), "other")


def test_multiplier_refused(tmp_path):
    ports, instances = cell.read_subckt(write(tmp_path, "XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=2"), "c")
    with pytest.raises(ValueError, match="m=2"):
        cell.draw_cell(ports, instances, "c")


def test_main_fails_with_status_2(tmp_path, capsys):
    assert cell.main([str(tmp_path / "absent.spice"), "c", str(tmp_path / "c.gds")]) == 2
    assert "no such netlist" in capsys.readouterr().err


def mos(name, d, g, s, w=8.0, nf=4, l=2.0, model=cell.NFET):
    return cell.Instance(name, model, {"d": d, "g": g, "s": s, "b": "VSS"}, w, l, nf)


def order(chain):
    return [finger.device for island in chain.islands for finger in island.fingers]


def test_interdigitation_order_of_a_matched_group():
    a, b = mos("XMA", "DA", "G", "S"), mos("XMB", "DB", "G", "S")
    chain, = cell.matched_chain((a, b))
    assert order(chain) == [None, "XMA", "XMA", "XMB", "XMB", "XMA", "XMA", "XMB", "XMB", None]
    assert len(chain.islands) == 1
    assert chain.islands[0].nets == ["S", "S", "DA", "S", "DB", "S", "DA", "S", "DB", "S", "S"]
    chain, = cell.matched_chain((b, a))
    assert order(chain) == [None, "XMB", "XMB", "XMA", "XMA", "XMB", "XMB", "XMA", "XMA", None]


def test_odd_finger_counts_interdigitate_with_a_break():
    a, b = mos("XMA", "DA", "G", "S", 6.0, 3), mos("XMB", "DB", "G", "S", 6.0, 3)
    chain, = cell.matched_chain((a, b))
    fingers = order(chain)
    assert fingers.count("XMA") == 3 and fingers.count("XMB") == 3
    assert fingers[1:3] == ["XMA", "XMA"] and fingers[3:5] == ["XMB", "XMB"]
    assert chain.islands[0].nets[0] == "S" and chain.islands[-1].nets[-1] == "S"


def test_matched_devices_without_a_shared_node_break_the_diffusion():
    a, b = mos("XMA", "DA", "G", "SA"), mos("XMB", "DB", "G", "SB")
    chain, = cell.matched_chain((a, b))
    assert [island.nets for island in chain.islands] == [
        ["SA", "SA", "DA", "SA"], ["SB", "DB", "SB"], ["SA", "DA", "SA"], ["SB", "DB", "SB", "SB"]]


def test_dummies_at_both_ends_are_shorted_to_their_strip():
    a, b = mos("XMA", "DA", "GA", "S"), mos("XMB", "DB", "GB", "S")
    for group in ((a, b), (b, a)):
        chain, = cell.matched_chain(group)
        first, last = chain.islands[0], chain.islands[-1]
        assert first.fingers[0].dummy and last.fingers[-1].dummy
        assert first.fingers[0].gate == first.nets[0] == first.nets[1] == "S"
        assert last.fingers[-1].gate == last.nets[-1] == last.nets[-2] == "S"
        assert sum(f.dummy for island in chain.islands for f in island.fingers) == 2
        assert {chain.top_gate, chain.bottom_gate} == {"GA", "GB"}


def test_long_groups_are_cut_into_rows_with_their_own_dummies():
    a, b = mos("XMA", "DA", "G", "S", 16.0, 8), mos("XMB", "DB", "G", "S", 16.0, 8)
    whole, = cell.matched_chain((a, b))
    limit = (whole.span + 2 * whole.pitch) / 2
    rows = cell.matched_chain((a, b), limit)
    assert len(rows) == 2
    for chain in rows:
        assert chain.span <= limit
        fingers = order(chain)
        assert fingers[0] is None and fingers[-1] is None
        assert fingers.count("XMA") == fingers.count("XMB") == 4
    a, b = mos("XMA", "DA", "G", "S", 4.0, 2), mos("XMB", "DB", "G", "S", 4.0, 2)
    for group in ((a, b), (b, a)):
        rows = cell.matched_chain(group, 1.0)
        assert len(rows) == 1 and set(order(rows[0])) == {None, "XMA", "XMB"}


def footprint(chain, x, y):
    low, high = chain.outline()[1], chain.outline()[3]
    return (x, y + low, x + chain.span + cell.CHAIN_GAP, y + high + prim.ROW_SPACE)


def test_skyline_keeps_chains_apart_and_under_the_limit_in_any_order():
    chains = [cell.single_chain(mos(f"XM{index}", "D", "G", "S", width, nf))[0]
              for index, (width, nf) in enumerate([(8.0, 4), (3.0, 1), (6.0, 2), (4.0, 2), (2.0, 1)])]
    limit = chains[0].span + cell.CHAIN_GAP + chains[1].span
    for listed in (chains, list(reversed(chains))):
        for order in cell.ORDERS:
            region = cell.lay_region("n", listed, limit, order)
            assert sorted(c.name for c, _, _ in region.placements) == sorted(c.name for c in chains)
            boxes = [footprint(*placed) for placed in region.placements]
            for index, a in enumerate(boxes):
                assert a[0] >= cell.FIRST_STRIP - 1e-9 and a[2] <= cell.FIRST_STRIP + limit + cell.CHAIN_GAP + 1e-9
                for b in boxes[index + 1:]:
                    assert not cell._overlap(a, b)
            for chain, x, y in region.placements:
                assert prim.on_pitch(x) and prim.on_pitch(y + chain.top_contact)
    with pytest.raises(ValueError, match="longer than the row limit"):
        cell.lay_region("n", chains, chains[0].span - 1)


def test_skyline_sets_the_tallest_first_lowest():
    tall, short = (cell.single_chain(mos(name, "D", "G", "S", width, 2))[0] for name, width in (("XT", 12.0), ("XS", 2.0)))
    for listed in ([tall, short], [short, tall]):
        region = cell.lay_region("n", listed, tall.span, "height")
        placed = {c.name: y for c, _, y in region.placements}
        assert placed["XT"] < placed["XS"]


def test_plan_takes_the_least_box_whatever_the_order(tmp_path):
    ports, instances, lines = cell._read(CASES / "miller.spice", "miller")
    groups = cell.matched_groups(instances, lines)
    caps = [i for i in instances if i.model == cell.MIM]
    boxes = []
    for listed in (instances, list(reversed(instances))):
        *_, box, _, _ = cell.plan(listed, groups, caps)
        boxes.append(round(cell._area(box), 3))
    assert boxes[0] == boxes[1]
    n_chains = cell.build_chains([i for i in instances if i.model == cell.NFET], [])
    one_row = cell.lay_region("n", n_chains, 1000.0)
    assert boxes[0] <= (one_row.right + 20) * (one_row.top + 40)


def test_latchup_strips_keep_every_diffusion_near_a_tap():
    chains = [cell.single_chain(mos(f"XM{index}", "D", "G", "S", 40.0, 4))[0] for index in range(3)]
    region = cell.lay_region("n", chains, chains[0].span)
    assert region.strips
    taps = [0.0] + region.strips + [region.top]
    for chain, _, y in region.placements:
        for point in (y, y + chain.width):
            assert min(abs(point - tap) for tap in taps) <= RULES["lu.2"]


def test_marker_gap_window():
    chain, = cell.single_chain(mos("XM1", "D", "G", "S", 4.0, 2))
    below = [(chain, 0.0, 0.0)]
    reach = 2 * RULES["hvntm.3"] + RULES["hvntm.2"]
    assert cell._marker_gap(chain, 0.0, chain.width + reach - 0.01, below)
    assert not cell._marker_gap(chain, 0.0, chain.width + reach + 0.2, below)
    assert not cell._marker_gap(chain, 0.0, chain.width + 0.5, below)
    assert not cell._marker_gap(chain, 100.0, chain.width + reach - 0.01, below)
    # beside at the chain gap: a long face is closed, a short one leaves a neck
    beside = chain.span + cell.CHAIN_GAP
    assert not cell._marker_gap(chain, beside, 0.3, below)
    assert cell._marker_gap(chain, beside, chain.width + 0.3, below)
    assert not cell._marker_gap(chain, beside, chain.width + reach + 0.1, below)


def test_split_nets_finds_an_open():
    router = Router(0.0, 0.0, 12, 6)
    router.add(Net("A", pins=[[router.index(0.23, 0.46)], [router.index(2.3, 0.46)]]))
    router.add(Net("B", pins=[[router.index(0.23, 0.92)]], port=True))
    result = router.route()
    assert cell.split_nets(router, result) == []
    j, i = divmod(router.index(1.15, 0.46), router.nx)
    broken = Result([list(result.owner[0]), list(result.owner[1])], dict(result.mcons), dict(result.vias),
                    dict(result.ports))
    for layer in (0, 1):
        for di in range(-1, 2):
            node = j * router.nx + i + di
            if broken.owner[layer][node] == 0:
                broken.owner[layer][node] = -1
    assert cell.split_nets(router, broken) == ["A"]
    del broken.ports["B"]
    assert cell.split_nets(router, broken) == ["A", "B"]


def test_reinforce_runs_met1_along_a_strip_until_another_net():
    router = Router(0.0, 0.0, 12, 12)
    column = [router.index(0.92, 0.23 * j) for j in range(1, 11)]
    router.add(Net("A", pins=[column, [router.index(0.92 + 0.23 * 5, 0.23)]]))
    router.add(Net("B", pins=[[router.index(0.23, 0.23 * 8)], [router.index(1.61, 0.23 * 8)]]))
    result = router.route()
    cell._reinforce(router, result, [(0, column)])
    owned = [result.owner[0][node] == 0 for node in column]
    assert all(owned[:6])
    if result.owner[0][router.index(0.92, 0.23 * 8)] == 1:
        assert not any(owned[6:9])
    assert cell.split_nets(router, result) == []


def test_corner_touch_is_filled_and_a_blocked_one_refused():
    router = Router(0.0, 0.0, 10, 10)
    router.add(Net("A"))
    router.add(Net("B"))
    result = router.route()
    at = lambda i, j: router.index(0.23 * i, 0.23 * j)
    router._take(0, at(4, 4), 0)
    router._take(0, at(5, 5), 0)
    cell._join_corners(router, result)
    assert result.owner[0][at(5, 4)] == 0 or result.owner[0][at(4, 5)] == 0
    router._take(1, at(2, 2), 0)
    router._take(1, at(3, 3), 0)
    router._take(1, at(4, 1), 1)
    router._take(1, at(1, 4), 1)
    with pytest.raises(ValueError, match="A touches itself at a corner"):
        cell._join_corners(router, result)


def test_port_goes_to_the_nearest_edge():
    router = Router(0.0, 0.0, 20, 10)
    for point, node in (((0.3, 1.2), (0, 5)), ((4.2, 1.2), (19, 5)), ((2.0, 0.1), (9, 0)), ((2.0, 2.0), (9, 9))):
        j, i = divmod(cell._edge_node(router, point), router.nx)
        assert (i, j) == node


def test_sense_pins_meet_the_net_only_at_its_port():
    router = Router(0.0, 0.0, 30, 20)
    column = lambda i, rows: [router.index(0.23 * i, 0.23 * j) for j in rows]
    net = Net("X", pins=[column(10, range(5, 9)), column(20, range(5, 9))],
              sense=[[router.index(0.23 * i, 0.23 * 15) for i in range(14, 17)]], port=True)
    net.toward = router.index(0.0, 0.23 * 10)
    router.add(net)
    result = router.route()
    assert cell.split_nets(router, result) == []
    port = router.index(*result.ports["X"])
    assert router.kept
    close = {far for near in router._neighbourhood(port) for far in router._neighbourhood(near)}
    rest = {node for layer in (0, 1) for node, owner in enumerate(result.owner[layer]) if owner == 0} - router.kept
    for node in router.kept - close:
        assert not set(router._neighbourhood(node)) & (rest - close)


def test_flush_side_clears_a_marker_neck_that_the_left_end_meets():
    placed, = cell.single_chain(mos("XMA", "D", "G", "S", 4.0, 2))
    chain, = cell.single_chain(mos("XMB", "D", "G", "S", 4.0, 2))
    band = [(placed, cell.FIRST_STRIP, 0.0)]
    step = round(cell.FIRST_STRIP + placed.span + cell.CHAIN_GAP, 3)
    width = chain.span + cell.CHAIN_GAP
    # the step's floor sets the chain's diffusion just above the placed one's, short of hvntm.1 along it
    floor = placed.width + 0.3 + chain.outline()[1]
    spots = {}
    for extra in (2, 3):
        reach = round(step + width + extra * prim.PITCH, 3)
        skyline = [(cell.FIRST_STRIP, step, 50.0), (step, reach, floor)]
        spots[extra] = [cell._spot(chain, skyline, reach, 0.0, band, side) for side in cell.SIDES]
    left, flush = spots[2]
    assert left == flush == (step, left[1])
    left, flush = spots[3]
    assert left[0] == step and flush[1] < left[1]
    assert prim.on_pitch(flush[0]) and flush[0] + width <= step + width + 3 * prim.PITCH + 1e-9


def test_unknown_side_refused():
    chain, = cell.single_chain(mos("XM1", "D", "G", "S", 4.0, 2))
    with pytest.raises(ValueError, match="side 'middle'"):
        cell.lay_region("n", [chain], chain.span, "height", "middle")


def kelvin_grid(riser):
    """Port path on met2 along row 2 to a current strip at column 8, and a sense path on met1 along
    row 4 to a gate strap at column 6, dropping to row 2 at the given column."""
    router = Router(0.0, 0.0, 12, 6)
    at = lambda i, j: j * router.nx + i
    net = Net("X", pins=[[at(8, j) for j in range(4)]], sense=[[at(6, 4), at(7, 4)]], port=True)
    router.add(net)
    size = router.size
    owner = [[-1] * size, [-1] * size]
    for i in range(9):
        owner[1][at(i, 2)] = 0
    owner[0][at(8, 2)] = 0
    sense = {(1, at(riser, 3)), (0, at(riser, 3))} | {(0, at(i, 4)) for i in range(riser, 7)}
    for layer, node in sense:
        owner[layer][node] = 0
    router.sense_metal = sense
    vias = {at(8, 2): 0, at(riser, 3): 0}
    mcons = {at(8, 2): 0, at(6, 4): 0}
    return router, Result(owner, mcons, vias, {"X": (0.0, 0.46)}), at


def test_sense_may_meet_its_net_only_next_to_the_port():
    router, result, _ = kelvin_grid(1)
    assert cell.kelvin_breaks(router, result) == []
    router, result, _ = kelvin_grid(2)
    assert cell.kelvin_breaks(router, result) == ["X"]


def test_a_cut_between_sense_and_the_net_is_refused():
    router, result, at = kelvin_grid(1)
    result.owner[1][at(4, 4)] = 0
    result.owner[1][at(4, 3)] = 0
    assert cell.kelvin_breaks(router, result) == []
    result.vias[at(4, 4)] = 0
    assert cell.kelvin_breaks(router, result) == ["X"]


def test_extra_mcons_keep_sense_and_current_apart():
    router, result, at = kelvin_grid(1)
    result.owner[0][at(8, 0)] = 0
    router.sense_metal.add((0, at(8, 0)))
    cell._extra_mcons(router, result, [(0, router.nets[0].pins[0]), (0, router.nets[0].sense[0])])
    assert at(8, 0) not in result.mcons and at(7, 4) not in result.mcons
    assert cell.kelvin_breaks(router, result) == []


def follower_with_copy():
    return [
        mos("XMB", "IB", "IB", "VSS", 2.0, 1),
        mos("XMT", "T", "IB", "VSS", 2.0, 1),
        mos("XM1", "F", "X", "T", 2.0, 1),
        mos("XM2", "G", "Y", "T", 2.0, 1),
        mos("XMO", "XC", "G", "VSS", 4.0, 2),
        mos("XMOC", "X", "VC", "XC", 4.0, 2),
        mos("XMZ", "ZC", "G", "VSS", 4.0, 2),
        mos("XMZC", "M", "VC", "ZC", 4.0, 2),
        mos("XMM", "M", "M", "VSS", 4.0, 2),
        mos("XMMZ", "Z", "M", "VSS", 4.0, 2),
        mos("XMC", "VC", "VC", "VSS", 1.0, 1),
        mos("XMS", "S", "IB", "VSS", 1.0, 1),
        mos("XMSC", "Z", "VC", "S", 1.0, 1),
    ]


def test_output_devices_follow_copies_and_mirrors():
    instances = follower_with_copy()
    found = cell.output_devices(instances, ["Y", "X", "Z", "IB", "VDD", "VSS"])
    assert found == {"XMO", "XMOC", "XMZ", "XMZC", "XMM", "XMMZ", "XMS", "XMSC"}


def test_a_diode_at_a_port_is_a_bias_input():
    instances = follower_with_copy()
    assert "XMB" not in cell.output_devices(instances, ["Y", "X", "Z", "IB", "VDD", "VSS"])
    # the same device with its gate off its drain drives the port, so it is an output
    instances[0] = mos("XMB", "IB", "T", "VSS", 2.0, 1)
    assert "XMB" in cell.output_devices(instances, ["Y", "X", "Z", "IB", "VDD", "VSS"])


def test_supply_pins_split_into_output_strips_and_the_rest():
    ring = prim.Pin("VSS", [(0.0, 0.0)], ring=True)
    out = prim.Pin("VSS", [(1.0, 0.0)], current=True, devices=("XMO",))
    shared = prim.Pin("VSS", [(2.0, 0.0)], current=True, devices=("XMT", "XMO"))
    bias = prim.Pin("VSS", [(3.0, 0.0)], current=True, devices=("XMT",))
    gate = prim.Pin("X", [(4.0, 0.0)])
    drain = prim.Pin("X", [(5.0, 0.0)], current=True, devices=("XMOC",))
    quiet = cell.quiet_pins([ring, out, shared, bias, gate, drain], ["X", "VSS"], {"XMO", "XMOC"})
    assert [pin.nodes[0][0] for pin in quiet] == [0.0, 3.0, 4.0]


def test_a_supply_without_output_devices_stays_whole():
    ring = prim.Pin("VSS", [(0.0, 0.0)], ring=True)
    bias = prim.Pin("VSS", [(1.0, 0.0)], current=True, devices=("XMT",))
    assert cell.quiet_pins([ring, bias], ["VSS"], set()) == []
    assert cell.quiet_pins([ring, bias], ["VSS"], {"XMT"}) == [ring]


def test_a_quiet_supply_strap_that_meets_the_output_strap_is_refused():
    router, result, at = kelvin_grid(1)
    router.nets[0].name = "VSS"
    result.ports = {"VSS": result.ports.pop("X")}
    assert cell.kelvin_breaks(router, result) == []
    result.owner[0][at(5, 3)] = 0
    assert cell.kelvin_breaks(router, result) == ["VSS"]


def test_drawn_supply_straps_meet_only_at_their_ports(tmp_path):
    ports, instances, lines = cell._read(CASES / "follower.spice", "follower")
    assert cell.output_devices(instances, ports) == {"XM1", "XM2", "XM3"}
    cell.draw_cell(ports, instances, "follower", cell.matched_groups(instances, lines))


def test_tail_nets_are_the_common_sources_of_the_input_pairs():
    # the input pairs and the slew boost's sense pairs
    path = Path(__file__).resolve().parents[1] / "cells" / "ccii_pos.spice"
    ports, instances, lines = cell._read(path, "ccii_pos")
    tails = cell.tail_nets(cell.matched_groups(instances, lines), ports)
    assert {net: {name.lstrip("X") for name in names} for net, names in tails.items()} \
        == {"TN": {"MN1", "MN2"}, "TP": {"MP1", "MP2"}, "TNS": {"MSN1", "MSN2"}, "TPS": {"MSP1", "MSP2"}}


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 3, 2, 1, 0], [3, 0, 4, 1, 2]])
def test_tail_first_puts_the_middle_strip_of_the_pair_first(order):
    from types import SimpleNamespace as Pin
    strips = [Pin(net="TN", current=True, devices=("XMN1", "XMN2"), nodes=[(2.0 * i, 0.0)]) for i in range(5)]
    feed = Pin(net="TN", current=True, devices=("XMNT",), nodes=[(20.0, 0.0)])
    other = Pin(net="X", current=True, devices=("XMN1",), nodes=[(1.0, 0.0)])
    pins = [other, feed] + [strips[i] for i in order]
    ordered = cell._tail_first(pins, {"TN": {"XMN1", "XMN2"}})
    assert ordered[0] is strips[2]
    assert [pin for pin in ordered[1:]] == [pin for pin in pins if pin is not strips[2]]


def test_only_the_supplies_are_widened(monkeypatch):
    widened = []
    original = cell._widen

    def spy(router, result, numbers):
        widened.extend(router.nets[number].name for number in numbers)
        return original(router, result, numbers)

    monkeypatch.setattr(cell, "_widen", spy)
    ports, instances, lines = cell._read(CASES / "miller.spice", "miller")
    cell.draw_cell(ports, instances, "miller", cell.matched_groups(instances, lines))
    # OUT carries the output current, and stays narrow like every signal port
    assert sorted(widened) == ["VDD", "VSS"]
