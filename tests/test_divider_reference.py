import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import divider_reference as reference  # noqa: E402

# tail of a tt, 27 C, 3.3 V, code 8 log
HEAD = """\
Circuit: * transistor divider beside an xspice divide-by-two of the same ring
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
clk_first           =  1.267798e-07
clk_last            =  5.302895e-07
reference_first     =  1.262333e-07
reference_last      =  5.297417e-07
ring_first          =  1.514293e-07
ring_last           =  5.549611e-07
"""
VALUES = """\
clk_mhz = 1.98260414e+01
reference_mhz = 1.98261052e+01
ring_mhz = 3.96499111e+01
agreement_pct = 3.22173172e-04
"""
TAIL = "Note: Simulation executed from .control section\n"


def log(values=VALUES):
    return HEAD + values + TAIL


def printed(clk, ref, ring=None):
    """Values as the deck prints them, ring at twice the reference unless given."""
    ring = 2 * ref if ring is None else ring
    return {"clk_mhz": clk, "reference_mhz": ref, "ring_mhz": ring,
            "agreement_pct": 100 * abs(clk / ref - 1)}


# parser

def test_parser_reads_the_four_values():
    values = reference.parse(log(), 27.0)
    assert values == {"clk_mhz": 19.8260414, "reference_mhz": 19.8261052,
                      "ring_mhz": 39.6499111, "agreement_pct": 3.22173172e-04}
    assert reference.judge(values) == []


@pytest.mark.parametrize("name", reference.NAMES)
def test_missing_value_raises(name):
    text = "".join(line + "\n" for line in VALUES.splitlines() if not line.startswith(name))
    with pytest.raises(reference.DividerError, match=name):
        reference.parse(log(text), 27.0)


@pytest.mark.parametrize("garbled,message", [
    ("clk_mhz = 1.98260414e+0l", "cannot parse"), ("clk_mhz = ", "cannot parse"),
    ("clk_mhz = nan", "cannot parse"), ("clk_mhz = 1.98e+01 MHz", "cannot parse"),
    ("clk_mhz == 1.98e+01", "cannot parse"), ("clk_mhz = 1e999", "clk_mhz is inf")])
def test_garbled_value_raises(garbled, message):
    text = VALUES.replace("clk_mhz = 1.98260414e+01", garbled)
    with pytest.raises(reference.DividerError, match=message):
        reference.parse(log(text), 27.0)


def test_value_printed_twice_raises():
    with pytest.raises(reference.DividerError, match="twice"):
        reference.parse(log(VALUES + "ring_mhz = 3.96499111e+01\n"), 27.0)


@pytest.mark.parametrize("line,message", [
    ("clk_mhz = 0.00000000e+00", "clk_mhz is 0.0"),
    ("clk_mhz = -1.98260414e+01", "clk_mhz is -19.8260414"),
    ("agreement_pct = -3.22173172e-04", "agreement_pct is -0.000322173172")])
def test_value_below_its_range_raises(line, message):
    name = line.split()[0]
    text = "".join((line if old.split()[0] == name else old) + "\n" for old in VALUES.splitlines())
    with pytest.raises(reference.DividerError, match=message):
        reference.parse(log(text), 27.0)


def test_zero_agreement_parses():
    text = VALUES.replace("agreement_pct = 3.22173172e-04", "agreement_pct = 0.00000000e+00")
    assert reference.parse(log(text), 27.0)["agreement_pct"] == 0.0


def test_failed_measurement_raises():
    # a reference that never toggles, as the deck reports it
    text = log().replace(
        "reference_first     =  1.262333e-07\n",
        "Error: measure  reference_first  when(WHEN) : out of interval\n")
    with pytest.raises(reference.DividerError, match="ngspice reported"):
        reference.parse(text, 27.0)


def test_analysis_at_another_temperature_raises():
    with pytest.raises(reference.DividerError, match="TEMP"):
        reference.parse(log(), 85.0)


@pytest.mark.parametrize("first,second", [(27, 85), (85, 27)])
def test_analyses_at_two_temperatures_raise(first, second):
    analysis = "Doing analysis at TEMP = {:.6f} and TNOM = 27.000000\n"
    text = log().replace(analysis.format(27), analysis.format(first) + analysis.format(second))
    with pytest.raises(reference.DividerError, match="TEMP"):
        reference.parse(text, 27.0)


@pytest.mark.parametrize("temperature", ["27.000010", "26.999990"])
def test_analysis_just_off_the_temperature_raises(temperature):
    text = log().replace("TEMP = 27.000000", f"TEMP = {temperature}")
    message = f"TEMP = \\[{float(temperature)}\\], expected 27"
    with pytest.raises(reference.DividerError, match=message):
        reference.parse(text, 27.0)


@pytest.mark.parametrize("temperatures", [
    ["abc"], ["27.000000", "abc"], ["27.000000", "27.0.0"],
    ["27.000000", "nan"],
])
def test_garbled_analysis_raises(temperatures):
    analysis = "Doing analysis at TEMP = {} and TNOM = 27.000000\n"
    text = log().replace(analysis.format("27.000000"),
                         "".join(analysis.format(temperature) for temperature in temperatures))
    with pytest.raises(reference.DividerError, match="cannot parse: 'Doing analysis at TEMP"):
        reference.parse(text, 27.0)


