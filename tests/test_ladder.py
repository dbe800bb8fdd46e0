import math
import os
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "benches"))

import ladder  # noqa: E402
from layout_reader import port_boxes, read  # noqa: E402
from primitives import build, resistor_ladder  # noqa: E402
from primitives.magic import GridError  # noqa: E402
from primitives.mos import SizeError  # noqa: E402

INSTANCES = tomllib.loads((ROOT / "primitives" / "instances.toml").read_text())
LADDERS = sorted(name for name, table in INSTANCES.items() if table["cell"] == "resistor_ladder")
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.tech", "combined")
TYPICAL = ladder.Kit(sheet=325.0, head_factor=1.0, polycd=0.0, tc1=0.514e-3, tc2=0.122e-5)
SHAPE = ladder.Geometry(width=0.35, length=49.5, segments=20)


def touches(a, b):
    return a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9 and a[1] <= b[3] + 1e-9 and b[1] <= a[3] + 1e-9


def inside(a, b):
    return b[0] - 1e-9 <= a[0] and a[2] <= b[2] + 1e-9 and b[1] - 1e-9 <= a[1] and a[3] <= b[3] + 1e-9


def segments(paint):
    """(width, model l) of each drawn body, left to right, with its two contacts."""
    out = []
    for body in sorted(paint.get("xhrpoly", [])):
        ends = [c for c in paint.get("xpc", []) if touches(c, body)
                and c[0] == body[0] and c[2] == body[2]]
        assert len(ends) == 2, f"body {body} has {len(ends)} contacts"
        ends.sort(key=lambda c: c[1])
        out.append((round(body[2] - body[0], 3),
                     round(body[3] - body[1] + resistor_ladder.EXTRACTED_EXTRA, 3), ends))
    return out


def chain(paint):
    """Nets of the drawn ladder from bottom to top: each segment's entry and exit contacts."""
    drawn = segments(paint)
    li = paint.get("locali", [])
    joined = set()
    for i, (*_, ends) in enumerate(drawn[:-1]):
        for end in range(2):
            near = [b for b in li if touches(b, ends[end]) and touches(b, drawn[i + 1][2][end])]
            if near:
                joined.add((i, end))
    return drawn, joined


# resistor segments against the SPICE, which LVS does not compare

@pytest.mark.parametrize("name", LADDERS)
def test_resistor_segments_match_the_spice_which_lvs_does_not_compare(name):
    layout, subckt = build.build_instance(name, INSTANCES[name])
    core_layout, core_subckt = layout.subcells[0][0], subckt.children[0]
    paint, _ = read(core_layout.tcl())
    drawn = segments(paint)
    spice = [(p["w"], p["l"]) for _, model, _, p in core_subckt.devices]
    assert {model for _, model, _, _ in core_subckt.devices} == {"sky130_fd_pr__res_high_po"}
    assert [(w, l) for w, l, _ in drawn] == spice
    assert len(drawn) == INSTANCES[name]["segments"]


@pytest.mark.parametrize("count", [1, 2, 3, 20])
def test_serpentine_joins_alternate_ends_and_ends_at_the_ports(count):
    layout, subckt = resistor_ladder.core("ladder", segments=count, segment_length=5.0)
    text = layout.tcl()
    paint, _ = read(text)
    drawn, joined = chain(paint)
    # segment i joins i + 1 at the upper end (1) when i is even, at the lower end (0) when odd
    assert joined == {(i, 1 if i % 2 == 0 else 0) for i in range(count - 1)}
    ports = port_boxes(text)
    bottom_contact = drawn[0][2][0]
    top_contact = drawn[-1][2][1 if (count - 1) % 2 == 0 else 0]
    assert ports["bottom"][0] == ports["top"][0] == "metal1"
    assert touches(ports["bottom"][1], bottom_contact)
    assert touches(ports["top"][1], top_contact)
    mcon = paint["mcon"]
    assert sum(inside(c, bottom_contact) for c in mcon) == 1
    assert sum(inside(c, top_contact) for c in mcon) == 1
    assert len(mcon) == 2
    nodes = [nodes for _, _, nodes, _ in subckt.devices]
    assert nodes[0][0] == "bottom" and nodes[-1][1] == "top"
    assert all(a[1] == b[0] for a, b in zip(nodes, nodes[1:]))
    assert all(n[2] == "vss" for n in nodes)


