import math
import re
import shutil
from pathlib import Path

import pytest

from oscillator import model, netlist

CASES = Path(__file__).parent / "cases" / "model"
RING = CASES / "ring.spice"
CARDS = netlist.cards(model.kit_folder())


def charge_average(zero_bias, grading, built_in, swing):
    return zero_bias * built_in / (1 - grading) * ((1 + swing / built_in) ** (1 - grading) - 1) / swing


def nodes(text, tmp_path, **keywords):
    path = tmp_path / "case.spice"
    path.write_text(text)
    return netlist.node_capacitances(netlist.flatten(netlist.read(path)), CARDS, 3.3, 0.92,
                                     **keywords)


# s1 of the case, from the tt cards' coefficients (models_fet.spice, nhv_model and phv_model)

def test_s1_from_the_card_coefficients():
    cox_n = 3.9 * 8.8541878128e-12 / 1.16e-8 * 1e-12
    cox_p = 3.9 * 8.8541878128e-12 / 1.175e-8 * 1e-12
    overlap_n = (2.754679e-10 + 4.49025e-11) * 0.42e-6
    overlap_p = (1.94171e-10 + 9.82591e-12) * 0.42e-6
    # next stage's gates, each with its drain on s2 (twice) and its source on a rail
    gates = cox_n * 0.42 * (0.5 - 2 * 0.065995) + cox_p * 0.42 * (0.5 - 2 * 0.044983)
    overlaps = 3 * overlap_n + 3 * overlap_p
    # own drains with their gates on s5 (twice)
    overlaps += 2 * overlap_n + 2 * overlap_p
    plate = 0.92 * cox_p * 0.84 * 1.0
    junctions = (charge_average(5.47776e-11 * 0.42e-6, 0.78692, 0.54958, 3.3)
                 + charge_average(1.478689e-10 * 0.42e-6, 0.81, 3.0, 3.3))
    wiring = 1e-15 + 2 * 0.5e-15
    s1 = netlist.stage_capacitances(RING, CARDS, 3.3, 0.92)[0]
    assert s1.gates == pytest.approx(gates, rel=1e-4, abs=0)
    assert s1.overlaps == pytest.approx(overlaps, rel=1e-4, abs=0)
    assert s1.mos_capacitor == pytest.approx(plate, rel=1e-4, abs=0)
    assert s1.junctions == pytest.approx(junctions, rel=1e-4, abs=0)
    assert s1.wiring == pytest.approx(wiring, rel=1e-9, abs=0)
    assert s1.total == pytest.approx(6.3928e-15, rel=1e-3, abs=0)
    assert (s1.terminals, s1.drawn) == (2, 0)


def test_s5_counts_the_restoring_inverter_against_it():
    found = netlist.stage_capacitances(RING, CARDS, 3.3, 0.92)
    s4, s5 = found[3], found[4]
    assert s5.gates == pytest.approx(2 * s4.gates, rel=1e-9, abs=0)
    # the restoring inverter's drains swing against s5 like a stage's
    assert s5.overlaps == pytest.approx(s4.overlaps * 1.6, rel=1e-9, abs=0)


def test_mean_of_the_nodes():
    found = netlist.stage_capacitances(RING, CARDS, 3.3, 0.92)
    assert netlist.mean_capacitance(found) == pytest.approx(
        sum(n.total for n in found) / 5, rel=1e-12, abs=0)
    assert netlist.mean_capacitance(found[::-1]) == pytest.approx(
        netlist.mean_capacitance(found), rel=1e-12, abs=0)


def test_charge_average_against_an_integral():
    # C(V) = C0 / (1 + V/pb)^m, integrated over 0 to 3.3 V in 20000 steps
    steps = 20000
    width = 3.3 / steps
    integral = sum(1e-15 / (1 + (k + 0.5) * width / 0.72468) ** 0.295 for k in range(steps))
    assert netlist.charge_average(1e-15, 0.295, 0.72468, 3.3) == pytest.approx(
        integral * width / 3.3, rel=1e-6, abs=0)
    assert netlist.charge_average(1e-15, 1.0, 1.0, 3.3) == pytest.approx(
        1e-15 * math.log(4.3) / 3.3, rel=1e-12, abs=0)


