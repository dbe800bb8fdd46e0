import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from layout_reader import TclError, gates, read  # noqa: E402
from primitives import build, mos_capacitor, rules, starved_inverter  # noqa: E402
from primitives.magic import Box, GridError, snap  # noqa: E402
from primitives.mos import MosRow, SizeError  # noqa: E402
from primitives.spice import Subcircuit  # noqa: E402

INSTANCES = tomllib.loads((ROOT / "primitives" / "instances.toml").read_text())
KIND = {"sky130_fd_pr__nfet_g5v0d10v5": "n", "sky130_fd_pr__pfet_g5v0d10v5": "p"}


# drawn gates against the sizes asked for

def test_starving_nmos_has_two_fingers_of_its_width():
    layout, subckt = starved_inverter.core("stage", wn=0.5, starve_n=1.2)
    starving = [p for _, model, nodes, p in subckt.devices
                if KIND[model] == "n" and nodes[1] == "nbias"]
    assert [(p["w"], p["l"]) for p in starving] == [(0.5, 1.2), (0.5, 1.2)]
    paint, _ = read(layout.tcl())
    assert gates(paint).count(("n", 0.5, 1.2)) == 2


# layout reader

def test_reader_sees_a_changed_width():
    layout, _ = mos_capacitor.core("cap", width=0.84)
    text = layout.tcl().replace("box 0.000um 0.000um", "box 0.000um 0.050um", 1)
    assert text != layout.tcl()
    assert gates(read(text)[0]) != gates(read(layout.tcl())[0])


def test_reader_refuses_garbled_tcl():
    with pytest.raises(TclError):
        read("load x -silent\npaint poly\n")
    with pytest.raises(TclError):
        read("load x -silent\nbox 0um 0um 1um 1um\nfrobnicate\n")


# finger and length limits

def test_finger_just_under_the_binned_width_is_refused():
    with pytest.raises(SizeError, match="0.42"):
        starved_inverter.core("stage", wn=0.415)
    with pytest.raises(SizeError, match="0.42"):
        mos_capacitor.core("cap", width=0.415)


def test_finger_at_the_binned_width_is_drawn():
    _, subckt = starved_inverter.core("stage", wn=0.42)
    assert min(p["w"] for *_, p in subckt.devices) == 0.42


def test_gate_length_under_poly_13_is_refused():
    with pytest.raises(SizeError, match="poly.13"):
        MosRow("n", 0.42, ["a", "b"], [("g", 0.495)], bulk="vss")
    MosRow("n", 0.42, ["a", "b"], [("g", 0.5)], bulk="vss")


def test_instance_table_finger_under_limit_is_refused():
    table = dict(INSTANCES["starved_inverter"], wn=0.4)
    with pytest.raises(SizeError, match="0.42"):
        build.build_instance("narrow", table)


# grid

def test_off_grid_coordinate_is_refused():
    with pytest.raises(GridError):
        Box(0.0, 0.0, 0.4025, 1.0)


def test_snap_lands_on_the_grid():
    assert snap(0.4027) == pytest.approx(0.405)
    assert snap(0.4024) == pytest.approx(0.4)
    Box(0.0, 0.0, snap(0.4027), 1.0)


# parameters

def test_missing_parameter_is_named():
    table = {k: v for k, v in INSTANCES["starved_inverter"].items() if k != "wp"}
    with pytest.raises(build.InstanceError, match="'wp' is missing"):
        build.build_instance("stage", table)


@pytest.mark.parametrize("key,value", [("wn", "abc"), ("wn", -0.5), ("fingers", 2.5),
                                       ("fingers", "two"), ("deep_nwell", "yes")])
def test_garbled_parameter_is_named(key, value):
    base = INSTANCES["mos_capacitor_vss" if key == "fingers" else "starved_inverter"]
    table = dict(base, **{key: value})
    with pytest.raises(build.InstanceError, match=key):
        build.build_instance("bad", table)


def test_unknown_cell_ring_and_parameter_are_refused():
    with pytest.raises(build.InstanceError, match="unknown cell"):
        build.build_instance("x", dict(INSTANCES["starved_inverter"], cell="inverterr"))
    with pytest.raises(build.InstanceError, match="ring"):
        build.build_instance("x", dict(INSTANCES["starved_inverter"], ring="ntapp"))
    with pytest.raises(build.InstanceError, match="unknown parameters"):
        build.build_instance("x", dict(INSTANCES["starved_inverter"], wdith=1.0))


def test_capacitor_well_must_be_a_supply():
    with pytest.raises(ValueError, match="well"):
        mos_capacitor.core("cap", well="gnd")


def test_garbled_instance_file_fails(tmp_path):
    bad = tmp_path / "instances.toml"
    bad.write_text("[stage\ncell = ")
    with pytest.raises(SystemExit) as error:
        build.main(["--out", str(tmp_path / "out"), "--instances", str(bad)])
    assert "primitives.build" in str(error.value)


def test_missing_instance_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        build.main(["--out", str(tmp_path / "out"), "--instances", str(tmp_path / "none.toml")])


# kit

def test_wrong_kit_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        rules.for_kit("nokit")
    result = subprocess.run([sys.executable, "-m", "primitives.build", "--kit", "nokit",
                             "--out", "/dev/null/none"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "nokit" in result.stderr


def test_rule_names_are_the_tech_files():
    tech = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.tech").read_text()
    missing = [name for name in rules.RULES if f"({name}" not in tech and f" {name})" not in tech]
    assert not missing


def test_unknown_rule_is_an_error():
    with pytest.raises(KeyError, match="poly.99"):
        rules.rule("poly.99")


# SPICE writer

def test_spice_refuses_m_and_wrong_node_count():
    sub = Subcircuit("x", ["a"])
    with pytest.raises(ValueError, match="repeat"):
        sub.device("M1", "sky130_fd_pr__nfet_g5v0d10v5", ["a", "a", "a", "a"], w=1, l=1, m=2)
    with pytest.raises(ValueError, match="4 nodes"):
        sub.device("M1", "sky130_fd_pr__nfet_g5v0d10v5", ["a", "a", "a"], w=1, l=1)


def test_build_writes_every_instance(tmp_path):
    build.main(["--out", str(tmp_path)])
    for name in INSTANCES:
        assert (tmp_path / "spice" / f"{name}.spice").read_text().count(f".subckt {name} ") == 1
        assert f"source {name}.tcl" in (tmp_path / "mag" / "build.tcl").read_text()


def test_read_instance_refuses_a_missing_name_and_another_cell():
    path = ROOT / "primitives" / "instances.toml"
    assert build.read_instance(path, "inverter_buffer", "inverter")["fingers"] == 2
    with pytest.raises(build.InstanceError, match="no instance"):
        build.read_instance(path, "inverter_none", "inverter")
    with pytest.raises(build.InstanceError, match="is of cell inverter, not flip_flop"):
        build.read_instance(path, "inverter_buffer", "flip_flop")
