import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import mc_report  # noqa: E402


def write_run(folder, bench, sample, lines):
    run = folder / "spec" / bench / f"tt_temp_27.0_vdd_3.3_sample_{sample}"
    run.mkdir(parents=True)
    (run / "run.log").write_text("Circuit: * run\n" + "".join(f"{line}\n" for line in lines))


def make_runs(folder, search, trims):
    """search: [(code, MHz)] a sample; trims: [(frequencies, steps)] a sample."""
    for sample, (code, freq) in enumerate(search, 1):
        write_run(folder, "search", sample, [f"code = {code:e}", f"freq_mhz = {freq:e}"])
    for sample, (freqs, steps) in enumerate(trims, 1):
        write_run(folder, "trim", sample, [f"freq_mhz = {f:e}" for f in freqs]
                  + [f"step_pct = {s:e}" for s in steps])
    # the nominal run sits beside the samples and is left out
    write_run(folder, "trim", "x", [])
    (folder / "spec" / "trim" / "tt_temp_27.0_vdd_3.3_sample_x").rename(
        folder / "spec" / "trim" / "tt_temp_27.0_vdd_3.3")


def even(base=13.0, step=0.8):
    return [base + step * k for k in range(16)], [step / 20 * 100] * 15


def test_counts_misses_of_each_limit(tmp_path):
    search = [(8, 20.1), (6, 18.99), (9, 21.01)]
    flat = even()
    flat[1][7] = 0.49
    wide = even()
    wide[1][3] = 8.01
    make_runs(tmp_path, search, [even(), flat, wide])
    text = mc_report.report(tmp_path, 3)
    assert "| Frequency after the search, 19 to 21 MHz | 2 (samples 2, 3) |" in text
    assert "| Every step at least 0.5% | 1 (samples 2) |" in text
    assert "| Every step at most 8% | 1 (samples 3) |" in text
    assert "| Samples | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 1 |" in text


def test_edges_of_the_limits_are_met(tmp_path):
    low = even()
    low[1][0] = 0.5
    high = even()
    high[1][14] = 8.0
    make_runs(tmp_path, [(8, 19.0), (8, 21.0)], [low, high])
    text = mc_report.report(tmp_path, 2)
    assert "| Frequency after the search, 19 to 21 MHz | 0 |" in text
    assert "| Every step at least 0.5% | 0 |" in text
    assert "| Every step at most 8% | 0 |" in text


def test_mean_sigma_and_extremes(tmp_path):
    make_runs(tmp_path, [(8, 19.5), (8, 20.5)], [even(13.0), even(14.0)])
    text = mc_report.report(tmp_path, 2)
    # code 8 frequencies are 19.4 and 20.4
    assert "| Code 8 frequency, before trim (MHz) | 19.900 | 0.707 | 19.400 | 20.400 |" in text
    assert "| Frequency after the search (MHz) | 20.000 | 0.707 | 19.500 | 20.500 |" in text


def test_extremes_of_values_in_no_order(tmp_path):
    # the least and greatest frequencies sit neither first nor last
    make_runs(tmp_path, [(8, 20.2), (8, 19.3), (8, 20.9), (8, 19.8)],
              [even(13.5), even(11.8, 0.9), even(14.4), even(13.6)])
    text = mc_report.report(tmp_path, 4)
    # code 8 frequencies are 19.9, 19.0, 20.8 and 20.0
    assert "| Code 8 frequency, before trim (MHz) | 19.925 | 0.737 | 19.000 | 20.800 |" in text
    assert "| Frequency after the search (MHz) | 20.050 | 0.676 | 19.300 | 20.900 |" in text
    assert "| Trim step, all 15 of each sample (%) | 4.125 | 0.218 | 4.000 | 4.500 |" in text


def test_widest_step_named_in_either_order(tmp_path):
    first, second = even(), even()
    first[1][2], second[1][2] = 3.0, 5.0
    make_runs(tmp_path, [(8, 20.0), (8, 20.0)], [first, second])
    assert "code 2 to 3" in mc_report.report(tmp_path, 2)
    first[1][2], second[1][2] = 4.0, 4.0
    first[1][12], second[1][12] = 5.0, 3.0
    make_runs(tmp_path / "again", [(8, 20.0), (8, 20.0)], [first, second])
    assert "code 12 to 13" in mc_report.report(tmp_path / "again", 2)


def test_missing_samples_fail(tmp_path):
    make_runs(tmp_path, [(8, 20.0)], [even(), even()])
    with pytest.raises(mc_report.ReportError, match="search: 1 mismatch runs, expected 2"):
        mc_report.report(tmp_path, 2)


def test_extra_samples_fail(tmp_path):
    make_runs(tmp_path, [(8, 20.0)] * 3, [even()] * 3)
    with pytest.raises(mc_report.ReportError, match="search: 3 mismatch runs, expected 2"):
        mc_report.report(tmp_path, 2)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(mc_report.ReportError, match="no mismatch run of search"):
        mc_report.report(tmp_path, 2)


def test_short_trim_run_fails(tmp_path):
    freqs, steps = even()
    make_runs(tmp_path, [(8, 20.0)], [(freqs, steps[:14])])
    with pytest.raises(mc_report.ReportError, match="16 frequencies and 14 steps"):
        mc_report.report(tmp_path, 1)


def test_search_without_a_code_fails(tmp_path):
    make_runs(tmp_path, [], [even()])
    write_run(tmp_path, "search", 1, ["freq_mhz = 2.0e+01"])
    with pytest.raises(mc_report.ReportError, match="0 values of code"):
        mc_report.report(tmp_path, 1)


def test_search_with_two_codes_fails(tmp_path):
    make_runs(tmp_path, [], [even()])
    write_run(tmp_path, "search", 1, ["code = 8.0", "code = 9.0", "freq_mhz = 2.0e+01"])
    with pytest.raises(mc_report.ReportError, match="2 values of code"):
        mc_report.report(tmp_path, 1)


def test_garbled_value_fails(tmp_path):
    make_runs(tmp_path, [], [even()])
    write_run(tmp_path, "search", 1, ["code = eight", "freq_mhz = 2.0e+01"])
    with pytest.raises(mc_report.ReportError, match="cannot parse"):
        mc_report.report(tmp_path, 1)


def test_one_sample_fails(tmp_path):
    make_runs(tmp_path, [(8, 20.0)], [even()])
    with pytest.raises(mc_report.ReportError, match="needs two at least"):
        mc_report.report(tmp_path, 1)


@pytest.mark.parametrize("bench, line", [("search", "freq_mhz = nan"),
                                         ("search", "freq_mhz = inf"),
                                         ("trim", "step_pct = nan")])
def test_value_that_is_not_finite_fails(tmp_path, bench, line):
    make_runs(tmp_path, [(8, 20.0), (8, 20.0)], [even(), even()])
    log = tmp_path / "spec" / bench / "tt_temp_27.0_vdd_3.3_sample_2" / "run.log"
    name = line.split()[0]
    kept = [text for text in log.read_text().splitlines() if not text.startswith(name)]
    count = 15 if name == "step_pct" else 1
    log.write_text("\n".join(kept + [line] + [f"{name} = 4.0"] * (count - 1)) + "\n")
    with pytest.raises(mc_report.ReportError, match="not finite"):
        mc_report.report(tmp_path, 2)
