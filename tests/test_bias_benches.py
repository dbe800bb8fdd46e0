"""The start-up, disabled-current and decoupling decks on behavioural stand-ins."""

import math
import re
from pathlib import Path

import pytest

from test_oscillator_benches import run

CASES = Path(__file__).resolve().parent / "cases"
STARTUP = (CASES / "startup_oscillator.spice").read_text()
BIAS = (CASES / "bias_oscillator.spice").read_text()
ENABLE_S = 20.5e-9


def startup(folder, early_ratio, settled_edge=None, settled_mhz=20.0):
    """Runs the start-up deck with early periods early_ratio times the settled one,
    settling exactly at the rising edge numbered settled_edge (never when None)."""
    early_s = early_ratio / (settled_mhz * 1e6)
    if settled_edge is None:
        settle = "1"
    else:
        # rising edges fall where the cycle count reaches k + 0.25, edge 1 at k = 0
        settle = f"{ENABLE_S + (settled_edge - 0.75) * early_s:.6e}"
    text = STARTUP.replace("settled_mhz=20 early_ratio=1.5 settle_time=500n",
                           f"settled_mhz={settled_mhz} early_ratio={early_ratio} "
                           f"settle_time={settle}")
    return run("startup", folder, stand_in=text), early_s


def test_startup_counts_a_first_period_just_inside_five_percent(tmp_path):
    (values, done), early_s = startup(tmp_path, 1.049, settled_edge=10)
    assert done.returncode == 0, done.stdout[-2000:]
    assert values["edge"] == [1]
    assert values["time_us"] == [pytest.approx(0.25 * early_s * 1e6, rel=0.02)]


def test_startup_skips_periods_just_past_five_percent(tmp_path):
    (values, done), early_s = startup(tmp_path, 1.051, settled_edge=10)
    assert done.returncode == 0, done.stdout[-2000:]
    assert values["edge"] == [10]
    assert values["time_us"] == [pytest.approx(9.25 * early_s * 1e6, rel=0.005)]
    assert values["first_period_ns"] == [pytest.approx(50.0, rel=1e-3)]
    assert values["settled_ns"] == [pytest.approx(50.0, rel=1e-3)]


def test_startup_fails_when_no_period_settles(tmp_path):
    # every period before the reference's four is 10% long
    (values, done), _ = startup(tmp_path, 1.10, settled_edge=28)
    assert done.returncode != 0
    assert "no output period within 5% of the settled period" in done.stdout
    assert "time_us" not in values


def test_startup_fails_on_a_clock_too_slow_for_the_run(tmp_path):
    # 2 MHz gives 16 edges in the 8 us run, so the reference's edges are never found
    (values, done), _ = startup(tmp_path, 1.0, settled_mhz=2.0)
    assert done.returncode != 0
    assert "time_us" not in values


def test_disabled_reads_each_copy_on_its_own_supply(tmp_path):
    values, done = run("disabled", tmp_path, stand_in=BIAS)
    assert done.returncode == 0, done.stdout[-2000:]
    # S4, the stand-in's clock, passes 60% of vdd at 312.54 ns, the first time after 300 ns,
    # and en then falls through vdd/2 in 0.5 ns. The built copy's nbias decays from 2 V with
    # 1 us, and the current is averaged from 2.2 to 2.3 us.
    disabled = 313.04e-9
    start, end = 2.2e-6 - disabled, 2.3e-6 - disabled
    mean_nbias = 2 * (math.exp(-start / 1e-6) - math.exp(-end / 1e-6)) * 1e-6 / (end - start)
    assert values["nbias_op"] == [pytest.approx(2.0, rel=1e-3)]
    assert values["idd_built_na"] == [pytest.approx(10 + 20 * mean_nbias, rel=5e-4)]
    assert values["idd_held_na"] == [pytest.approx(50.0, rel=1e-3)]
    assert values["idd_pumped_na"] == [pytest.approx(10 + 20 * 3.3, rel=1e-3)]
    final_nbias = 2 * math.exp(-end / 1e-6)
    assert values["s5_built_pct"] == [pytest.approx((3.3 - 0.01 * final_nbias) / 3.3 * 100,
                                                    abs=1e-4)]
    assert values["s5_held_pct"] == [pytest.approx(3.28 / 3.3 * 100, abs=1e-3)]
    assert values["s5_pumped_pct"] == [pytest.approx(99.0, abs=1e-3)]