def test_reader_sees_a_changed_segment():
    layout, subckt = resistor_ladder.core("ladder", segments=2, segment_length=5.0)
    text = layout.tcl().replace("0.350um 7.000um\npaint xhrpoly", "0.350um 7.005um\npaint xhrpoly")
    assert text != layout.tcl()
    spice = [(p["w"], p["l"]) for *_, p in subckt.devices]
    assert [(w, l) for w, l, _ in segments(read(text)[0])] != spice


# sizes the generator refuses

def test_width_just_under_p_poly_1a_is_refused():
    with pytest.raises(SizeError, match="P\\+ poly.1a"):
        resistor_ladder.core("ladder", width=0.345)


def test_width_between_the_kit_widths_is_refused():
    with pytest.raises(SizeError, match="kit's high_po widths"):
        resistor_ladder.core("ladder", width=0.5)


def test_smallest_sizes_are_drawn():
    _, subckt = resistor_ladder.core("ladder", width=0.35, segment_length=0.51, segments=1)
    assert [(p["w"], p["l"]) for *_, p in subckt.devices] == [(0.35, 0.51)]


def test_length_just_under_the_shortest_body_is_refused():
    with pytest.raises(SizeError, match="0.51"):
        resistor_ladder.core("ladder", segment_length=0.505)


@pytest.mark.parametrize("count", [0, -1, 2.0, True, "20", None])
def test_bad_segment_count_is_refused(count):
    with pytest.raises(SizeError, match="segments"):
        resistor_ladder.core("ladder", segments=count)


@pytest.mark.parametrize("key,value", [("width", 0.352), ("segment_length", 49.502)])
def test_off_grid_size_is_refused(key, value):
    with pytest.raises(GridError):
        resistor_ladder.core("ladder", **{key: value})


@pytest.mark.parametrize("key,value", [("width", "abc"), ("segment_length", -1.0),
                                       ("segments", 0), ("segments", 2.5), ("segments", "x")])
def test_garbled_instance_parameter_is_named(key, value):
    table = dict(INSTANCES["resistor_ladder"], **{key: value})
    with pytest.raises(build.InstanceError, match=key):
        build.build_instance("bad", table)


@pytest.mark.parametrize("key,value", [("width", "0.35"), ("width", math.nan),
                                       ("segment_length", math.inf)])
def test_garbled_size_to_core_is_refused(key, value):
    with pytest.raises(SizeError, match=key):
        resistor_ladder.core("ladder", **{key: value})


# hand value

def test_hand_value_is_the_model_card():
    # weff = 0.35 - 0.001 - 0.0672 * 0.34 = 0.326152, head 345.8312 / (weff + 0.1558),
    # body 325 * (49.5 + 0.247) / weff, at 30 C where the body's coefficients vanish
    weff = 0.326152
    segment = 345.8312 / (weff + 0.1558) + 325 * 49.747 / weff
    assert ladder.hand(TYPICAL, SHAPE, 30) == pytest.approx(20 * segment, rel=1e-9)
    assert ladder.hand(TYPICAL, SHAPE, 27) / 1e3 == pytest.approx(1004.26, abs=0.01)


def test_hand_value_follows_the_body_coefficients_only():
    hot, cold = ladder.hand(TYPICAL, SHAPE, 125), ladder.hand(TYPICAL, SHAPE, -40)
    flat = ladder.Kit(325.0, 1.0, 0.0, 0.0, 0.0)
    assert ladder.hand(flat, SHAPE, 125) == ladder.hand(flat, SHAPE, -40)
    assert 1.09 < hot / cold < 1.093


