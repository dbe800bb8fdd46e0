import re
from pathlib import Path

import pytest

from oscillator import trim_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim_table"


def corners(*names):
    return trim_table.declared_corners([CASES / name for name in names])


def test_committed_table_has_a_row_for_every_declared_corner():
    configs = [p for p in (ROOT / "signoff").glob("*.toml")
               if not p.name.endswith(".limits.toml")]
    rows = trim_table.read()
    assert set(rows) == set(trim_table.declared_corners(configs))


def test_corners_of_the_locked_limits_and_a_crossings_configuration():
    found = corners("oscillator.toml", "crossings.toml", "primitives.toml")
    assert [(c.identity, c.name, c.process, c.res) for c in found.values()] == [
        (0, "tt", "tt", "typical"), (1, "ss", "ss", "high"), (5, "ss_cold", "ss", "low")]
    assert found[5].config.endswith("crossings.toml")


def test_corner_taken_from_a_configuration_with_the_search_bench():
    found = corners("study.toml", "oscillator.toml")
    assert found[0].config.endswith("oscillator.toml")


def test_corner_only_in_a_configuration_without_the_search_bench_fails():
    with pytest.raises(trim_table.TableError, match="ff_hot .* no configuration with the search"):
        corners("oscillator.toml", "study_with_own_corner.toml")


def test_one_corner_id_for_two_corners_fails():
    with pytest.raises(trim_table.TableError, match="corner_id 1 is ss .* and fs"):
        corners("oscillator.toml", "clash.toml")


def test_corner_without_corner_id_fails():
    with pytest.raises(trim_table.TableError, match="no corner_id"):
        corners("no_id.toml")


def test_negative_corner_id_fails(tmp_path):
    config = tmp_path / "negative.toml"
    config.write_text((CASES / "no_id.toml").read_text().replace(
        'temp = 27\n', 'temp = 27\nparams = { corner_id = -1 }\n'))
    with pytest.raises(trim_table.TableError, match="no corner_id that is a whole number"):
        trim_table.declared_corners([config])


def test_configuration_that_includes_itself_fails(tmp_path):
    config = tmp_path / "loop.toml"
    config.write_text((CASES / "oscillator.toml").read_text().replace(
        'include = "', f'include = ["{config}", "', 1).replace('.toml"\n', '.toml"]\n', 1))
    with pytest.raises(trim_table.TableError, match="includes itself"):
        trim_table.declared_corners([config])


def test_no_configuration_with_the_oscillator_fails():
    with pytest.raises(trim_table.TableError, match="no configuration holds"):
        corners("primitives.toml")


def test_write_then_read(tmp_path):
    found = corners("oscillator.toml", "crossings.toml")
    path = tmp_path / "table.spice"
    path.write_text(trim_table.write({0: 8, 1: 12, 5: 15}, found))
    assert trim_table.read(path) == {0: 8, 1: 12, 5: 15}
    assert re.search(r"^\*\s+5\s+ss_cold\s+15$", path.read_text(), re.MULTILINE)


def test_write_without_a_row_fails():
    with pytest.raises(trim_table.TableError, match="no code for corner_id 1"):
        trim_table.write({0: 8}, corners("oscillator.toml"))


@pytest.mark.parametrize("code", [16, -1])
def test_write_of_a_code_outside_four_bits_fails(code):
    with pytest.raises(trim_table.TableError, match="not a 4-bit code"):
        trim_table.write({0: 8, 1: code}, corners("oscillator.toml"))


