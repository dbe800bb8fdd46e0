import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from layout_reader import read  # noqa: E402
from primitives import (build, current_mirror, flip_flop, guard_ring, inverter,  # noqa: E402
                        mos_capacitor, resistor_ladder, sample, source_pair,
                        starved_inverter, trim_bank)
from primitives.mos import MERGE, SizeError, check_sizes, groups  # noqa: E402
from primitives.magic import Box, Layout  # noqa: E402
from primitives.mos import MosRow  # noqa: E402
from primitives.rows import Row, RoutingError, draw, label_ports, subcircuit  # noqa: E402

INSTANCES = tomllib.loads((ROOT / "primitives" / "instances.toml").read_text())
MODULES = {module.__name__.rsplit(".", 1)[1]: module for module in build.GENERATORS}
SIGNED = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["library"]["cells"]


# same-net columns on one track

def test_columns_under_merge_apart_share_a_via():
    assert groups([0.0, MERGE - 0.005]) == [[0.0, MERGE - 0.005]]
    assert groups([0.0, MERGE]) == [[0.0], [MERGE]]


def test_runs_do_not_depend_on_the_order_of_the_columns():
    assert groups([3.0, 0.0, 0.29]) == groups([0.29, 3.0, 0.0]) == [[0.0, 0.29], [3.0]]
    assert groups([0.4, 0.0, 0.8, 0.0]) == [[0.0, 0.4, 0.8]]
    assert groups([]) == []


def _vias(layout):
    paint, _ = read(layout.tcl())
    return paint.get("via1", [])


@pytest.mark.parametrize("name", ["starved_inverter_case_b", "starved_inverter_gap_029",
                                  "starved_inverter_gap_040"])
def test_out_columns_of_the_failing_cases_get_one_via(name):
    params = {k: v for k, v in INSTANCES[name].items()
              if k not in ("cell", "ring", "deep_nwell")}
    layout, _ = starved_inverter.core("stage", **params)
    vias = _vias(layout)
    widest = max(x1 - x0 for x0, _, x1, _ in vias)
    assert widest > 0.26 + 0.28
    # no two vias on one track closer than via.2 less Magic's via.4a border
    for a in vias:
        for b in vias:
            if a is not b and abs(a[1] - b[1]) < 1e-6:
                assert b[0] - a[2] > 0.06 - 1e-6 or a[0] - b[2] > 0.06 - 1e-6 or a == b


def test_tap_contact_runs_the_whole_pmos_row():
    layout, _ = flip_flop.core("ff", wn=5.0, wp=5.0, length=8.0)
    paint, _ = read(layout.tcl())
    diffusion = max(paint["mvpdiff"], key=lambda b: b[2] - b[0])
    contact = max(paint["mvnsc"], key=lambda b: b[2] - b[0])
    assert contact[2] - contact[0] > diffusion[2] - diffusion[0] - 0.5


# ranges

def _limits(module):
    for key, (low, high) in module.RANGES.items():
        yield key, low, high


def _present(cell, key, value):
    for table in INSTANCES.values():
        if table["cell"] != cell:
            continue
        if key == "outputs":
            found = len(table["ratios"]) - 1
        elif key == "ratios":
            if value in table["ratios"]:
                return True
            continue
        else:
            found = table[key]
        if abs(found - value) < 1e-9 if isinstance(value, float) else found == value:
            return True
    return False


@pytest.mark.parametrize("cell", sorted(MODULES))
def test_every_end_of_each_range_is_a_signed_off_instance(cell):
    module = MODULES[cell]
    missing = [f"{key}={value}" for key, low, high in _limits(module) for value in (low, high)
               if not _present(cell, key, value)]
    missing += [f"{key}={value}" for key, values in module.OPTIONS.items() for value in values
                if not any(t["cell"] == cell and t[key] == value for t in INSTANCES.values())]
    assert not missing
    unsigned = [n for n, t in INSTANCES.items() if t["cell"] == cell and n not in SIGNED]
    assert not unsigned


def test_every_ring_option_is_signed_off():
    rings = {(t["ring"], t["deep_nwell"]) for n, t in INSTANCES.items() if n in SIGNED}
    assert rings == {("ptap", False), ("ptap", True), ("ntap", False)}


def _largest(module):
    return {key: high for key, _, high in _limits(module) if key not in ("outputs", "ratios")}