def test_wider_poly_cd_lowers_the_hand_value():
    ss = ladder.Kit(325.0, 1.0, 5.5e-9, 0.514e-3, 0.122e-5)
    assert ladder.hand(ss, SHAPE, 27) < ladder.hand(TYPICAL, SHAPE, 27) * 0.97


# kit values from the header's model files

def header(process="tt", res="nom", factor=1, switch=0, drop=None):
    rescap = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high",
              "low": "res_low__cap_low"}[res]
    cap = {"nom": "nom", "high": "high", "low": "low"}[res]
    lines = ["* test", ".param MC_MM_SWITCH=0", f".param MC_PR_SWITCH={switch}",
             f".param corner_factor={factor}", ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice", f"rescap/{rescap}.spice",
             f"rescap/{rescap}__lin.spice"]
    lines += [f".include {KIT / f}" for f in files if f != drop]
    return "\n".join(lines + [".option seed=1"]) + "\n"


def test_kit_values_at_the_typical_corner():
    kit = ladder.kit_values(header())
    assert kit == ladder.Kit(325.0, 1.0, 0.0, 0.514e-3, 0.122e-5)


def test_kit_values_at_the_slow_high_corner():
    kit = ladder.kit_values(header("ss", "high"))
    assert kit.sheet == pytest.approx(370.0) and kit.head_factor == pytest.approx(1.125)
    assert kit.polycd == pytest.approx(5.5e-9)


@pytest.mark.parametrize("text", [
    header(drop="continuous/parameters_res_nom.spice"),
    header(drop="continuous/models_resistors.spice"),
    header(switch=1),
    header().replace(".param corner_factor=1\n", ""),
    header().replace(".param corner_factor=1", ".param corner_factor=one"),
    header() + f".include {KIT / 'continuous/parameters_res_high.spice'}\n",
    header().replace("parameters_fet_tt.spice", "parameters_fet_nokit.spice"),
])
def test_kit_values_from_a_wrong_header_fail(text):
    with pytest.raises(ladder.LadderError):
        ladder.kit_values(text)


def test_garbled_model_file_fails(tmp_path):
    source = KIT / "continuous" / "parameters_res_nom.spice"
    garbled = tmp_path / "parameters_res_nom.spice"
    garbled.write_text(source.read_text().replace("{325.0+corner_factor*0.0}", "{325.0*x}"))
    text = header().replace(str(source), str(garbled))
    with pytest.raises(ladder.LadderError, match="sw_sky130_fd_pr__res_high_po_rs"):
        ladder.kit_values(text)


# log

GOOD_LOG = "\n".join([
    "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000",
    "ladder_r -40 976032",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "ladder_r 27 1.00426E+06",
    "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000",
    "ladder_r 125 1.0651E+06",
])


def test_log_is_read():
    assert ladder.parse(GOOD_LOG) == {-40: 976032, 27: 1.00426e6, 125: 1.0651e6}


@pytest.mark.parametrize("log", [
    GOOD_LOG.replace("ladder_r 125 1.0651E+06", "ladder_r 125"),
    GOOD_LOG.replace("1.0651E+06", "one"),
    GOOD_LOG.replace("1.0651E+06", "nan"),
    GOOD_LOG.replace("1.0651E+06", "-1.0651E+06"),
    GOOD_LOG.replace("1.0651E+06", "0"),
    GOOD_LOG.replace("ladder_r 27 1.00426E+06\n", ""),
    GOOD_LOG.replace("TEMP = 125.000000", "TEMP = 27.000000"),
    GOOD_LOG.replace("TEMP = 125.000000", "TEMP = nan"),
    GOOD_LOG.replace("TEMP = 125.000000", "TEMP = hot"),
    GOOD_LOG.replace("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", ""),
    GOOD_LOG + "\nladder_r 125 1.0651E+06",
    GOOD_LOG + "\nDoing analysis at TEMP = 85.000000 and TNOM = 27.000000\nladder_r 85 1.04E+06",
    GOOD_LOG + "\nError: unknown subckt: x",
    "",
])
def test_log_that_is_garbled_or_short_fails(log):
    with pytest.raises(ladder.LadderError):
        ladder.parse(log)