def test_drawn_junctions_and_gate_edge():
    card = CARDS["nhv_model"]
    bare = netlist.terminal_junction(card, 0.42, 0.0, 0.0, 3.3)
    drawn = netlist.terminal_junction(card, 0.42, 0.0609, 0.71, 3.3)
    area = netlist.charge_average(card.cj * 0.0609e-12, card.mj, card.pb, 3.3)
    sidewall = netlist.charge_average(card.cjsw * (0.71 - 0.42) * 1e-6, card.mjsw, card.pbsw,
                                      3.3)
    assert drawn == pytest.approx(bare + area + sidewall, rel=1e-12, abs=0)
    assert card.permod == 1


def test_higher_supply_lowers_the_junctions():
    low = netlist.stage_capacitances(RING, CARDS, 3.0, 0.92)[0].junctions
    high = netlist.stage_capacitances(RING, CARDS, 3.6, 0.92)[0].junctions
    assert high < low


# the schematic's nodes

def test_schematic_mean(tmp_path):
    from oscillator import schematic
    schematic.main(["--out", str(tmp_path)])
    found = netlist.stage_capacitances(tmp_path / "spice/ring_oscillator.spice", CARDS, 3.3,
                                       model.SWING_FACTOR)
    assert [n.node for n in found] == list(netlist.STAGE_NODES)
    assert netlist.mean_capacitance(found) == pytest.approx(9.39e-15, rel=2e-3, abs=0)
    assert all(n.wiring == 0 and n.drawn == 0 for n in found)


# failures

TOP = """.subckt ring_oscillator vdd vss
{body}
.ends ring_oscillator
"""

RING_BODY = "\n".join(
    [f"XN{k} s{k} s{(k - 2) % 5 + 1} vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5"
     for k in range(1, 6)]
    + ["XR restored s5 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5"])


def test_plain_ring_reads(tmp_path):
    assert len(nodes(TOP.format(body=RING_BODY), tmp_path)) == 5


@pytest.mark.parametrize("line, message", [
    ("L1 s1 vss 1n", "only X, M, C and R"),
    ("C1 s1 vss 1q", "cannot read the value"),
    ("C1 s1 vss", "two nets and a plain value"),
    ("XM s1 s2 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=abc", "cannot read the value"),
    ("XM s1 s2 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42", "no L"),
    ("XM s1 s2 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5", "four nets"),
    ("XM s1 s2 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=2", "one finger"),
    (".include other.spice", "does not follow"),
    ("Xq s1 vss nokit_fet", "neither a subcircuit"),
    ("C1 s1 vss 1e999", "cannot read the value"),
    ("C1 s1 vss 1f 2f", "two nets and a plain value"),
    ("Xq nokit_fet", "cannot read 'Xq nokit_fet'"),
    ("XC s1 vss s1 s1 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5", "xc has its channel on s1"),
])
def test_garbled_or_unknown_lines_fail(tmp_path, line, message):
    with pytest.raises(netlist.NetlistError, match=message):
        nodes(TOP.format(body=RING_BODY + "\n" + line), tmp_path)


def test_missing_stage_node_fails(tmp_path):
    body = RING_BODY.replace(" s3 ", " s3x ")
    with pytest.raises(netlist.NetlistError, match="no stage node s3"):
        nodes(TOP.format(body=body), tmp_path)


def test_missing_restored_fails(tmp_path):
    body = RING_BODY.replace("restored", "other")
    with pytest.raises(netlist.NetlistError, match="no stage node restored"):
        nodes(TOP.format(body=body), tmp_path)


def test_node_joined_to_a_supply_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="s2 is joined to a supply"):
        nodes(TOP.format(body=RING_BODY + "\nRshort s2 vss 1"), tmp_path)


