import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import divider_charge as charge  # noqa: E402

CASES = Path(__file__).parent / "cases" / "divider_charge"

LOG = """\
Circuit: * divide-by-two flip-flop clocked through the restoring inverter
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
divide_ratio = 2.0000000000e+00
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
supply_ua = 4.9126870000e+00
supply_fc = 2.4563435000e+02
clock_fc = 5.3006620000e+01
charge_fc = 2.9864097000e+02
"""


def _log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


# the sum over the case's nets

def test_sum_of_the_case_against_a_closed_form():
    nets, clock = charge.cell_nets(CASES, {})
    # clkb 10 fF at 40 MHz; the eight divided nets 2 fF each at 20 MHz, with d's 1 fF on qb
    # and the 1 fF between master and slave_in on both; the buffer's input 5 fF at 20 MHz
    farads = 10e-15 + 0.5 * (8 * 2e-15 + 1e-15 + 2 * 1e-15) + 0.5 * 5e-15
    hand = charge.hand_sum(nets, clock)
    assert hand["supply_ua"] == pytest.approx(3.3 * 40e6 * farads * 1e6, rel=1e-9, abs=0)
    assert hand["supply_ua"] == pytest.approx(2.904, rel=1e-9, abs=0)
    assert hand["clock_fc"] == pytest.approx(2 * 4e-15 * 3.3 * 1e15, rel=1e-9, abs=0)
    # 2.904 uA over 50 ns, and the clock pin's 26.4 fC
    assert hand["charge_fc"] == pytest.approx(145.2 + 26.4, rel=1e-9, abs=0)


def test_clock_net_counts_twice_a_divided_net():
    nets, clock = charge.cell_nets(CASES, {})
    clocked = next(n for n in nets if n.name == "xcore_clkb")
    divided = next(n for n in nets if n.name == "xcore_master_in")
    assert clocked.current(3.3, 40e6) == pytest.approx(10e-15 * 3.3 * 40e6, rel=1e-9, abs=0)
    assert divided.current(3.3, 40e6) == pytest.approx(2e-15 * 3.3 * 20e6, rel=1e-9, abs=0)


def test_clear_does_not_switch_and_is_left_out():
    nets, _ = charge.cell_nets(CASES, {})
    assert "clear" not in {n.name for n in nets}


def test_a_missing_net_fails(tmp_path):
    shutil.copy(CASES / "inverter_buffer.spice", tmp_path)
    text = (CASES / "flip_flop.spice").read_text().replace("C7 xcore_slave_series vss 2f\n", "")
    (tmp_path / "flip_flop.spice").write_text(text)
    with pytest.raises(charge.ChargeError, match="no net xcore_slave_series"):
        charge.cell_nets(tmp_path, {})


def test_a_net_in_no_list_fails(tmp_path):
    shutil.copy(CASES / "inverter_buffer.spice", tmp_path)
    text = (CASES / "flip_flop.spice").read_text().replace(".ends", "C14 xcore_spare vss 1f\n.ends")
    (tmp_path / "flip_flop.spice").write_text(text)
    with pytest.raises(charge.ChargeError, match="nets xcore_spare are in no list"):
        charge.cell_nets(tmp_path, {})


def test_a_missing_load_fails(tmp_path):
    shutil.copy(CASES / "flip_flop.spice", tmp_path)
    with pytest.raises(charge.netlist.NetlistError, match="cannot read"):
        charge.cell_nets(tmp_path, {})


def test_a_missing_port_to_join_fails(tmp_path):
    shutil.copy(CASES / "inverter_buffer.spice", tmp_path)
    text = (CASES / "flip_flop.spice").read_text()
    text = text.replace("C10 d vss 1f\n", "").replace(".subckt flip_flop d ", ".subckt flip_flop ")
    (tmp_path / "flip_flop.spice").write_text(text)
    with pytest.raises(charge.ChargeError, match="no net d to join"):
        charge.cell_nets(tmp_path, {})


# the bench's log

def test_log_gives_all_three_figures(tmp_path):
    found = charge.read_log(_log(tmp_path, LOG))
    assert found == {"supply_ua": 4.912687, "clock_fc": 53.00662, "charge_fc": 298.64097}