CALLS = {
    "starved_inverter": lambda **kw: starved_inverter.core("x", **kw),
    "mos_capacitor": lambda **kw: mos_capacitor.core("x", **kw),
    "inverter": lambda **kw: inverter.core("x", **kw),
    "flip_flop": lambda **kw: flip_flop.core("x", **kw),
    "source_pair": lambda **kw: source_pair.core("x", **kw),
    "resistor_ladder": lambda **kw: resistor_ladder.core("x", **kw),
    "current_mirror": lambda **kw: current_mirror.core("x", **kw),
    "trim_bank": lambda **kw: trim_bank.core("x", **kw),
}


def _over(cell, key):
    module = MODULES[cell]
    high = module.RANGES[key][1]
    if key == "units_per_row":
        return high + 2         # an odd count is refused for its own reason
    return high + (0.005 if isinstance(high, float) else 1)


@pytest.mark.parametrize("cell,key", [(cell, key) for cell in sorted(CALLS)
                                      for key in MODULES[cell].RANGES
                                      if key not in ("outputs", "ratios")])
def test_a_size_just_over_the_largest_is_refused(cell, key):
    with pytest.raises(SizeError, match=f"{key} of .* is over the largest"):
        CALLS[cell](**{key: _over(cell, key)})


def test_mirror_refuses_a_count_and_an_output_over_the_largest():
    high = current_mirror.RANGES["ratios"][1]
    current_mirror.core("x", ratios=[high, 1])
    with pytest.raises(SizeError, match="ratios of 9 is over"):
        current_mirror.core("x", ratios=[1, high + 1])
    with pytest.raises(SizeError, match="outputs of 4 is over"):
        current_mirror.core("x", ratios=[1, 1, 1, 1, 1])


def test_sizes_at_each_end_pass_and_just_past_fail():
    ranges = {"width": (0.42, 5.0), "units": (1, 8)}
    check_sizes("cell", ranges, width=0.42, units=1)
    check_sizes("cell", ranges, width=5.0, units=8)
    for key, value, word in (("width", 0.415, "under"), ("width", 5.005, "over"),
                             ("units", 0, "under"), ("units", 9, "over")):
        with pytest.raises(SizeError, match=f"cell: {key} of {value}.* is {word}"):
            check_sizes("cell", ranges, **{key: value})
    with pytest.raises(KeyError):
        check_sizes("cell", ranges, height=1.0)
    with pytest.raises(TypeError):
        check_sizes("cell", ranges, width="wide")


def test_a_size_off_the_grid_is_refused():
    with pytest.raises(SizeError, match="wn of 1.313 um is off the 5 nm grid"):
        starved_inverter.core("x", wn=1.313)
    with pytest.raises(SizeError, match="off the 5 nm grid"):
        trim_bank.core("x", switch_length=0.502)


def test_a_ladder_segment_just_under_the_smallest_is_refused():
    with pytest.raises(SizeError, match="under"):
        resistor_ladder.core("x", segment_length=resistor_ladder.MIN_LENGTH - 0.005, segments=1)


def test_the_largest_sizes_are_drawn_by_every_generator():
    for cell, call in CALLS.items():
        if cell == "resistor_ladder":
            continue
        _, subckt = call(**_largest(MODULES[cell]))
        assert subckt.devices


def test_trim_bank_refuses_a_unit_too_short_for_two_a_row():
    with pytest.raises(RoutingError, match="a longer unit or another units_per_row"):
        trim_bank.core("x", length=0.5, base=1, reference=1, switch_width=0.42,
                       units_per_row=2)
    trim_bank.core("x", length=0.6, base=1, reference=1, switch_width=0.42, units_per_row=2)


def test_ntap_ring_refuses_a_core_with_nmos():
    layout, subckt = inverter.core("inv")
    with pytest.raises(ValueError, match="needs a PTAP ring"):
        guard_ring.enclose("inv", layout, subckt, "ntap")
    layout, subckt = current_mirror.core("mirror", kind="p")
    guard_ring.enclose("mirror", layout, subckt, "ntap")


def test_instance_over_the_largest_is_refused_by_build():
    table = dict(INSTANCES["starved_inverter"], length=8.005)
    with pytest.raises(SizeError, match="length of 8.005 um is over the largest"):
        build.build_instance("long", table)


@pytest.mark.parametrize("ring,deep_nwell", [("ntap", False), ("ptap", True)])
def test_rings_that_join_the_wells_to_vdd_refuse_a_well_on_vss(ring, deep_nwell):
    layout, subckt = mos_capacitor.core("cap", well="vss")
    with pytest.raises(ValueError, match="n-well is on vss"):
        guard_ring.enclose("cap", layout, subckt, ring, deep_nwell)
    guard_ring.enclose("cap", layout, subckt, "ptap", False)