def test_body_off_the_supplies_fails(tmp_path):
    line = "XB s1 s2 vss well sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5"
    with pytest.raises(netlist.NetlistError, match="body on well"):
        nodes(TOP.format(body=RING_BODY + "\n" + line), tmp_path)


def test_missing_top_fails(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(TOP.format(body=RING_BODY).replace("ring_oscillator", "other"))
    with pytest.raises(netlist.NetlistError, match="no subcircuit ring_oscillator"):
        netlist.flatten(netlist.read(path))


def test_unclosed_subcircuit_and_stray_continuation_fail(tmp_path):
    with pytest.raises(netlist.NetlistError, match="never closed"):
        netlist.parse(".subckt ring_oscillator vdd vss\nC1 vdd vss 1f\n")
    with pytest.raises(netlist.NetlistError, match="continuation without a line"):
        netlist.parse("+ W=1\n")


@pytest.mark.parametrize("text, message", [
    (TOP.format(body=RING_BODY) + TOP.format(body="C1 vdd vss 1f"),
     "subcircuit ring_oscillator defined twice"),
    (TOP.format(body=RING_BODY).replace(".ends ring_oscillator", ".ends other"),
     "'.ends other' closes no open subcircuit"),
    (TOP.format(body=RING_BODY) + ".ends\n", "'.ends' closes no open subcircuit"),
    (TOP.format(body=RING_BODY) + ".ends other\n", "'.ends other' closes no open subcircuit"),
    (TOP.format(body=RING_BODY).replace(".subckt ring_oscillator vdd vss", ".subckt"),
     "cannot read '.subckt'"),
])
def test_garbled_subcircuit_blocks_fail(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.parse(text)


# ngspice 45 reads on past .end, even inside a subcircuit, so the reader does too.
@pytest.mark.parametrize("text", [
    TOP.format(body=RING_BODY + "\n.end\nCafter s1 vss 1f"),
    TOP.format(body=RING_BODY + "\nXafter s1 after")
    + ".end\n.subckt after node\nCafter node 0 1f\n.ends after\n",
])
def test_lines_after_end_are_read(tmp_path, text):
    assert nodes(text, tmp_path)[0].wiring == pytest.approx(1e-15, rel=1e-12, abs=0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.read(tmp_path / "none.spice")


def test_wrong_port_count_fails(tmp_path):
    text = TOP.format(body=RING_BODY + "\nXc s1 capacitor") + (
        ".subckt capacitor gate vss\nC1 gate vss 1f\n.ends capacitor\n")
    with pytest.raises(netlist.NetlistError, match="1 nets for capacitor"):
        nodes(text, tmp_path)


def test_missing_kit_folder_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.cards(tmp_path / "nokit")


def test_kit_expression_with_unknown_parameter_fails():
    parameters = netlist.Parameters({"a": "2*b"}, "case")
    with pytest.raises(netlist.NetlistError, match="no parameter b"):
        parameters["a"]
    assert netlist.evaluate("{2*c + agauss(1, 0.1, 3)}", netlist.Parameters({"c": "1.5"}, "x"),
                            "case") == pytest.approx(4.0)


# limits

@pytest.mark.parametrize("length, channel", [(0.1, 0.0), (0.2, 0.2 - 2 * 0.065995)])
def test_gate_shorter_than_the_two_dlc_adds_nothing(tmp_path, length, channel):
    line = f"XS s2 s1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L={length}"
    plain = nodes(TOP.format(body=RING_BODY), tmp_path)[0].gates
    added = nodes(TOP.format(body=RING_BODY + "\n" + line), tmp_path)[0].gates - plain
    cox_n = 3.9 * 8.8541878128e-12 / 1.16e-8 * 1e-12
    assert added == pytest.approx(cox_n * 0.42 * channel, rel=1e-9, abs=0)


@pytest.mark.parametrize("drain, source, body, plate, channel", [
    ("vss", "vss", "vss", 0.92 * 1.5, 0.0),
    ("vdd", "vss", "vss", 0.0, 1.5 - 2 * 0.065995),
    ("vss", "vdd", "vss", 0.0, 1.5 - 2 * 0.065995),
    ("vss", "vss", "vdd", 0.0, 1.5 - 2 * 0.065995),
])
def test_nfet_with_its_channel_off_the_node_is_a_mos_capacitor(tmp_path, drain, source, body,
                                                               plate, channel):
    line = f"XC {drain} s1 {source} {body} sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=1.5 m=2"
    plain = nodes(TOP.format(body=RING_BODY), tmp_path)[0]
    found = nodes(TOP.format(body=RING_BODY + "\n" + line), tmp_path)[0]
    cox_n = 3.9 * 8.8541878128e-12 / 1.16e-8 * 1e-12
    assert found.mos_capacitor == pytest.approx(cox_n * 0.84 * plate * 2, rel=1e-9, abs=0)
    assert found.gates - plain.gates == pytest.approx(cox_n * 0.84 * channel * 2, rel=1e-9,
                                                      abs=0)


@pytest.mark.parametrize("count", ["m=6", "mult=6", "mult=2 m=3", "m=3 mult=2"])
def test_mult_and_m_multiply(tmp_path, count):
    line = "XC vss s1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=1.5"
    one = nodes(TOP.format(body=RING_BODY + "\n" + line), tmp_path)[0].mos_capacitor
    found = nodes(TOP.format(body=RING_BODY + f"\n{line} {count}"), tmp_path)[0].mos_capacitor
    assert found == pytest.approx(6 * one, rel=1e-12, abs=0) and one > 0


@pytest.mark.parametrize("lines", ["Cself s1 s1 1f", "Cself s1 tap 1f\nRtap s1 tap 1"])
def test_capacitor_with_both_ends_on_the_node_adds_nothing(tmp_path, lines):
    plain = nodes(TOP.format(body=RING_BODY), tmp_path)
    found = nodes(TOP.format(body=RING_BODY + "\n" + lines), tmp_path)
    assert [n.total for n in found] == [n.total for n in plain]


def chain(levels):
    text = TOP.format(body=RING_BODY + "\nXlevel s1 level1")
    for k in range(1, levels + 1):
        inner = f"Xlevel node level{k + 1}" if k < levels else "Cbottom node 0 1f"
        text += f".subckt level{k} node\n{inner}\n.ends level{k}\n"
    return text


def test_fifty_nested_subcircuits_read(tmp_path):
    assert nodes(chain(50), tmp_path)[0].wiring == pytest.approx(1e-15, rel=1e-12, abs=0)


def test_fifty_one_nested_subcircuits_fail(tmp_path):
    with pytest.raises(netlist.NetlistError, match="level51: subcircuits nest deeper than 50"):
        nodes(chain(51), tmp_path)


# kit copies

KIT = model.kit_folder()
# Two bins of each model keep the copy small, since the kit's models_fet.spice takes
# seconds to read.
BINS = {name: re.search(rf"^\.model {re.escape(name)} \w+\n(?:\+.*\n)*",
                        (KIT / "continuous/models_fet.spice").read_text(), re.MULTILINE).group()
        for name in ("nhv_model.1", "nhv_model.2", "phv_model.1", "phv_model.2")}


def kit_copy(tmp_path, bins=BINS):
    folder = tmp_path / "kit"
    (folder / "continuous").mkdir(parents=True)
    for part in ("sky130.lib.spice", "continuous/parameters_fet_tt.spice",
                 "continuous/models_global.spice"):
        shutil.copy(KIT / part, folder / part)
    (folder / "continuous/models_fet.spice").write_text("\n".join(bins.values()))
    return folder


def test_kit_copy_reads_like_the_kit(tmp_path):
    assert netlist.cards(kit_copy(tmp_path)) == CARDS


@pytest.mark.parametrize("bins, message", [
    ({name: text for name, text in BINS.items() if name.startswith("phv")},
     "no model nhv_model"),
    ({name: text for name, text in BINS.items() if name.startswith("nhv")},
     "no model phv_model"),
    ({**BINS, "nhv_model.1": BINS["nhv_model.1"] + "+ cjd = 8.31E-4\n"},
     "nhv_model.1 gives cjd, and the reader takes the drain's junction"),
    ({**BINS, "phv_model.2": BINS["phv_model.2"] + "+ pbswgd = 0.5\n"},
     "phv_model.2 gives pbswgd, and the reader takes the drain's junction"),
    ({**BINS, "nhv_model.2": BINS["nhv_model.2"].replace(" dlc = 6.5995E-8", "")},
     "nhv_model.2 has no dlc"),
    ({**BINS, "nhv_model.2": BINS["nhv_model.2"].replace(" dlc = 6.5995E-8", " dlc = {1/0}")},
     "cannot evaluate nhv_model.2 dlc"),
    ({**BINS, "nhv_model.2": BINS["nhv_model.2"].replace(" dlc = 6.5995E-8",
                                                         " dlc = {nokit_dlc}")},
     "no parameter nokit_dlc"),
])
def test_garbled_kit_bins_fail(tmp_path, bins, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.cards(kit_copy(tmp_path, bins))


@pytest.mark.parametrize("name, toxe", [("nhv_model.1", "1.17E-8"), ("nhv_model.2", "1.17E-8"),
                                        ("nhv_model.2", "1.15E-8")])
def test_toxe_that_differs_between_bins_fails(tmp_path, name, toxe):
    bins = {**BINS, name: BINS[name].replace("toxe = 1.16E-8", f"toxe = {toxe}")}
    with pytest.raises(netlist.NetlistError, match="toxe of nhv_model differs between bins"):
        netlist.cards(kit_copy(tmp_path, bins))


def test_toxe_within_the_tolerance_reads(tmp_path):
    bins = {**BINS, "nhv_model.2": BINS["nhv_model.2"].replace("toxe = 1.16E-8",
                                                               "toxe = 1.16000000001E-8")}
    assert netlist.cards(kit_copy(tmp_path, bins))["nhv_model"].toxe == pytest.approx(
        1.16e-8, rel=1e-9, abs=0)


def permod_bins(permod):
    # every bin of nhv_model, since one bin alone fails as differing from the others
    return {name: text.replace("permod = 1", f"permod = {permod}") if name.startswith("nhv")
            else text for name, text in BINS.items()}


def test_permod_zero_reads(tmp_path):
    assert netlist.cards(kit_copy(tmp_path, permod_bins(0)))["nhv_model"].permod == 0


def test_permod_two_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="permod=2 of nhv_model"):
        netlist.cards(kit_copy(tmp_path, permod_bins(2)))


# the ring with extracted cells

CELL = """* extracted
.subckt cell in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.06 pd=0.71 as=0.06 ps=0.71 w=0.42 l=0.5
Cw0 in out 1e-16
.ends
"""

SCHEMATIC = """* schematic
.subckt stage in out vdd vss
XN0 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ends stage
.subckt ring_oscillator vdd vss
Xstage1 s5 s1 vdd vss stage
.ends ring_oscillator
"""


def test_extracted_cell_replaces_the_schematic_s(tmp_path):
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    (tmp_path / "cell.spice").write_text(CELL)
    text = netlist.with_extracted_cells(tmp_path / "schematic.spice", tmp_path,
                                        {"stage": "cell"})
    parsed = netlist.parse(text)
    assert [e.name for e in parsed["stage"].elements] == ["x0", "cw0"]
    assert "cell" not in parsed and "ring_oscillator" in parsed


@pytest.mark.parametrize("change, message", [
    (("in out vdd vss", "in out vss vdd"), "ports of cell"),
    (("w=0.42", "w=0.84"), "differ in size"),
    ((".subckt cell", ".subckt other"), "no subcircuit cell"),
])
def test_extracted_cell_that_differs_fails(tmp_path, change, message):
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    (tmp_path / "cell.spice").write_text(CELL.replace(*change))
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.with_extracted_cells(tmp_path / "schematic.spice", tmp_path, {"stage": "cell"})
