"""The bias core's DC bench: deck, parsing, figures, and one run on the schematic."""

import math
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bias_core  # noqa: E402
from oscillator import model, schematic  # noqa: E402

DESIGN = schematic.read()
SCHEMATIC = ROOT / "build" / "spice" / "bias_core.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.tech", "combined")
TYPICAL = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
           "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
           "continuous/models_fet.spice", "continuous/models_bjt.spice",
           "continuous/models_diodes.spice", "continuous/models_resistors.spice",
           "continuous/models_capacitors.spice", "corners/tt.spice",
           "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
           "rescap/res_typical__cap_typical__lin.spice"]


def log_of(currents, drop=6e-3, idd_off=(1e-10, 2e-10), shorted=None, extra=()):
    lines = ["Circuit: * bias core at dc"]
    lines += [f"result nbias {code} {value:e}" for code, value in enumerate(currents)]
    lines.append(f"result drop 8 {drop:e}")
    lines += [f"result idd_off {code} {value:e}" for code, value in zip((0, 15), idd_off)]
    lines.append(f"result nbias_shorted 8 {currents[8] * 1.003 if shorted is None else shorted:e}")
    return "\n".join(lines + list(extra)) + "\n"


def linear(unit=0.06e-6, base=16):
    return [(base + code) * unit for code in range(16)]


def test_trim_levels_are_active_low():
    assert bias_core.trim_levels(0, 3.3) == [3.3, 3.3, 3.3, 3.3]
    assert bias_core.trim_levels(15, 3.3) == [0.0, 0.0, 0.0, 0.0]
    assert bias_core.trim_levels(1, 3.3) == [0.0, 3.3, 3.3, 3.3]
    assert bias_core.trim_levels(8, 3.0) == [3.0, 3.0, 3.0, 0.0]


@pytest.mark.parametrize("code", [-1, 16, 2.5, 8.0, "8", None, True])
def test_code_that_is_not_a_whole_number_from_0_to_15_fails(code):
    with pytest.raises(bias_core.BenchError, match="whole number from 0 to 15"):
        bias_core.trim_levels(code, 3.3)


def test_levels_follow_the_points():
    points = [bias_core.Point(5), bias_core.Point(8, shorted=True), bias_core.Point(15, enabled=False)]
    found = bias_core.levels(3.3, points)
    assert found["trim0_n"] == [0.0, 3.3, 0.0]
    assert found["trim1_n"] == [3.3, 3.3, 0.0]
    assert found["trim2_n"] == [0.0, 3.3, 0.0]
    assert found["trim3_n"] == [3.3, 0.0, 0.0]
    assert found["en"] == [3.3, 3.3, 0.0]
    assert found["en_n"] == [0.0, 0.0, 3.3]
    assert found["short_control"] == [0.0, 1.0, 0.0]


def select(expression, step):
    """Evaluates a selector expression at v(step) = step."""
    text = expression.replace("v(step)", repr(float(step)))
    while "?" in text:
        text = re.sub(r"\(([-\d.e]+) < ([-\d.e]+) \? ([-\d.e]+) : ([-\d.e]+)\)",
                      lambda m: m.group(3) if float(m.group(1)) < float(m.group(2)) else m.group(4),
                      text)
    return float(text)


@pytest.mark.parametrize("values", [[3.3, 0.0, 3.3, 1.5], [0.0, 3.3]])
def test_selector_gives_each_value_at_its_step(values):
    expression = bias_core.selector(values)
    assert [select(expression, k) for k in range(len(values))] == values


def test_points_short_before_disabling():
    points = bias_core.POINTS
    assert [p.code for p in points[:16]] == list(range(16))
    assert all(p.enabled and not p.shorted for p in points[:16])
    shorted = [k for k, p in enumerate(points) if p.shorted]
    disabled = [k for k, p in enumerate(points) if not p.enabled]
    assert len(shorted) == 1 and points[shorted[0]].code == 8
    assert sorted(points[k].code for k in disabled) == [0, 15]
    assert max(shorted) < min(disabled)


