import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim_cosim  # noqa: E402

# make test writes the schematic netlist before the tests run
NETLIST = trim_cosim.NETLIST

# clocks of a trim that rises by about 4% a code
CLOCKS = {"reset": 19.8, "low": 13.3, "hold": 13.3, "high": 25.4, "mixed": 17.4,
          "reset_again": 19.8}


def log(pins=None, clocks=None):
    """An ngspice log as the deck prints it, from phase to trim0-first voltages and clocks."""
    lines = ["Circuit: * trim register in d_cosim driving the oscillator's trim pins",
             "No. of Data Rows : 6050"]
    for phase, expected in trim_cosim.EXPECTED.items():
        voltages = (pins or {}).get(phase) or [3.3 * (expected >> pin & 1) for pin in range(4)]
        lines += [f"{f'{phase}_trim{pin}':<20}=  {v:.6e}" for pin, v in enumerate(voltages)]
    for phase in trim_cosim.EXPECTED:
        lines.append(f"{phase}_clk_mhz = {dict(CLOCKS, **(clocks or {}))[phase]:.6e}")
    return "\n".join(lines + ["ngspice-45 done"]) + "\n"


def judged(pins=None, clocks=None):
    return trim_cosim.judge(*trim_cosim.parse(log(pins, clocks)))


# runs

