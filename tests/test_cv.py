"""MOS capacitor C-V bench."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cv  # noqa: E402
from primitives import mos_capacitor  # noqa: E402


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


@pytest.mark.parametrize("text,message", [
    (None, "wrote no output"),
    ("", "header is not"),
    (GOOD.replace("5e-15 5e-15\n", "5e-15 nan\n", 1), "not finite"),
    (GOOD.replace("5e-15 5e-15\n", "5e-15 5,0e-15\n", 1), "cannot parse"),
    (GOOD.replace("5e-15 5e-15\n", "5e-15\n", 1), "cannot parse"),
    (GOOD.replace("5e-15 5e-15\n", "5e-15 5e-15 5e-15\n", 1), "cannot parse"),
    (GOOD.replace("5e-15 5e-15\n", "0 5e-15\n", 1), "not positive"),
    (GOOD.rsplit("\n", 2)[0] + "\n", "72 points, expected 73"),
    (GOOD + f"{cv.POINTS * cv.STEP:.8e} 5e-15 5e-15\n", "74 points, expected 73"),
    ("vg c_vdd c_vss\n" + "".join(f"{k * cv.STEP:.8e} 5e-15 5e-15\n"
                                  for k in range(1, cv.POINTS + 1)), "not the 0 to 3.6 V grid"),
    (GOOD.replace("c_vss", "c_other"), "header is not"),
], ids=["missing", "empty", "nan", "garbled", "short row", "long row", "zero", "truncated",
        "extra point", "shifted grid", "header"])
def test_parser_rejects_bad_output(tmp_path, text, message):
    path = tmp_path / "cv.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(cv.CvError, match=message):
        cv.parse_cv(path)


def test_parser_reads_good_output(tmp_path):
    path = tmp_path / "cv.dat"
    path.write_text(GOOD)
    assert cv.parse_cv(path)["vss"][-1] == 5e-15


def test_log_with_ngspice_error_fails():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" * cv.POINTS
    with pytest.raises(cv.CvError, match="no such vector"):
        cv.check_log(log + "Error: no such vector c_vdd\n")
    with pytest.raises(cv.CvError, match="expected 27"):
        cv.check_log(log.replace("TEMP = 27.0", "TEMP = 85.0", 1))
    with pytest.raises(cv.CvError, match="expected 27"):
        cv.check_log(log.replace("TEMP = 27.000000", "TEMP = nan", 1))
    with pytest.raises(cv.CvError, match="cannot parse the analysis temperatures"):
        cv.check_log(log.replace("TEMP = 27.000000", "TEMP = warm", 1))
    cv.check_log(log)


@pytest.mark.parametrize("analyses", [cv.POINTS - 1, cv.POINTS + 1])
def test_log_with_another_number_of_analyses_fails(analyses):
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" * analyses
    with pytest.raises(cv.CvError, match=f"ran {analyses} analyses, expected 73"):
        cv.check_log(log)


def test_deck_selects_the_corner():
    text = cv.deck("ss")
    assert "sky130.lib.spice ss\n" in text and "sky130.lib.spice tt" not in text


@pytest.mark.parametrize("copies", [0, 2])
def test_deck_without_one_corner_line_fails(tmp_path, monkeypatch, copies):
    text = cv.DECK.read_text()
    corner = next(line for line in text.splitlines(keepends=True) if line.startswith(".lib"))
    deck = tmp_path / "cv.sp"
    deck.write_text(text.replace(corner, corner * copies))
    monkeypatch.setattr(cv, "DECK", deck)
    with pytest.raises(cv.CvError, match=f"expected one .lib line for corner tt, found {copies}"):
        cv.deck("ss")


def test_driver_exits_non_zero_without_models(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    assert cv.main(["--corners", "tt", "--out", str(tmp_path)]) != 0


def test_generator_rejects_other_well():
    with pytest.raises(ValueError):
        mos_capacitor.core("cap", well="vpwr")
