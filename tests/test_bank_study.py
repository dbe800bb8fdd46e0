"""The bank study's report on made-up mismatch runs."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bank_study  # noqa: E402
from oscillator import schematic  # noqa: E402

DESIGN = schematic.read()
UNITS = DESIGN["bank"]["base"] + 8


def kit(folder, coefficient="1.200e-02"):
    path = Path(folder) / "models_global.spice"
    path.write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 9.000e-03\n"
                    f"+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = {coefficient} ;  5V Pmos VT\n")
    return path


def write_run(folder, sample, steps, centre=1.4, switch=1, factor=1, models=None):
    run = Path(folder) / "spec" / "bias" / f"tt_temp_27.0_vdd_3.3_sample_{sample}"
    run.mkdir(parents=True)
    lines = [f"nbias_code8_ua = {centre:e}"] + [f"step_pct = {s:e}" for s in steps]
    (run / "command.log").write_text("\n".join(lines) + "\n")
    models = models or kit(folder)
    (run / "header.spice").write_text(f"* tt\n.param MC_MM_SWITCH={switch}\n"
                                      f".param mismatch_factor={factor}\n.include {models}\n")
    return run


def even(share=100 / UNITS):
    return [share] * 15


def make(folder, runs, **options):
    for sample, steps in enumerate(runs, 1):
        write_run(folder, sample, steps, **options)
    # the nominal run sits beside the samples and is left out
    nominal = Path(folder) / "spec" / "bias" / "tt"
    nominal.mkdir()
    (nominal / "command.log").write_text("step_pct = 100\n")


def row(text, step):
    line = next(line for line in text.splitlines() if line.startswith(f"| {step} to {step + 1} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_counts_steps_just_past_each_limit(tmp_path):
    low, high, edge = even(), even(), even()
    low[7] = 0.4999
    high[3] = 8.0001
    edge[7], edge[3] = 0.5, 8.0
    make(tmp_path, [low, high, edge, even()])
    text = bank_study.report(tmp_path, 4, DESIGN)
    assert row(text, 7)[9] == "1"
    assert row(text, 3)[9] == "1"
    assert row(text, 0)[9] == "0"
    assert "outside 0.5 to 8 %: 2 of 4." in text


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_least_and_greatest_in_either_order(tmp_path, order):
    runs = [even(), even()]
    runs[0][7], runs[1][7] = order
    make(tmp_path, runs)
    cells = row(bank_study.report(tmp_path, 2, DESIGN), 7)
    assert float(cells[7]) == pytest.approx(1.0)
    assert float(cells[8]) == pytest.approx(3.0)
    assert float(cells[3]) == pytest.approx(1.0 * UNITS / 100, abs=1e-3)
    assert float(cells[4]) == pytest.approx(3.0 * UNITS / 100, abs=1e-3)
    assert float(cells[5]) == pytest.approx(2.0)
    assert float(cells[6]) == pytest.approx(math.sqrt(2), abs=1e-3)


def test_steps_in_units():
    samples = {1: ([100 / UNITS] * 15, 1.4), 2: ([150 / UNITS] * 15, 1.4)}
    rows = bank_study.table(samples, DESIGN)
    step, units, pct, count = rows[0]
    assert units[0] == pytest.approx(1.25)
    assert units[2:] == (pytest.approx(1.0), pytest.approx(1.5))
    assert count == 0


def test_pelgrom_of_the_msb_step():
    estimate, sigma_vt = bank_study.pelgrom(0.012, 1.0, 0.42, 8.0, 0.3)
    assert sigma_vt == pytest.approx(0.012 / math.sqrt(3.36))
    assert estimate == pytest.approx(math.sqrt(15) * 2 * sigma_vt / 0.3)
    shorter, _ = bank_study.pelgrom(0.012, 1.0, 0.42, 4.0, 0.3)
    assert shorter == pytest.approx(estimate * math.sqrt(2))


@pytest.mark.parametrize("width, length, overdrive",
                         [(0.42, 8.0, 0.0), (0.0, 8.0, 0.3), (0.42, 0.0, 0.3)])
def test_pelgrom_needs_a_positive_overdrive_and_size(width, length, overdrive):
    with pytest.raises(bank_study.StudyError, match="must be positive"):
        bank_study.pelgrom(0.012, 1.0, width, length, overdrive)


def test_report_names_the_kit_parameter(tmp_path):
    make(tmp_path, [even(), even()])
    text = bank_study.report(tmp_path, 2, DESIGN)
    assert "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 0.012 V um" in text
    assert row(text, 7)[10] != "" and row(text, 6)[10] == ""


def test_runs_without_mismatch_fail(tmp_path):
    make(tmp_path, [even(), even()], switch=0)
    with pytest.raises(bank_study.StudyError, match="no mismatch"):
        bank_study.report(tmp_path, 2, DESIGN)


@pytest.mark.parametrize("old, new, message", [
    (".param mismatch_factor=1\n", "", "mismatch_factor, found 0"),
    (".param mismatch_factor=1\n", ".param mismatch_factor=1\n.param mismatch_factor=2\n",
     "mismatch_factor, found 2"),
    (".param MC_MM_SWITCH=1\n", "", "MC_MM_SWITCH, found 0"),
    (".param MC_MM_SWITCH=1\n", ".param MC_MM_SWITCH=1.0.0\n", "MC_MM_SWITCH, found 0"),
    (".param MC_MM_SWITCH=1\n", ".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=1\n",
     "MC_MM_SWITCH, found 2"),
])
def test_header_needs_one_of_each_parameter(tmp_path, old, new, message):
    make(tmp_path, [even(), even()])
    header = tmp_path / "spec" / "bias" / "tt_temp_27.0_vdd_3.3_sample_1" / "header.spice"
    header.write_text(header.read_text().replace(old, new))
    with pytest.raises(bank_study.StudyError, match=f"expected one .param {message}"):
        bank_study.report(tmp_path, 2, DESIGN)


@pytest.mark.parametrize("count", [0, 2])
def test_header_needs_one_kit_include(tmp_path, count):
    make(tmp_path, [even(), even()])
    header = tmp_path / "spec" / "bias" / "tt_temp_27.0_vdd_3.3_sample_1" / "header.spice"
    include = f".include {tmp_path / 'models_global.spice'}\n"
    header.write_text(header.read_text().replace(include, include * count))
    with pytest.raises(bank_study.StudyError,
                       match=f"includes {count} models_global.spice, expected one"):
        bank_study.report(tmp_path, 2, DESIGN)


def test_missing_kit_parameter_fails(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 9.000e-03\n")
    make(tmp_path, [even(), even()], models=models)
    with pytest.raises(bank_study.StudyError, match="expected one"):
        bank_study.report(tmp_path, 2, DESIGN)


def test_garbled_kit_parameter_fails(tmp_path):
    make(tmp_path, [even(), even()], models=kit(tmp_path, "twelve"))
    with pytest.raises(bank_study.StudyError, match="expected one"):
        bank_study.report(tmp_path, 2, DESIGN)


def test_repeated_kit_parameter_fails(tmp_path):
    models = kit(tmp_path)
    models.write_text(models.read_text()
                      + "+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.300e-02\n")
    make(tmp_path, [even(), even()], models=models)
    with pytest.raises(bank_study.StudyError, match="expected one .*, found 2"):
        bank_study.report(tmp_path, 2, DESIGN)


def test_missing_samples_fail(tmp_path):
    make(tmp_path, [even(), even()])
    with pytest.raises(bank_study.StudyError, match="expected 3"):
        bank_study.report(tmp_path, 3, DESIGN)


def test_extra_samples_fail(tmp_path):
    make(tmp_path, [even(), even(), even()])
    with pytest.raises(bank_study.StudyError, match="3 mismatch runs, expected 2"):
        bank_study.report(tmp_path, 2, DESIGN)


def test_no_runs_fail(tmp_path):
    with pytest.raises(bank_study.StudyError, match="no mismatch run"):
        bank_study.report(tmp_path, 300, DESIGN)


def test_short_run_fails(tmp_path):
    make(tmp_path, [even(), even()[:14]])
    with pytest.raises(bank_study.StudyError, match="14 steps"):
        bank_study.report(tmp_path, 2, DESIGN)


@pytest.mark.parametrize("old, new, message", [
    ("step_pct = ", "step_pct = x", "cannot parse"),
    ("nbias_code8_ua = 1.400000e+00", "nbias_code8_ua = 0", "not positive"),
    (f"step_pct = {100 / UNITS:e}", "step_pct = inf", "not finite"),
    ("nbias_code8_ua = 1.400000e+00", "nbias_code8_ua = inf", "not finite"),
    ("nbias_code8_ua = ", "nbias_code8_ua = 1.4\nnbias_code8_ua = ",
     "15 steps and 2 code-8 currents"),
])
def test_garbled_value_fails(tmp_path, old, new, message):
    make(tmp_path, [even(), even()])
    log = tmp_path / "spec" / "bias" / "tt_temp_27.0_vdd_3.3_sample_2" / "command.log"
    log.write_text(log.read_text().replace(old, new, 1))
    with pytest.raises(bank_study.StudyError, match=message):
        bank_study.report(tmp_path, 2, DESIGN)


def test_missing_log_fails(tmp_path):
    make(tmp_path, [even(), even()])
    (tmp_path / "spec" / "bias" / "tt_temp_27.0_vdd_3.3_sample_1" / "command.log").unlink()
    with pytest.raises(bank_study.StudyError, match="no "):
        bank_study.report(tmp_path, 2, DESIGN)


def test_one_sample_fails(tmp_path):
    make(tmp_path, [even()])
    with pytest.raises(bank_study.StudyError, match="two at least"):
        bank_study.report(tmp_path, 1, DESIGN)


def test_command_line_fails_without_runs(tmp_path, capsys):
    assert bank_study.main([str(tmp_path), "--samples", "300"]) == 1
    assert "no mismatch run" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [(None, "No such file"), ("[bank\n", "at line 1")])
def test_command_line_fails_on_a_bad_design(tmp_path, capsys, text, message):
    make(tmp_path, [even(), even()])
    design = tmp_path / "design.toml"
    if text is not None:
        design.write_text(text)
    assert bank_study.main([str(tmp_path), "--samples", "2", "--design", str(design)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("bank_study: design: ") and message in error