def test_pins_and_clock_follow_the_register(tmp_path, capsys):
    assert trim_cosim.main(["--netlist", str(NETLIST), "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[-1] == "trim_cosim: PASS"
    assert f"netlist {NETLIST}" in out
    assert (tmp_path / "trim_cosim.log").is_file()


def test_reversed_pins_fail(tmp_path):
    text = trim_cosim.DECK.read_text()
    straight = "[bit0 bit1 bit2 bit3] [trim0 trim1 trim2 trim3]"
    assert text.count(straight) == 1
    text = text.replace(straight, "[bit3 bit2 bit1 bit0] [trim0 trim1 trim2 trim3]")
    misses = trim_cosim.judge(*trim_cosim.parse(trim_cosim.simulate(tmp_path, NETLIST, text=text)))
    assert "reset: code 0001 on the pins, expected 1000" in misses
    assert "mixed: code 1010 on the pins, expected 0101" in misses


def test_missing_library_fails(tmp_path):
    source = tmp_path / "trim_register.v"
    source.write_text("module trim_register; endmodule\n")
    with pytest.raises(trim_cosim.CosimError, match="run make cosim"):
        trim_cosim.check_inputs(NETLIST, tmp_path / "trim_register.so", source)


def test_stale_library_fails(tmp_path):
    library, source = tmp_path / "trim_register.so", tmp_path / "trim_register.v"
    library.write_text("")
    source.write_text("module trim_register; endmodule\n")
    os.utime(library, (1, 1))
    with pytest.raises(trim_cosim.CosimError, match="older than"):
        trim_cosim.check_inputs(NETLIST, library, source)


def test_missing_netlist_fails(tmp_path, capsys):
    missing = tmp_path / "ring_oscillator.spice"
    assert trim_cosim.main(["--netlist", str(missing), "--folder", str(tmp_path)]) == 1
    assert f"{missing}: no such file" in capsys.readouterr().err


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    library = tmp_path / "library.so"
    library.write_text("")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(trim_cosim.CosimError, match="ngspice did not run"):
        trim_cosim.simulate(tmp_path / "run", NETLIST, library)


def test_d_cosim_that_cannot_load_the_library_fails(tmp_path):
    library = tmp_path / "library.so"
    library.write_text("not a shared library\n")
    # One phase of transient in place of six, since the load fails before it starts. The
    # short run's measures fail too, so the load's own message is asked for.
    text = trim_cosim.DECK.read_text()
    assert text.count(".tran 0.1n {6*phase}") == 1
    text = text.replace(".tran 0.1n {6*phase}", ".tran 0.1n {phase}")
    with pytest.raises(trim_cosim.CosimError, match="ngspice reported: .*d_cosim failed to load"):
        trim_cosim.parse(trim_cosim.simulate(tmp_path / "run", NETLIST, library, text=text))


# deck

def test_deck_includes_the_chosen_netlist_once():
    text = trim_cosim.deck(NETLIST)
    includes = [line for line in text.splitlines() if line.startswith(".include")]
    assert includes == [f".include {NETLIST}"]


@pytest.mark.parametrize("change", ["drop", "double"])
def test_deck_without_one_oscillator_include_fails(change):
    text = trim_cosim.DECK.read_text()
    line = ".include ../spice/ring_oscillator.spice\n"
    assert text.count(line) == 1
    text = text.replace(line, "" if change == "drop" else line + line)
    with pytest.raises(trim_cosim.CosimError, match="expected one .include"):
        trim_cosim.deck(NETLIST, text)


# log

def test_log_is_read():
    pins, clocks = trim_cosim.parse(log())
    assert pins["reset"] == (0.0, 0.0, 0.0, 3.3)
    assert pins["mixed"] == (3.3, 0.0, 3.3, 0.0)
    assert clocks["high"] == 25.4
    assert trim_cosim.judge(pins, clocks) == []


@pytest.mark.parametrize("text", [
    log().replace("hold_trim2", "hold_trim9"),
    "\n".join(line for line in log().splitlines() if not line.startswith("reset_again_trim3")),
    log().split("high_trim0")[0],
    "",
], ids=["renamed", "missing line", "cut short", "empty"])
def test_log_with_a_missing_value_fails(text):
    with pytest.raises(trim_cosim.CosimError, match="no value for"):
        trim_cosim.parse(text)


@pytest.mark.parametrize("line", [
    "low_trim1           =  3.3OOOOOe+00",
    "low_trim1           =",
    "low_trim1           3.300000e+00",
    "low_trim1           =  3.3 V",
    "low_trim1_v         =  3.300000e+00",
], ids=["garbled number", "no value", "no equals", "trailing word", "suffix"])
def test_log_with_a_garbled_line_fails(line):
    text = log().replace("low_trim1           =  0.000000e+00", line)
    assert text != log()
    with pytest.raises(trim_cosim.CosimError):
        trim_cosim.parse(text)


@pytest.mark.parametrize("extra", [
    "low_trim1           =  nan",
    "high_trim3          =  3.300000e+00",
    "Error: unknown subckt: xoscillator",
    "Cannot open shared library ./trim_register.so: cannot open shared object file",
    "Instance: aregister   Message: d_cosim failed to load simulation binary ./trim_register.so.",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-22: trouble with node",
])
def test_log_with_a_bad_value_or_an_ngspice_complaint_fails(extra):
    with pytest.raises(trim_cosim.CosimError):
        trim_cosim.parse(log() + extra + "\n")


# levels and codes

def test_pins_at_the_wrong_code_fail():
    misses = judged({"reset": [0.0, 0.0, 0.0, 0.0]})
    assert misses == ["reset: code 0000 on the pins, expected 1000"]


@pytest.mark.parametrize("voltage", [1.65, 3.2, 0.06, -0.06, 3.36])
def test_pin_between_the_levels_fails(voltage):
    misses = judged({"high": [3.3, voltage, 3.3, 3.3]})
    assert len(misses) == 1 and misses[0].startswith("high: ")
    assert "not all at 0 or 3.3 V" in misses[0]


@pytest.mark.parametrize("voltage", [3.26, 3.34])
def test_pin_within_the_tolerance_passes(voltage):
    assert judged({"high": [3.3, voltage, 3.3, 3.3]}) == []


# 0.05 V is the tolerance itself, which a low pin may reach
@pytest.mark.parametrize("voltage", [0.04, -0.04, 0.05, -0.05])
def test_low_pin_within_the_tolerance_passes(voltage):
    assert judged({"low": [0.0, voltage, 0.0, 0.0]}) == []


def test_expected_codes_are_the_register_reset_and_the_deck_phases():
    assert trim_cosim.EXPECTED["reset"] == trim_cosim.EXPECTED["reset_again"] == 0b1000
    assert "4'b1000" in trim_cosim.SOURCE.read_text()
    text = trim_cosim.DECK.read_text()
    assert f"foreach name {' '.join(trim_cosim.EXPECTED)}" in text


# clock against the code

def test_clock_that_falls_with_the_code_fails():
    misses = judged(clocks={"high": 13.0, "low": 25.4, "hold": 25.4})
    assert any(m.startswith("high: 13.000 MHz at code 1111, not above") for m in misses)


@pytest.mark.parametrize("mixed, miss", [
    (13.3, "mixed: 13.300 MHz at code 0101, not above 13.300 MHz at code 0000"),
    (19.8, "reset: 19.800 MHz at code 1000, not above 19.800 MHz at code 0101"),
])
def test_clock_equal_to_another_codes_fails(mixed, miss):
    # code 0101 sits between code 0000 at 13.3 MHz and code 1000 at 19.8 MHz
    assert judged(clocks={"mixed": mixed}) == [miss]


@pytest.mark.parametrize("mixed", [13.2, 19.9])
def test_clock_out_of_order_on_either_side_fails(mixed):
    misses = judged(clocks={"mixed": mixed})
    assert len(misses) == 1 and misses[0].startswith(("mixed: ", "reset: "))


@pytest.mark.parametrize("again,passes", [(19.8 * 1.0099, True), (19.8 * 1.0101, False),
                                          (19.8 * 0.9901, True), (19.8 * 0.9899, False)])
def test_same_code_clock_limit(again, passes):
    misses = judged(clocks={"reset_again": again})
    assert (misses == []) is passes


@pytest.mark.parametrize("clock", [0.0, -1.0])
def test_clock_that_is_not_positive_fails(clock):
    misses = judged(clocks={"low": clock})
    assert misses == [f"low: clock of {clock} MHz"]


def test_clock_that_is_not_a_number_fails():
    text = log().replace("low_clk_mhz = 1.330000e+01", "low_clk_mhz = nan")
    assert text != log()
    with pytest.raises(trim_cosim.CosimError, match="low_clk_mhz is nan"):
        trim_cosim.parse(text)


def test_missing_clock_fails():
    text = "\n".join(line for line in log().splitlines() if not line.startswith("high_clk_mhz"))
    with pytest.raises(trim_cosim.CosimError, match="no value for high_clk_mhz"):
        trim_cosim.parse(text)