def test_deck_probes_with_the_diode_size():
    design = {**DESIGN, "nbias_diode": {"width": 0.84, "length": 3.0, "units": 2}}
    text = bias_core.deck("h.spice", "n.spice", design, 3.3)
    probes = [line for line in text.splitlines() if line.startswith("xprobe")]
    assert probes == [f"xprobe{k} probe nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=3.0"
                      for k in range(2)]
    assert "eprobe probe_supply 0 nbias 0 1" in text
    assert "vshort short xdut.ladder_top 0" in text
    assert f"option klu\ndc vstep 0 {len(bias_core.POINTS) - 1} 1" in text
    assert "let value = i(vprobe)[16]" in text
    assert "let value = -i(vdd)[17]" in text and "let value = -i(vdd)[18]" in text


def test_parse_reads_every_result():
    values = bias_core.parse(log_of(linear()))
    assert values["nbias"][15] == pytest.approx(31 * 0.06e-6)
    assert values["drop"] == {8: pytest.approx(6e-3)}
    assert set(values["idd_off"]) == {0, 15}


@pytest.mark.parametrize("line, message", [
    (f"result nbias 7 {linear()[7]:e}", r"nbias at codes \[0, 1, 2, 3, 4, 5, 6, 8,"),
    (f"result drop 8 {6e-3:e}", r"drop at codes \[\], expected \[8\]"),
])
def test_missing_result_fails(line, message):
    lines = log_of(linear()).splitlines()
    lines.remove(line)
    with pytest.raises(bias_core.BenchError, match=message):
        bias_core.parse("\n".join(lines) + "\n")


@pytest.mark.parametrize("line", ["result drop 8 1e-3", "result nbias_shorted 8 1e-6",
                                  "result idd_off 15 1e-10", "result nbias 4 1e-6"])
def test_repeated_result_fails(line):
    with pytest.raises(bias_core.BenchError, match="two values"):
        bias_core.parse(log_of(linear(), extra=[line]))


def test_garbled_result_fails():
    with pytest.raises(bias_core.BenchError, match="cannot parse"):
        bias_core.parse(log_of(linear(), extra=["result drop 8 1.2.3"]))


@pytest.mark.parametrize("line, message", [("result other 8 1e-3", "unexpected"),
                                           ("result drop 7 1e-3", "drop at codes")])
def test_unknown_result_fails(line, message):
    with pytest.raises(bias_core.BenchError, match=message):
        bias_core.parse(log_of(linear(), extra=[line]))


def test_ngspice_error_fails():
    with pytest.raises(bias_core.BenchError, match="ngspice reported"):
        bias_core.parse(log_of(linear(), extra=["Error: no such vector vprobe"]))


def test_not_finite_fails():
    with pytest.raises(bias_core.BenchError, match="nan"):
        bias_core.parse(log_of(linear(), drop=math.nan))


def test_empty_log_fails():
    with pytest.raises(bias_core.BenchError, match=r"nbias at codes \[\], expected \[0, 1,"):
        bias_core.parse("Circuit: * bias core at dc\n")


@pytest.mark.parametrize("code, value", [(0, 0.0), (4, 0.0), (15, 0.0), (8, -0.06e-6)])
def test_current_not_positive_fails(code, value):
    currents = linear()
    currents[code] = value
    with pytest.raises(bias_core.BenchError, match="not positive"):
        bias_core.parse(log_of(currents))


def test_figures():
    currents = linear()
    currents[9] += 0.03e-6
    hand = {0: 16 * 0.05e-6, 8: 24 * 0.06e-6, 15: 31 * 0.075e-6}
    found = bias_core.figures(bias_core.parse(log_of(currents, drop=7.5e-3, idd_off=(2e-10, 1e-10),
                                                     shorted=24 * 0.06e-6 * 0.99)), hand)
    assert found["nbias_code8_ua"] == [pytest.approx(1.44)]
    assert found["error_code0_pct"] == [pytest.approx(20.0)]
    assert found["error_code8_pct"] == [pytest.approx(0.0, abs=1e-9)]
    assert found["error_code15_pct"] == [pytest.approx(-20.0)]
    assert found["model_error_pct"] == [pytest.approx(20.0), pytest.approx(0.0, abs=1e-9),
                                        pytest.approx(-20.0)]
    steps = found["step_pct"]
    assert len(steps) == 15
    assert steps[7] == pytest.approx(100 / 24)
    assert steps[8] == pytest.approx(150 / 24)
    assert steps[9] == pytest.approx(50 / 24)
    assert found["switch_drop_mv"] == [pytest.approx(7.5)]
    assert found["switch_short_pct"] == [pytest.approx(-1.0)]
    # both disabled codes are printed, in code order whichever is larger
    assert found["idd_off_na"] == [pytest.approx(0.2), pytest.approx(0.1)]
    text = bias_core.report(found)
    assert text.count("step_pct = ") == 15
    assert text.count("idd_off_na = ") == 2