# figures

def expected():
    return {t: ladder.hand(TYPICAL, SHAPE, t) for t in ladder.TEMPERATURES}


def test_real_ladder_departs_by_nothing():
    found = ladder.figures(expected(), expected())
    assert found["departure_pct"] == pytest.approx(0.0)
    assert found["r27_kohm"] == pytest.approx(expected()[27] / 1e3, rel=1e-12)


def test_flat_resistor_shows_no_ratio_and_departs():
    hand = expected()
    flat = {t: hand[27] for t in ladder.TEMPERATURES}
    found = ladder.figures(flat, hand)
    assert found["ratio"] == 1.0
    # the worst departure is at 125 C, where the body has risen most from 27 C
    assert found["departure_pct"] == pytest.approx(100 * (1 - hand[27] / hand[125]), rel=1e-12)


@pytest.mark.parametrize("worst", [-40, 125])
def test_worst_departure_is_found_in_both_orders(worst):
    hand = expected()
    values = dict(hand)
    other = 125 if worst == -40 else -40
    values[worst] = hand[worst] * 0.98
    values[other] = hand[other] * 1.005
    assert ladder.figures(values, hand)["departure_pct"] == pytest.approx(2.0)


def good():
    return {"r27_kohm": 1004.3, "departure_pct": 0.001, "ratio": 1.091}


def test_report_prints_each_figure_once_as_name_equals_number():
    text = ladder.report(expected(), expected(), good())
    printed = [line for line in text.splitlines() if "=" in line]
    assert [line.split(" = ")[0] for line in printed] == list(good())
    assert all(float(line.split(" = ")[1]) > 0 for line in printed)


# runs

def test_geometry_is_the_signed_off_instance():
    assert ladder.geometry() == ladder.Geometry(0.35, 49.5, 24)


def test_geometry_of_a_garbled_instance_fails(tmp_path):
    bad = tmp_path / "instances.toml"
    bad.write_text('[resistor_ladder]\ncell = "resistor_ladder"\nring = "ptap"\n'
                   'deep_nwell = false\nwidth = "wide"\nsegment_length = 49.5\nsegments = 20\n')
    with pytest.raises(ladder.LadderError, match="width"):
        ladder.geometry(bad)
    with pytest.raises(ladder.LadderError, match="no instance"):
        ladder.geometry(bad, cell="ladder_two")


def test_main_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert ladder.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_main_with_a_missing_netlist_fails(monkeypatch, capsys, tmp_path):
    (tmp_path / "header.spice").write_text(header())
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ladder.main() == 1
    assert "cells.spice" in capsys.readouterr().err


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ladder.LadderError, match="ngspice did not run"):
        ladder.simulate("* empty\n.end\n", tmp_path)


def _run(tmp_path, model):
    _, subckt = resistor_ladder.core("resistor_ladder", width=0.35, segment_length=49.5,
                                     segments=20)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(subckt.text().replace("sky130_fd_pr__res_high_po", model))
    head = tmp_path / "header.spice"
    head.write_text(header())
    values = ladder.parse(ladder.simulate(ladder.deck(head, netlist), tmp_path))
    hand = {t: ladder.hand(ladder.kit_values(head.read_text()), SHAPE, t)
            for t in ladder.TEMPERATURES}
    return ladder.figures(values, hand)


def test_ngspice_high_po_meets_the_hand_value(tmp_path):
    found = _run(tmp_path, "sky130_fd_pr__res_high_po")
    assert found["departure_pct"] < 0.01


def test_ngspice_xhigh_po_stand_in_is_flat(tmp_path):
    # xhigh_po has no temperature coefficient and about seven times the sheet resistance
    found = _run(tmp_path, "sky130_fd_pr__res_xhigh_po")
    assert found["ratio"] == pytest.approx(1.0, abs=1e-3)
    assert found["departure_pct"] > 500
