import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from layout_reader import gates, read  # noqa: E402
from primitives import flip_flop, inverter, rows  # noqa: E402
from primitives.magic import Layout  # noqa: E402
from primitives.mos import MosRow, SizeError  # noqa: E402

GAP = rows.TRACK_GAP


# track levels in one channel

@pytest.mark.parametrize("lower,upper", [("a", "b"), ("b", "a")])
def test_shared_column_puts_the_lower_rows_net_below(lower, upper):
    spans = {lower: (0.0, 0.0), upper: (0.0, 0.0)}
    level, count = rows.levels([(lower, 0.0)], [(upper, 0.0)], spans)
    assert level[lower] < level[upper] and count == 2


def _crossing(offset):
    spans = {"a": (0.0, 10.0 + offset), "b": (offset, 10.0)}
    return rows.levels([("a", 0.0), ("b", 10.0)], [("b", offset), ("a", 10.0 + offset)], spans)


def test_columns_one_reach_apart_do_not_collide():
    _, count = _crossing(rows.REACH)
    assert count == 2
    with pytest.raises(rows.RoutingError):
        _crossing(rows.REACH - 0.005)


def test_crossing_columns_cannot_be_routed():
    spans = {"a": (0.0, 2.0), "b": (0.0, 2.0)}
    with pytest.raises(rows.RoutingError, match="a, b"):
        rows.levels([("a", 0.0), ("b", 2.0)], [("b", 0.0), ("a", 2.0)], spans)


def test_spans_share_a_level_only_with_room_between():
    apart = {"a": (0.0, 1.0), "b": (1.0 + GAP, 2.0)}
    level, count = rows.levels([("a", 0.0), ("b", 2.0)], [], apart)
    assert count == 1 and level["a"] == level["b"]
    close = {"a": (0.0, 1.0), "b": (1.0 + GAP - 0.005, 2.0)}
    level, count = rows.levels([("a", 0.0), ("b", 2.0)], [], close)
    assert count == 2 and level["a"] != level["b"]


def test_empty_channel_has_no_levels():
    assert rows.levels([], [], {}) == ({}, 0)


# rows

def test_rows_refuse_mixed_strips_and_a_tap_on_nmos():
    n = MosRow("n", 0.42, ["a", "b"], [("g", 0.5)], bulk="vss", gate_side="below")
    p = MosRow("p", 0.42, ["a", "b"], [("g", 0.5)], bulk="vdd", gate_side="below")
    with pytest.raises(ValueError, match="kind"):
        rows.Row([n, p])
    with pytest.raises(ValueError, match="tap"):
        rows.Row([n], tap=True)
    with pytest.raises(ValueError, match="at least one"):
        rows.Row([])


def test_pmos_rows_must_share_one_well():
    def row(kind, side):
        bulk = "vss" if kind == "n" else "vdd"
        return rows.Row([MosRow(kind, 0.42, [bulk, "x"], [("g", 0.5)], bulk=bulk,
                                gate_side=side)])
    with pytest.raises(ValueError, match="n-well"):
        rows.draw(Layout("x"), [row("p", "below"), row("n", "above"), row("p", "below")])


def test_tap_needs_a_bulk_column():
    strip = MosRow("p", 0.42, ["a", "b"], [("g", 0.5)], bulk="vdd", gate_side="above")
    with pytest.raises(rows.RoutingError, match="bulk"):
        rows.draw(Layout("x"), [rows.Row([strip], tap=True)])


def test_every_net_gets_metal_and_a_joiner_only_across_channels():
    layout = Layout("inv")
    metal = rows.draw(layout, inverter.rows(0.42, 0.42, 0.5, 2))
    assert sorted(metal) == ["in", "out", "vdd", "vss"]
    assert metal["in"]["joiner"] is not None and len(metal["in"]["tracks"]) == 2
    assert metal["out"]["joiner"] is None and len(metal["out"]["tracks"]) == 1


# inverter and flip-flop

def test_inverter_fingers_share_sources():
    _, subckt = inverter.core("inv", fingers=3)
    assert len(subckt.devices) == 6
    drains = {nodes[0] for _, _, nodes, _ in subckt.devices}
    sources = {nodes[2] for _, _, nodes, _ in subckt.devices}
    assert drains | sources == {"out", "vss", "vdd"}


