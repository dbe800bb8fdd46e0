"""MOS capacitor C-V bench."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from primitives import mos_capacitor  # noqa: E402

spec = importlib.util.spec_from_file_location("cv", ROOT / "benches" / "cv.py")
cv = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cv)


@pytest.fixture(scope="module")
def tt_sweep(tmp_path_factory):
    return cv.run_corner("tt", tmp_path_factory.mktemp("cv"), cv.geometry())


def test_inversion_c_is_plate_plus_overlap_and_fringe_within_35_percent(tt_sweep):
    hand = cv.hand_capacitance(**cv.geometry()[cv.HAND_WELL])
    simulated = cv.summarize(tt_sweep["vg"], tt_sweep[cv.HAND_WELL])["at"][cv.HAND_GATE]
    assert 0.65 * hand <= simulated <= 1.35 * hand


def test_sweep_is_positive_over_the_grid(tt_sweep):
    assert len(tt_sweep["vg"]) == cv.POINTS
    assert min(tt_sweep["vdd"].min(), tt_sweep["vss"].min()) > 0


# bad ngspice tables
GOOD = "vg c_vdd c_vss\n" + "".join(f"{k * cv.STEP:.8e} 5e-15 5e-15\n" for k in range(cv.POINTS))


@pytest.mark.parametrize("text", [
    None,
    "",
    GOOD.replace("5e-15 5e-15\n", "5e-15 nan\n", 1),
    GOOD.replace("5e-15 5e-15\n", "5e-15 5,0e-15\n", 1),
    GOOD.replace("5e-15 5e-15\n", "5e-15\n", 1),
    GOOD.replace("5e-15 5e-15\n", "0 5e-15\n", 1),
    GOOD.rsplit("\n", 2)[0] + "\n",
    GOOD.replace("c_vss", "c_other"),
], ids=["missing", "empty", "nan", "garbled", "short row", "zero", "truncated", "header"])
def test_parser_rejects_bad_output(tmp_path, text):
    path = tmp_path / "cv.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(cv.CvError):
        cv.parse_cv(path)


def test_parser_reads_good_output(tmp_path):
    path = tmp_path / "cv.dat"
    path.write_text(GOOD)
    assert cv.parse_cv(path)["vss"][-1] == 5e-15


def test_log_with_ngspice_error_fails():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" * cv.POINTS
    with pytest.raises(cv.CvError):
        cv.check_log(log + "Error: no such vector c_vdd\n")
    with pytest.raises(cv.CvError):
        cv.check_log(log.replace("TEMP = 27.0", "TEMP = 85.0", 1))
    cv.check_log(log)


def test_driver_exits_non_zero_without_models(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    assert cv.main(["--corners", "tt", "--out", str(tmp_path)]) != 0


def test_generator_rejects_other_well():
    with pytest.raises(ValueError):
        mos_capacitor.core("cap", well="vpwr")
