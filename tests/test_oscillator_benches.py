"""The tune, spread, search and trim decks run on a behavioural stand-in of the oscillator."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402

STAND_IN = ROOT / "tests" / "cases" / "behavioural_oscillator.spice"
VALUE = re.compile(r"^(\w+) = (\S+)$")
TABLE = """\
* test table
.func trim_table_code(id) {id == 0 ? 10 : id == 3 ? 5 : -1}
"""


def run(bench, folder, corner_id=0, vdd=3.3, base_mhz=12, step_mhz=0.8, table=TABLE,
        stand_in=None):
    """Runs benches/BENCH.sp on the stand-in as signoff would, and returns (values, log)."""
    stand_in = (stand_in or STAND_IN.read_text()).replace(
        "base_mhz=12 step_mhz=0.8", f"base_mhz={base_mhz} step_mhz={step_mhz}")
    (folder / "stand_in.spice").write_text(stand_in)
    (folder / "table.spice").write_text(table)
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    deck = deck.replace("$ROOT/oscillator/trim_table.spice", str(folder / "table.spice"))
    assert "$ROOT" not in deck
    title, body = deck.split("\n", 1)
    header = (f"{title}\n.temp 27\n.param vdd={vdd}\n.param corner_id={corner_id}\n"
              ".include stand_in.spice\n")
    (folder / "run.sp").write_text(header + body)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    values = {}
    for line in done.stdout.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values, done


def test_tune_takes_the_corner_code_from_the_table(tmp_path):
    values, done = run("tune", tmp_path)
    assert done.returncode == 0, done.stdout[-2000:]
    assert values["freq_mhz"] == [pytest.approx(20.0, rel=1e-3)]
    assert max(crossings.count_errors(tmp_path)) < 0.01


def test_tune_looks_up_by_corner_id(tmp_path):
    values, done = run("tune", tmp_path, corner_id=3)
    assert values["freq_mhz"] == [pytest.approx(16.0, rel=1e-3)]


def test_tune_fails_for_a_corner_without_a_row(tmp_path):
    values, done = run("tune", tmp_path, corner_id=7)
    assert done.returncode != 0
    assert "no row in the trim table" in done.stdout
    assert "freq_mhz" not in values


def test_spread_prints_frequency_current_and_duty(tmp_path):
    values, done = run("spread", tmp_path, vdd=3.0)
    assert done.returncode == 0, done.stdout[-2000:]
    assert values["freq_mhz"] == [pytest.approx(20.0, rel=1e-3)]
    # the stand-in draws 20 uA plus 1 uA a code from vdd
    assert values["idd_ua"] == [pytest.approx(30.0, rel=1e-3)]
    assert values["duty_pct"] == [pytest.approx(50.0, abs=0.2)]
    assert max(crossings.count_errors(tmp_path)) < 0.01


def test_spread_duty_follows_the_high_time(tmp_path):
    # a stand-in whose clock is high for 30% of each period
    text = STAND_IN.read_text().replace("tanh(40 * sin(", "tanh(40 * (sin(").replace(
        "(v(cycles) - 0.25))))", "(v(cycles) - 0.25)) - 0.5878)))")
    values, done = run("spread", tmp_path, stand_in=text)
    assert values["duty_pct"] == [pytest.approx(30.0, abs=0.5)]


@pytest.mark.parametrize("base, code", [(12, 10), (12.3, 10), (12.5, 9), (5, 15), (25, 0)])
def test_search_picks_the_code_nearest_20_mhz(tmp_path, base, code):
    # 12.3 MHz base: code 9 gives 19.5 and code 10 gives 20.3, so 10 is nearer.
    # 12.5 MHz base: code 9 gives 19.7 and code 10 gives 20.5, so 9 is nearer.
    values, done = run("search", tmp_path, base_mhz=base)
    assert done.returncode == 0, done.stdout[-2000:]
    assert values["code"] == [code]
    assert values["freq_mhz"] == [pytest.approx(base + 0.8 * code, rel=1e-3)]
    errors = crossings.count_errors(tmp_path)
    assert 4 <= len(errors) <= 5 and max(errors) < 0.01


def test_trim_prints_fifteen_steps_of_each_code(tmp_path):
    values, done = run("trim", tmp_path, base_mhz=13, step_mhz=0.9)
    assert done.returncode == 0, done.stdout[-2000:]
    assert values["freq_mhz"] == pytest.approx([13 + 0.9 * code for code in range(16)],
                                               rel=1e-3)
    assert values["step_pct"] == pytest.approx([0.9 / 20 * 100] * 15, abs=0.05)
    errors = crossings.count_errors(tmp_path)
    assert len(errors) == 16 and max(errors) < 0.01


def test_trim_step_goes_negative_when_a_bit_is_swapped(tmp_path):
    # a stand-in with its two top trim bits swapped
    text = STAND_IN.read_text().replace("4 * (v(trim2)", "8 * (v(trim2)").replace(
        "8 * (v(trim3)", "4 * (v(trim3)")
    values, done = run("trim", tmp_path, stand_in=text)
    steps = values["step_pct"]
    # code 7 is then worth 11 units and code 8 only 4
    assert min(steps) == pytest.approx(-7 * 0.8 / 20 * 100, abs=0.05)
    assert steps.index(min(steps)) == 7


def test_clock_too_slow_for_the_run_prints_no_frequency(tmp_path):
    # At 1 MHz only two rising edges fall inside the 2 us run, so the window's
    # third edge is never found.
    values, done = run("tune", tmp_path, base_mhz=1, step_mhz=0)
    assert "freq_mhz" not in values
    assert "meas tran t_first when v(clk)=1.650000e+00 rise=3 failed!" in done.stdout
    assert "meas tran t_last when v(clk)=1.650000e+00 rise=8 failed!" in done.stdout
    # the deck writes the window line with both times and the frequency left empty
    with pytest.raises(crossings.CountError, match=r"crossings.txt:1: cannot parse 'window 1 +10'"):
        crossings.count_errors(tmp_path)