@pytest.mark.parametrize("hand", [{0: 1e-6, 8: 1e-6}, {0: 1e-6, 8: 0.0, 15: 1e-6},
                                  {0: -1e-6, 8: 1e-6, 15: 1e-6}])
def test_missing_or_not_positive_hand_value_fails(hand):
    with pytest.raises(bias_core.BenchError, match="hand value"):
        bias_core.figures(bias_core.parse(log_of(linear())), hand)


def signoff_environment(monkeypatch, folder, **changes):
    """Sets the signoff environment over empty header and netlist files; None unsets a name."""
    (folder / "h").write_text("")
    (folder / "n").write_text("")
    values = {"SIGNOFF_HEADER": folder / "h", "SIGNOFF_NETLIST": folder / "n",
              "SIGNOFF_DIR": folder, "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27", **changes}
    for name, value in values.items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, str(value))


@pytest.mark.parametrize("unset, value", [
    ("SIGNOFF_HEADER", None), ("SIGNOFF_NETLIST", None), ("SIGNOFF_DIR", None),
    ("SIGNOFF_VDD", None), ("SIGNOFF_TEMP", None), ("SIGNOFF_HEADER", ""),
])
def test_missing_environment_fails(monkeypatch, tmp_path, capsys, unset, value):
    signoff_environment(monkeypatch, tmp_path, **{unset: value})
    assert bias_core.main([]) == 1
    assert f"bias_core: {unset} not set; run through signoff" in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_file_fails(monkeypatch, tmp_path, capsys, missing):
    signoff_environment(monkeypatch, tmp_path)
    path = Path(os.environ[missing])
    path.unlink()
    assert bias_core.main([]) == 1
    assert f"{path}: no such file" in capsys.readouterr().err


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", "3,3"), ("SIGNOFF_TEMP", "27C")])
def test_garbled_supply_or_temperature_fails(monkeypatch, tmp_path, capsys, name, value):
    signoff_environment(monkeypatch, tmp_path, **{name: value})
    assert bias_core.main([]) == 1
    assert "SIGNOFF_VDD and SIGNOFF_TEMP must be numbers" in capsys.readouterr().err


def test_missing_design_fails(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    design = tmp_path / "design.toml"
    assert bias_core.main(["--design", str(design)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("bias_core: design: ")
    assert f"No such file or directory: '{design}'" in error


def typical_header(folder, celsius=27):
    lines = ["* tt", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {KIT / name}" for name in TYPICAL]
    lines += [f".temp {celsius}"]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_schematic_at_typical(monkeypatch, tmp_path, capsys):
    header = typical_header(tmp_path)
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", SCHEMATIC),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "3.3"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, str(value))
    assert bias_core.main([]) == 0, capsys.readouterr().err
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    kit = model.ladder_kit(header.read_text())
    assert found["model_code8_ua"][0] == pytest.approx(
        model.currents(DESIGN, kit, 3.3, 27.0, 8).bank * 1e6, rel=1e-5)
    # the bank mirrors (base + code) units, so the steps are near one unit in (base + 8)
    share = 100 / (DESIGN["bank"]["base"] + 8)
    assert all(abs(step / share - 1) < 0.1 for step in found["step_pct"])
    assert 0 < found["switch_drop_mv"][0] < 50
    assert 0 < found["switch_short_pct"][0] < 2
    assert all(0 < value < 10 for value in found["idd_off_na"])