def test_log_without_a_figure_fails(tmp_path):
    path = _log(tmp_path, LOG.replace("clock_fc = 5.3006620000e+01\n", ""))
    with pytest.raises(charge.ChargeError, match="no clock_fc"):
        charge.read_log(path)


@pytest.mark.parametrize("value", ["abc", "nan", "inf", "0", "-4.9"])
def test_log_with_a_garbled_or_unphysical_figure_fails(tmp_path, value):
    path = _log(tmp_path, LOG.replace("4.9126870000e+00", value))
    with pytest.raises(charge.ChargeError, match="supply_ua"):
        charge.read_log(path)


def test_log_with_a_figure_printed_twice_fails(tmp_path):
    path = _log(tmp_path, LOG + "supply_ua = 5.0\n")
    with pytest.raises(charge.ChargeError, match="supply_ua printed twice"):
        charge.read_log(path)


def test_log_at_another_temperature_fails(tmp_path):
    path = _log(tmp_path, LOG.replace("TEMP = 27.000000", "TEMP = 125.000000", 1))
    with pytest.raises(charge.ChargeError, match=r"analysis at \[27.0, 125.0\] C, not 27 C"):
        charge.read_log(path)


def test_log_without_an_analysis_fails(tmp_path):
    path = _log(tmp_path, "\n".join(l for l in LOG.splitlines() if "TEMP" not in l))
    with pytest.raises(charge.ChargeError, match="no analysis temperature"):
        charge.read_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(charge.ChargeError, match="cannot read"):
        charge.read_log(tmp_path / "run.log")


# agreement

HAND = {"supply_ua": 4.0, "clock_fc": 50.0, "charge_fc": 250.0}


@pytest.mark.parametrize("ratio", [0.75, 1.0, 1.45])
def test_ratio_inside_the_band_passes(ratio):
    hand = dict(HAND)
    simulated = {name: value * ratio for name, value in HAND.items()}
    ratios, misses = charge.judge(simulated, hand)
    assert misses == []
    assert ratios["supply_ua"] == pytest.approx(ratio, rel=1e-12, abs=0)


@pytest.mark.parametrize("ratio", [0.749, 1.451, 0.5, 2.0])
@pytest.mark.parametrize("name", ["supply_ua", "clock_fc", "charge_fc"])
def test_ratio_just_outside_the_band_or_a_factor_of_two_misses(ratio, name):
    hand = dict(HAND)
    simulated = dict(hand)
    simulated[name] = hand[name] * ratio
    _, misses = charge.judge(simulated, hand)
    assert len(misses) == 1 and misses[0].startswith(f"{name}:")


def test_hand_sum_of_zero_fails():
    with pytest.raises(charge.ChargeError, match="hand sum of clock_fc is 0"):
        charge.judge(HAND, dict(HAND, clock_fc=0.0))


def test_main_fails_on_a_miss_and_passes_in_the_band(tmp_path, capsys, monkeypatch):
    # the case has no devices, so the kit's cards are not read
    monkeypatch.setattr(charge.netlist, "cards", lambda folder: {})
    nets, clock = charge.cell_nets(CASES, {})
    hand = charge.hand_sum(nets, clock)
    good = LOG.replace("4.9126870000e+00", f"{hand['supply_ua'] * 1.2:.10e}").replace(
        "5.3006620000e+01", f"{hand['clock_fc'] * 0.9:.10e}").replace(
        "2.9864097000e+02", f"{hand['charge_fc']:.10e}")
    path = _log(tmp_path, good)
    assert charge.main([str(CASES), str(path)]) == 0
    out = capsys.readouterr().out
    assert "| xcore_clkb | 40 |" in out and "| 1.200 |" in out
    path.write_text(good.replace(f"{hand['supply_ua'] * 1.2:.10e}", f"{hand['supply_ua'] * 2:.10e}"))
    assert charge.main([str(CASES), str(path)]) == 1
    assert "miss: supply_ua" in capsys.readouterr().out
