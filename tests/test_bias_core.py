import copy

import pytest

from oscillator import bias_core, schematic
from primitives.rows import RoutingError

DESIGN = schematic.read()


def devices(subckt):
    """name: (drain, gate, source, bulk, model, W, L) of the devices at the top of the cell"""
    out = {}
    for name, model, nodes, params in subckt.devices:
        out[name] = (*nodes, model, params["w"], params["l"])
    return out


def instances(subckt):
    return {line.split()[0][1:]: line.split()[1:] for line in subckt.lines
            if line.split()[-1].startswith("bias_core")}


@pytest.fixture(scope="module")
def built():
    return bias_core.core("bias_core", DESIGN)


# subcircuit

def test_ports_and_their_order(built):
    _, subckt = built
    assert subckt.ports == ["vdd", "vss", "en", "en_n", "trim0_n", "trim1_n", "trim2_n", "trim3_n",
                            "nbias", "pbias"]


def test_ladder_switch_sits_between_pref_and_the_ladder_on_en_n(built):
    _, subckt = built
    switches = [d for name, d in devices(subckt).items() if name.startswith("L")]
    block = DESIGN["ladder_switch"]
    assert len(switches) == block["fingers"]
    for d in switches:
        assert d[:4] == ("ladder_top", "en_n", "pref", "vdd")
        assert d[5:] == (block["width"], block["length"])
    assert instances(subckt)["ladder"][:3] == ["ladder_top", "vss", "vss"]


def test_bank_units_count_base_plus_groups_and_the_reference(built):
    _, subckt = built
    bank = DESIGN["bank"]
    units = [d for name, d in devices(subckt).items() if name.startswith("U")]
    by_drain = {}
    for d in units:
        if d[1] == "pref":
            by_drain[d[0]] = by_drain.get(d[0], 0) + 1
    assert by_drain == {"pref": bank["reference"], "nbias": bank["base"], "group0": 1,
                        "group1": 2, "group2": 4, "group3": 8}
    assert {d[6] for d in units} == {bank["length"]}


def test_trim_switches_are_active_low_into_nbias(built):
    _, subckt = built
    switches = {d[1]: d for name, d in devices(subckt).items() if name.startswith("S")}
    assert sorted(switches) == ["trim0_n", "trim1_n", "trim2_n", "trim3_n"]
    for k, d in switches.items():
        assert d[0] == "nbias" and d[2] == f"group{k[4]}" and d[4].endswith("pfet_g5v0d10v5")


def test_enable_cuts_the_pbias_feed_and_pulls_pbias_up(built):
    _, subckt = built
    found = devices(subckt)
    feed_switch = [d for name, d in found.items() if name.startswith("E")]
    pull = [d for name, d in found.items() if name.startswith("Q")]
    assert feed_switch and all(d[:4] == ("pbias", "en", "feed", "vss") for d in feed_switch)
    assert pull and all(d[:4] == ("pbias", "en", "vdd", "vdd") for d in pull)


def test_the_nbias_diode_and_feed_share_their_gate(built):
    _, subckt = built
    nmos = [d for name, d in devices(subckt).items() if name.startswith("M") and d[1] != "vss"]
    assert sorted(d[:3] for d in nmos) == [("feed", "nbias", "vss"), ("nbias", "nbias", "vss")]


def test_each_bias_net_has_its_decoupling_to_its_own_rail(built):
    _, subckt = built
    found = instances(subckt)
    assert found["nbias_decoupling"][:2] == ["nbias", "vss"]
    assert found["pbias_decoupling"][:2] == ["pbias", "vdd"]


def test_the_pll_option_takes_the_diode_and_bank_off_nbias():
    _, subckt = bias_core.core("bias_core", DESIGN, pll=True)
    found = devices(subckt)
    diode = [d for name, d in found.items() if name.startswith("M") and d[0] == d[1] != "vss"]
    assert diode and all(d[0] == "nbias_diode" for d in diode)
    assert all(d[0] == "nbias_diode" for name, d in found.items() if name.startswith("S"))
    feed = [d for name, d in found.items() if d[0] == "feed" and d[1] != "vss"]
    assert feed and all(d[1] == "nbias" for d in feed)


def test_a_decoupling_well_on_the_other_rail_is_refused():
    design = copy.deepcopy(DESIGN)
    design["nbias_decoupling"]["well"] = "vdd"
    with pytest.raises(ValueError, match="nbias is decoupled to vss"):
        bias_core.core("bias_core", design)


def test_the_schematic_instantiates_the_cell():
    top = schematic.subcircuit(DESIGN)
    line = next(line for line in top.lines if line.startswith("Xbias_core "))
    assert line.split()[1:] == ["vdd", "vss", "en", "en_n", "trim0_n", "trim1_n", "trim2_n",
                                "trim3_n", "nbias", "pbias", "ring_oscillator_bias_core"]


# layout

def test_every_port_is_labelled_on_metal_at_the_left_edge(built):
    layout, _ = built
    edge = layout.bbox().x0
    names = [p.name for p in layout.ports]
    assert sorted(names) == sorted(bias_core.PORTS)
    for port in layout.ports:
        assert port.layer == "metal2"
        assert port.box.x0 == pytest.approx(edge)


def test_the_rings_hold_the_pmos_stack_above_the_rest(built):
    layout, _ = built
    placed = {instance: (cell, x, y) for cell, x, y, instance in layout.subcells}
    pmos = placed["bias_core_pmos"]
    pmos_box = pmos[0].bbox().moved(pmos[1], pmos[2])
    for name in ("bias_core_ladder", "bias_core_nmos", "bias_core_nbias_decoupling",
                 "bias_core_pbias_decoupling"):
        cell, x, y = placed[name]
        assert cell.bbox().moved(x, y).y1 < pmos_box.y0


def test_a_routing_dead_end_is_an_error_not_a_short(monkeypatch):
    monkeypatch.setattr(bias_core, "_clear", lambda *args: False)
    with pytest.raises(RoutingError, match="no room|joiner"):
        bias_core.core("bias_core", DESIGN)


def test_the_schematic_s_bias_core_is_the_drawn_cell_s_subcircuit():
    top = schematic.subcircuit(DESIGN)
    child = next(c for c in top.children if c.name == "ring_oscillator_bias_core")
    _, drawn = bias_core.core("ring_oscillator_bias_core", DESIGN)
    assert child.text() == drawn.text()