def test_lookup_of_a_corner_without_a_row_fails():
    rows = {0: 8, 1: 12}
    assert trim_table.code_of(rows, 1) == 12
    with pytest.raises(trim_table.TableError, match="corner_id 2 has no row"):
        trim_table.code_of(rows, 2)


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "expected one .func"),
    (".func trim_table_code(id) {id == 0 ? 8 : -1}\n" * 2, "expected one .func"),
    (".func trim_table_code(id) {id == 0 ? 8 : 9}\n", "cannot parse"),
    (".func trim_table_code(id) {id == 0 ? 8 : id = 1 ? 9 : -1}\n", "cannot parse"),
    (".func trim_table_code(id) {id == 0 ? 8 : id == 0 ? 9 : -1}\n", "twice"),
    (".func trim_table_code(id) {id == 0 ? 16 : -1}\n", "not a 4-bit code"),
    (".func trim_table_code(id) {id == 0 ? 17 : -1}\n", "not a 4-bit code"),
    (".func trim_table_code(id) {id == 0 ? -1 : -1}\n", "cannot parse"),
    (".func trim_table_code(id) {-1}\n", "no row"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "table.spice"
    path.write_text(text)
    with pytest.raises(trim_table.TableError, match=message):
        trim_table.read(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(trim_table.TableError, match="cannot read"):
        trim_table.read(tmp_path / "none.spice")


def search_run(folder, deck=".param corner_id=1\n",
               log="search: code 12 gives 20.3 MHz\ncode = 1.200000e+01\n"
                   "freq_mhz = 2.030600e+01\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("* run at ss, 3.3 V, 27 C\n" + deck)
    (folder / "run.log").write_text(log)
    return folder


def test_search_run_is_read(tmp_path):
    assert trim_table.parse_run(search_run(tmp_path)) == (1, 12, pytest.approx(20.306))


@pytest.mark.parametrize("code", [0, 15])
def test_search_run_at_either_end_of_the_range_is_read(tmp_path, code):
    log = f"code = {code:e}\nfreq_mhz = 2.0e+01\n"
    assert trim_table.parse_run(search_run(tmp_path, log=log))[1] == code


def test_table_of_codes_0_and_15_is_read(tmp_path):
    path = tmp_path / "table.spice"
    path.write_text(".func trim_table_code(id) {id == 0 ? 0 : id == 1 ? 15 : -1}\n")
    assert trim_table.read(path) == {0: 0, 1: 15}


@pytest.mark.parametrize("deck, log, message", [
    ("", None, "expected one corner_id"),
    (".param corner_id=1\n.param corner_id=2\n", None, "expected one corner_id"),
    (None, "code = 1.200000e+01\n", "no code and freq_mhz"),
    (None, "code = 1.650000e+01\nfreq_mhz = 2.0e+01\n", "not a 4-bit code"),
    (None, "code = 1.600000e+01\nfreq_mhz = 2.0e+01\n", "not a 4-bit code"),
    (None, "code = -1.000000e+00\nfreq_mhz = 2.0e+01\n", "not a 4-bit code"),
    (None, "code = 7.5\nfreq_mhz = 2.0e+01\n", "code 7.5 is not a 4-bit code"),
    (".param corner_id=one\n", None, "corner_id 'one'"),
    (None, "code = twelve\nfreq_mhz = 2.0e+01\n", "cannot parse"),
    (None, "code = inf\nfreq_mhz = 2.0e+01\n", "not finite"),
    (None, "code = 8.0\nfreq_mhz = nan\n", "not finite"),
    (None, "code = 1.2e+01\ncode = 1.2e+01\nfreq_mhz = 2.0e+01\n", "twice"),
])
def test_garbled_search_run_fails(tmp_path, deck, log, message):
    arguments = {key: value for key, value in (("deck", deck), ("log", log)) if value is not None}
    with pytest.raises(trim_table.TableError, match=message):
        trim_table.parse_run(search_run(tmp_path, **arguments))


def test_search_run_without_a_log_fails(tmp_path):
    folder = search_run(tmp_path)
    (folder / "run.log").unlink()
    with pytest.raises(trim_table.TableError, match="run.log"):
        trim_table.parse_run(folder)


def test_search_runs_collected_for_the_corners_asked_for(tmp_path):
    search_run(tmp_path / "spec" / "search" / "ss_temp_27_vdd_3.3")
    search_run(tmp_path / "spec" / "search" / "tt_temp_27_vdd_3.3", deck=".param corner_id=0\n",
               log="code = 8\nfreq_mhz = 19.64\n")
    assert trim_table.collect(tmp_path, {0, 1}) == {0: (8, pytest.approx(19.64)),
                                                    1: (12, pytest.approx(20.306))}


def test_search_run_for_a_corner_not_asked_for_fails(tmp_path):
    search_run(tmp_path / "spec" / "search" / "ss_temp_27_vdd_3.3")
    with pytest.raises(trim_table.TableError, match="corner_id 1, which was not asked for"):
        trim_table.collect(tmp_path, {0})


def test_two_search_runs_for_one_corner_fail(tmp_path):
    search_run(tmp_path / "spec" / "search" / "ss_temp_27_vdd_3.3")
    search_run(tmp_path / "spec" / "search" / "ss_temp_27_vdd_3.3_again")
    with pytest.raises(trim_table.TableError, match="two search runs for corner_id 1"):
        trim_table.collect(tmp_path, {1})


def test_corner_without_a_search_run_fails(tmp_path):
    search_run(tmp_path / "spec" / "search" / "ss_temp_27_vdd_3.3")
    with pytest.raises(trim_table.TableError, match="no search run for corner_id 0, 5"):
        trim_table.collect(tmp_path, {0, 1, 5})


def test_no_search_run_at_all_fails(tmp_path):
    with pytest.raises(trim_table.TableError, match="no search run for corner_id 0"):
        trim_table.collect(tmp_path, {0})