def test_log_without_an_analysis_raises():
    text = log().replace("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", "")
    with pytest.raises(reference.DividerError, match="no analysis"):
        reference.parse(text, 27.0)


# judging

@pytest.mark.parametrize("order", [+1, -1])
def test_just_inside_the_limit_passes_in_both_orders(order):
    ref = 20.0
    clk = ref * (1 + order * 0.00499)
    assert reference.judge(printed(clk, ref)) == []


@pytest.mark.parametrize("order", [+1, -1])
def test_just_past_the_limit_fails_in_both_orders(order):
    ref = 20.0
    clk = ref * (1 + order * 0.00501)
    misses = reference.judge(printed(clk, ref))
    assert len(misses) == 1 and "over 0.5%" in misses[0]


# The XSPICE divider fed from clk instead of the ring, then the transistor divider
# dividing by four. Only the first leaves the reference off half the ring.
@pytest.mark.parametrize("clk,ref,halved", [(19.83, 9.915, False), (9.915, 19.83, True)])
def test_factor_of_two_fails(clk, ref, halved):
    misses = reference.judge(printed(clk, ref, ring=39.66))
    assert any("differ by 100%" in text or "differ by 50%" in text for text in misses)
    assert any("not half of ring_mhz" in text for text in misses) != halved


def test_reference_off_half_the_ring_fails():
    misses = reference.judge(printed(19.83, 19.83, ring=2 * 19.83 * 1.006))
    assert len(misses) == 1 and "not half of ring_mhz" in misses[0]


@pytest.mark.parametrize("order", [+1, -1])
def test_reference_just_inside_half_the_ring_passes_in_both_orders(order):
    ref = 20.0
    assert reference.judge(printed(ref, ref, ring=2 * ref / (1 + order * 0.00499))) == []


@pytest.mark.parametrize("order", [+1, -1])
def test_reference_just_past_half_the_ring_fails_in_both_orders(order):
    ref = 20.0
    misses = reference.judge(printed(ref, ref, ring=2 * ref / (1 + order * 0.00501)))
    assert len(misses) == 1 and "not half of ring_mhz" in misses[0]


@pytest.mark.parametrize("order", [+1, -1])
def test_printed_agreement_just_inside_the_slack_passes(order):
    values = printed(19.83, 19.80)
    values["agreement_pct"] += order * 0.9e-4
    assert reference.judge(values) == []


@pytest.mark.parametrize("order", [+1, -1])
def test_printed_agreement_just_past_the_slack_fails(order):
    values = printed(19.83, 19.80)
    values["agreement_pct"] += order * 1.1e-4
    misses = reference.judge(values)
    assert len(misses) == 1 and "printed as" in misses[0]


def test_printed_agreement_that_disagrees_with_the_values_fails():
    values = dict(printed(19.83, 19.80), agreement_pct=0.0)
    assert any("printed as" in text for text in reference.judge(values))


# deck

def test_deck_sets_the_point_and_includes_the_netlist_by_path(tmp_path):
    netlist = tmp_path / "ring_oscillator.spice"
    text = reference.deck(reference.Point("ss", -40.0, 2.97, 15), netlist)
    lines = text.splitlines()
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss" in lines
    assert f".include {netlist.resolve()}" in lines
    for line in (".param vdd=2.97", ".param celsius=-40", ".param code=15"):
        assert line in lines
    assert "set num_threads=1" in lines


TEMPLATE_LINES = [
    (".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt", "corner \\.lib"),
    (".include ../build/spice/ring_oscillator.spice", "netlist \\.include"),
    (".param vdd=3.3", "\\.param vdd"), (".param celsius=27", "\\.param celsius"),
    (".param code=8", "\\.param code")]


@pytest.mark.parametrize("line,what", TEMPLATE_LINES)
def test_deck_without_a_line_to_set_raises(line, what):
    template = reference.DECK.read_text().replace(line + "\n", "")
    with pytest.raises(reference.DividerError, match=f"expected one {what} line, found 0"):
        reference.deck(reference.Point(), "ring_oscillator.spice", template)


@pytest.mark.parametrize("line,what", TEMPLATE_LINES)
def test_deck_with_a_line_twice_raises(line, what):
    template = reference.DECK.read_text().replace(line + "\n", line + "\n" + line + "\n")
    with pytest.raises(reference.DividerError, match=f"expected one {what} line, found 2"):
        reference.deck(reference.Point(), "ring_oscillator.spice", template)


@pytest.mark.parametrize("code", [-1, 16])
def test_code_outside_four_bits_raises(code):
    with pytest.raises(reference.DividerError, match="4-bit"):
        reference.deck(reference.Point(code=code), "ring_oscillator.spice")


# one point on the schematic, which make test writes before the tests run

def test_dividers_agree_at_the_centre_code(tmp_path, capsys):
    assert reference.main(["--code", "8", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[1].startswith("tt_27c_3.3v_code8")