def test_disabled_trip_finishes_when_s4_falls_during_it(tmp_path):
    # S4 is high when the trip opens at 300 ns and falls 0.3 ns later, before en is down.
    # A trip that stopped with S4 would leave en at 70% of vdd and the copy running.
    stand_in = BIAS.replace("Bs4 s4 vss V = v(clk)", "Bs4 s4 vss V = time < 300.3n ? v(vdd) : 0")
    assert stand_in != BIAS
    values, done = run("disabled", tmp_path, stand_in=stand_in)
    assert done.returncode == 0, done.stdout[-2000:]
    disabled = 300.5e-9
    start, end = 2.2e-6 - disabled, 2.3e-6 - disabled
    mean_nbias = 2 * (math.exp(-start / 1e-6) - math.exp(-end / 1e-6)) * 1e-6 / (end - start)
    assert values["idd_built_na"] == [pytest.approx(10 + 20 * mean_nbias, rel=5e-4)]

def test_decoupling_doubles_both_nets_of_the_second_copy_only(tmp_path):
    values, done = run("decoupling", tmp_path, stand_in=BIAS)
    assert done.returncode == 0, done.stdout[-2000:]
    # two 1 Meg loads in parallel leave 1 V across each net where one leaves 2 V
    assert values["freq_mhz"] == [pytest.approx(20.0, rel=1e-3)]
    doubled = 20.0 * (1 - 0.05 - 0.02)
    assert values["freq_doubled_mhz"] == [pytest.approx(doubled, rel=1e-3)]
    assert values["shift_pct"] == [pytest.approx((doubled / 20 - 1) * 100, abs=0.02)]


def test_decoupling_copy_adds_one_more_of_each_capacitor_of_the_schematic():
    from oscillator import schematic

    netlist = schematic.subcircuit(schematic.read()).text()
    deck = (Path(__file__).resolve().parents[1] / "benches" / "decoupling.sp").read_text()
    for net, rail in (("nbias", "vss"), ("pbias", "vdd")):
        capacitor = f"ring_oscillator_bias_core_{net}_decoupling"
        assert f".subckt {capacitor} gate {rail}" in netlist
        used = [line.split() for line in netlist.splitlines()
                if line.startswith("X") and line.split()[-1] == capacitor]
        assert [words[1:3] for words in used] == [[net, rail]]
        extra = [line.split() for line in deck.splitlines() if line.startswith(f"Xextra_{net}")]
        assert len(extra) == len(used)
        assert all(words[1] == f"xdoubled.{net}" and words[-1] == capacitor for words in extra)


@pytest.mark.parametrize("bench, stand_in, figure", [
    ("startup", STARTUP, "time_us"),
    ("disabled", BIAS, "idd_built_na"),
    ("decoupling", BIAS, "shift_pct"),
])
def test_fails_for_a_corner_without_a_row(tmp_path, bench, stand_in, figure):
    values, done = run(bench, tmp_path, corner_id=7, stand_in=stand_in)
    assert done.returncode != 0
    assert "no row in the trim table" in done.stdout
    assert figure not in values


@pytest.mark.parametrize("bench, message, figure", [
    ("disabled", "does not reach the oscillator's nbias", "idd_held_na"),
    ("decoupling", "not a bias net of the oscillator", "shift_pct"),
])
def test_fails_when_nbias_is_not_the_oscillators(tmp_path, bench, message, figure):
    renamed = re.sub(r"\bnbias\b", "nbias_inner", BIAS)
    values, done = run(bench, tmp_path, stand_in=renamed)
    assert done.returncode != 0
    assert message in done.stdout
    assert figure not in values