@pytest.mark.parametrize("fingers", [0, -1, 1.5, "2"])
def test_inverter_refuses_a_bad_finger_count(fingers):
    with pytest.raises(ValueError, match="fingers"):
        inverter.core("inv", fingers=fingers)


def test_generators_refuse_a_finger_under_the_binned_width():
    with pytest.raises(SizeError, match="0.42"):
        inverter.core("inv", wp=0.415)
    with pytest.raises(SizeError, match="0.42"):
        flip_flop.core("ff", wn=0.415)


def _edges(subckt):
    """(kind, gate, {drain, source}) of every device."""
    kind = {"sky130_fd_pr__nfet_g5v0d10v5": "n", "sky130_fd_pr__pfet_g5v0d10v5": "p"}
    return sorted((kind[m], nodes[1], tuple(sorted((nodes[0], nodes[2]))))
                  for _, m, nodes, _ in subckt.devices)


def test_flip_flop_is_the_transmission_gate_master_slave():
    _, subckt = flip_flop.core("ff")
    want = [
        # clock inverter
        ("n", "clk", ("clkb", "vss")), ("p", "clk", ("clkb", "vdd")),
        # input gate, open while clk is low
        ("n", "clkb", ("d", "master_in")), ("p", "clk", ("d", "master_in")),
        # master NOR with clear, its feedback inverter and gate
        ("n", "master_in", ("master", "vss")), ("n", "clear", ("master", "vss")),
        ("p", "clear", ("master_series", "vdd")), ("p", "master_in", ("master", "master_series")),
        ("n", "master", ("master_back", "vss")), ("p", "master", ("master_back", "vdd")),
        ("n", "clk", ("master_back", "master_in")), ("p", "clkb", ("master_back", "master_in")),
        # slave gate, open while clk is high
        ("n", "clk", ("master", "slave_in")), ("p", "clkb", ("master", "slave_in")),
        # slave NOR with clear, its feedback inverter and gate
        ("n", "slave_in", ("q", "vss")), ("n", "clear", ("q", "vss")),
        ("p", "clear", ("slave_series", "vdd")), ("p", "slave_in", ("q", "slave_series")),
        ("n", "q", ("qb", "vss")), ("p", "q", ("qb", "vdd")),
        ("n", "clkb", ("qb", "slave_in")), ("p", "clk", ("qb", "slave_in")),
    ]
    assert _edges(subckt) == sorted(want)


def test_flip_flop_draws_its_gates_at_the_sizes_asked_for():
    layout, _ = flip_flop.core("ff", wn=0.5, wp=1.0, length=0.6, keeper_length=1.2)
    paint, _ = read(layout.tcl())
    assert gates(paint) == sorted([("n", 0.5, 0.6)] * 9 + [("n", 0.5, 1.2)] * 2
                                  + [("p", 1.0, 0.6)] * 9 + [("p", 1.0, 1.2)] * 2)


def test_flip_flop_keepers_are_the_two_feedback_inverters():
    _, subckt = flip_flop.core("ff", length=0.5, keeper_length=1.0)
    kind = {"sky130_fd_pr__nfet_g5v0d10v5": "n", "sky130_fd_pr__pfet_g5v0d10v5": "p"}
    long = sorted((kind[m], nodes[1], tuple(sorted((nodes[0], nodes[2]))))
                  for _, m, nodes, sizes in subckt.devices if sizes["l"] == 1.0)
    assert long == sorted([("n", "master", ("master_back", "vss")),
                           ("p", "master", ("master_back", "vdd")),
                           ("n", "q", ("qb", "vss")), ("p", "q", ("qb", "vdd"))])


def test_pull_stage_breaks_its_pull_down_on_en():
    from primitives import starved_inverter
    _, subckt = starved_inverter.core("stage", enable_pull=True)
    edges = _edges(subckt)
    assert edges.count(("n", "en", ("nen", "nmid"))) == 2
    assert edges.count(("n", "in", ("nen", "out"))) == 2
    assert ("p", "en", ("out", "vdd")) in edges
    _, plain = starved_inverter.core("stage")
    assert not [e for e in _edges(plain) if e[1] == "en"]
