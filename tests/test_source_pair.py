import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from layout_reader import gates, read  # noqa: E402
from primitives import build, source_pair  # noqa: E402
from primitives.mos import SizeError  # noqa: E402

INSTANCES = tomllib.loads((ROOT / "primitives" / "instances.toml").read_text())
PAIRS = sorted(name for name, table in INSTANCES.items() if table["cell"] == "source_pair")
KIND = {"sky130_fd_pr__nfet_g5v0d10v5": "n", "sky130_fd_pr__pfet_g5v0d10v5": "p"}
SIDES = {"n": ("vss", "down", "nbias"), "p": ("vdd", "up", "pbias")}


def devices(subckt, kind):
    """Devices of one strip from left to right, as (drain, gate, source, bulk, w, l)."""
    out = [(int(name[1:]), nodes, p) for name, model, nodes, p in subckt.devices
           if KIND[model] == kind]
    return [(*nodes, p["w"], p["l"]) for _, nodes, p in sorted(out)]


# drawn gates against the sizes asked for

@pytest.mark.parametrize("params", [dict(width=0.42, length=0.5, units=1),
                                    dict(width=0.84, length=2.0, units=2),
                                    dict(width=1.0, length=1.0, units=3)])
def test_strips_are_drawn_at_the_size_asked_for(params):
    layout, subckt = source_pair.core("pair", **params)
    assert subckt.ports == ["up", "down", "pbias", "nbias", "vdd", "vss"]
    # each side holds its units and a dummy at either end
    strips = params["units"] + 2
    size = (params["width"], params["length"])
    assert gates(read(layout.tcl())[0]) == [("n", *size)] * strips + [("p", *size)] * strips


@pytest.mark.parametrize("name", PAIRS)
def test_instances_sit_in_the_deep_nwell_ring(name):
    assert INSTANCES[name]["ring"] == "ptap" and INSTANCES[name]["deep_nwell"] is True
    layout, _ = build.build_instance(name, INSTANCES[name])
    paint, _ = read(layout.tcl())
    assert paint.get("dnwell"), "no deep n-well drawn"


# matching

@pytest.mark.parametrize("units", [1, 2, 5])
def test_up_and_down_have_equal_units_and_sizes(units):
    _, subckt = source_pair.core("pair", width=0.84, length=2.0, units=units)
    active = {}
    for kind, (rail, drain, bias) in SIDES.items():
        active[kind] = [(w, l) for d, g, s, b, w, l in devices(subckt, kind) if g == bias]
        assert all(drain in (d, s) and rail in (d, s) for d, g, s, b, w, l in devices(subckt, kind)
                   if g == bias)
    assert len(active["n"]) == len(active["p"]) == units
    assert set(active["n"]) == set(active["p"]) == {(0.84, 2.0)}


@pytest.mark.parametrize("units", [1, 2, 3])
def test_dummies_at_both_ends_are_tied_off(units):
    _, subckt = source_pair.core("pair", width=0.84, length=1.0, units=units)
    for kind, (rail, drain, bias) in SIDES.items():
        strip = devices(subckt, kind)
        assert len(strip) == units + 2
        first, last = strip[0], strip[-1]
        # devices run left to right with the source on the left
        assert first[1:4] == (rail, rail, rail)
        assert last[0] == rail and last[1] == rail and last[3] == rail
        assert all(d[1] == bias for d in strip[1:-1])
        assert {(d[4], d[5]) for d in strip} == {(0.84, 1.0)}


def test_dummy_poly_sits_at_both_ends_of_each_diffusion():
    layout, _ = source_pair.core("pair", width=0.84, length=1.0, units=2)
    paint, _ = read(layout.tcl())
    for layer in ("mvndiff", "mvpdiff"):
        (diff,) = paint[layer]
        crossing = sorted(p for p in paint["poly"] if p[0] > diff[0] and p[2] < diff[2]
                          and p[1] < diff[3] and p[3] > diff[1])
        assert len(crossing) == 4
        outer = [crossing[0][0] - diff[0], diff[2] - crossing[-1][2]]
        inner = [crossing[1][0] - crossing[0][2], crossing[2][0] - crossing[1][2]]
        # one contacted source or drain beyond each dummy, the same pitch as inside
        assert outer[0] == pytest.approx(outer[1])
        assert outer[0] == pytest.approx(inner[0])


# refused parameters

def test_finger_just_under_the_binned_width_is_refused():
    with pytest.raises(SizeError, match="0.42"):
        source_pair.core("pair", width=0.415)
    table = dict(INSTANCES["source_pair"], width=0.415)
    with pytest.raises(SizeError, match="0.42"):
        build.build_instance("narrow", table)


def test_finger_at_the_binned_width_is_drawn():
    _, subckt = source_pair.core("pair", width=0.42, length=0.5, units=1)
    assert min(p["w"] for *_, p in subckt.devices) == 0.42


def test_gate_length_under_poly_13_is_refused():
    with pytest.raises(SizeError, match="poly.13"):
        source_pair.core("pair", length=0.495)


@pytest.mark.parametrize("units", [0, -1, 1.5, "2", True, None])
def test_units_must_be_a_whole_number_of_at_least_one(units):
    with pytest.raises(ValueError, match="units"):
        source_pair.core("pair", units=units)


@pytest.mark.parametrize("key,value", [("units", 0), ("units", 2.5), ("units", "two"),
                                       ("width", "abc"), ("width", -0.84), ("length", 0),
                                       ("deep_nwell", "yes")])
def test_garbled_instance_parameter_is_named(key, value):
    table = dict(INSTANCES["source_pair"], **{key: value})
    with pytest.raises(build.InstanceError, match=key):
        build.build_instance("bad", table)


def test_missing_units_is_named():
    table = {k: v for k, v in INSTANCES["source_pair"].items() if k != "units"}
    with pytest.raises(build.InstanceError, match="'units' is missing"):
        build.build_instance("bad", table)