# vss tie from the ring across the core

def _tied_core(other):
    """A core with a vss track on metal2 at x 2.0 to 3.0 um and one other metal2 box."""
    core = Layout("tie")
    core.port("vss", "metal2", Box(2.0, 0.0, 3.0, 0.3), use="ground")
    core.paint("metal2", other)
    return core


@pytest.mark.parametrize("y0", [0.44, 0.45])
def test_tie_passes_metal2_at_the_spacing_rule(y0):
    core = _tied_core(Box(0.5, y0, 1.0, 0.8))
    guard_ring._tie(Layout("top"), core, "vss", core.ports[0].box, (-1.0, -0.77), "metal2")


@pytest.mark.parametrize("other", [Box(0.5, 0.435, 1.0, 0.8), Box(0.5, -0.5, 1.0, -0.135),
                                   Box(0.5, 0.0, 1.0, 0.3), Box(-0.5, 0.1, -0.2, 0.2)])
def test_tie_refuses_metal2_just_inside_the_spacing_rule(other):
    core = _tied_core(other)
    with pytest.raises(ValueError, match="vss tie to the ring runs on metal2 .* would cross"):
        guard_ring._tie(Layout("top"), core, "vss", core.ports[0].box, (-1.0, -0.77), "metal2")


def test_tie_refuses_a_port_on_a_layer_it_has_no_rule_for():
    core = Layout("tie")
    core.port("vss", "metal3", Box(2.0, 0.0, 3.0, 0.3), use="ground")
    with pytest.raises(ValueError, match="vss port is on metal3, and the ring ties only metal1"):
        guard_ring._tie(Layout("top"), core, "vss", core.ports[0].box, (-1.0, -0.77), "metal3")


def test_tie_from_the_right_side_checks_its_own_run():
    core = _tied_core(Box(3.5, 0.0, 4.0, 0.3))
    guard_ring._tie(Layout("top"), core, "vss", core.ports[0].box, (-1.0, -0.77), "metal2")
    with pytest.raises(ValueError, match="would cross the metal2 at x 3.5 to 4"):
        guard_ring._tie(Layout("top"), core, "vss", core.ports[0].box, (5.0, 5.23), "metal2")


def test_ring_refuses_a_core_whose_vss_track_follows_another_on_its_level():
    def core(nodes):
        stack = [Row([MosRow("n", 0.42, nodes, [("g", 0.5), ("h", 0.5)], bulk="vss")])]
        layout = Layout("tie")
        metal = draw(layout, stack)
        label_ports(layout, metal, ["a", "b", "g", "h", "vss"], {})
        return layout, subcircuit("tie", ["a", "b", "g", "h", "vss"], stack)

    with pytest.raises(ValueError, match="the vss track must be the first on its level"):
        guard_ring.enclose("tie", *core(["a", "b", "vss"]))
    guard_ring.enclose("tie", *core(["vss", "a", "b"]))


def test_deep_nwell_ring_refuses_a_vdd_on_metal1():
    layout, subckt = mos_capacitor.core("cap", well="vdd")
    with pytest.raises(ValueError, match="this core's vdd is on metal1"):
        guard_ring.enclose("cap", layout, subckt, "ptap", True)


# random draw

def test_draw_is_fixed_by_its_seed_and_stays_in_range(tmp_path):
    kept, _ = sample.write(tmp_path, 7, 12)
    again, _ = sample.sample(7, 12)
    assert kept == again and len(kept) == 12
    assert sample.sample(8, 12)[0] != kept
    written = tomllib.loads((tmp_path / "instances.toml").read_text())
    assert written == kept
    for name, table in written.items():
        module = MODULES[table["cell"]]
        for key, (low, high) in module.RANGES.items():
            values = {"ratios": table.get("ratios", []),
                      "outputs": [len(table.get("ratios", [])) - 1]}.get(key, [table.get(key)])
            if key in ("ratios", "outputs") and table["cell"] != "current_mirror":
                continue
            assert all(low - 1e-9 <= v <= high + 1e-9 for v in values), (name, key)
        build.build_instance(name, table)


def test_draw_gives_an_ntap_ring_only_to_cores_without_nmos():
    kept, _ = sample.sample(3, 40)
    for table in kept.values():
        if table["ring"] == "ntap":
            assert table["cell"] in ("mos_capacitor", "trim_bank") or table.get("kind") == "p"


def test_draw_refuses_no_instances():
    with pytest.raises(SystemExit, match="at least 1"):
        sample.main(["--count", "0", "--out", "/dev/null/none"])
