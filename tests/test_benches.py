import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cv  # noqa: E402
import ladder_tc  # noqa: E402

SIZES = {"vdd": {"width": 0.84, "length": 1.0, "fingers": 2},
         "vss": {"width": 0.84, "length": 1.0, "fingers": 2}}
VG = np.round(np.arange(cv.POINTS) * cv.STEP, 6)


def _flat(level):
    return np.full(cv.POINTS, level)


def swing_of(vg):
    return vg <= cv.VDD + 1e-6


def _dipped(level, depth):
    c = _flat(level)
    c[VG > 2.0] = level * (1 - depth)
    return c


# C-V summary

def test_summary_finds_min_and_max_in_either_order():
    rising = np.linspace(2e-15, 5e-15, cv.POINTS)
    swing = swing_of(VG)
    s = cv.summarize(VG, rising)
    assert s["min"] == pytest.approx(2e-15, abs=0) and s["v_min"] == 0.0
    assert s["max"] == pytest.approx(rising[swing].max(), abs=0)
    falling = rising[::-1]
    s = cv.summarize(VG, falling)
    assert s["min"] == pytest.approx(falling[swing].min(), abs=0)
    assert s["max"] == pytest.approx(5e-15, abs=0)
    assert s["v_min"] == pytest.approx(cv.VDD)


def test_summary_finds_a_peak_and_a_dip_inside_the_swing():
    c = _flat(4e-15)
    c[np.isclose(VG, 1.0)] = 6e-15
    c[np.isclose(VG, 2.0)] = 3e-15
    s = cv.summarize(VG, c)
    assert (s["min"], s["max"]) == (3e-15, 6e-15)
    assert s["v_min"] == pytest.approx(2.0)
    # 67 points from 0 to 3.3 V, 65 of them at 4 fF
    assert s["flatness"] == pytest.approx(3e-15 / (269e-15 / 67), rel=1e-12)


def test_summary_ignores_points_above_the_swing():
    c = _flat(5e-15)
    c[VG > cv.VDD + 1e-6] = 1e-15
    assert cv.summarize(VG, c)["flatness"] == pytest.approx(0.0)


@pytest.mark.parametrize("flat_well,dipped_well", [("vdd", "vss"), ("vss", "vdd")])
def test_report_picks_the_flatter_connection_in_both_orders(flat_well, dipped_well):
    sweep = {"vg": VG, flat_well: _dipped(5e-15, 0.1), dipped_well: _dipped(5e-15, 0.5)}
    _, text = cv.report({"tt": sweep}, SIZES)
    assert f"tt: well at {flat_well} is flattest" in text


@pytest.mark.parametrize("vg,message", [
    (VG[1:], "no sweep point at 0.0 V"),
    (np.insert(VG, 33, 1.65), "no sweep point at 1.65 V"),
], ids=["missing", "doubled"])
def test_summary_without_one_report_point_fails(vg, message):
    with pytest.raises(cv.CvError, match=message):
        cv.summarize(vg, np.full(len(vg), 5e-15))


def test_hand_capacitance_is_the_oxide_plate():
    # 3.9 * 8.854e-12 / 11.75e-9 F/m2 is 2.939 fF/um2, over 2 * 0.84 * 1.0 um2
    assert cv.hand_capacitance(0.84, 1.0, 2) == pytest.approx(4.937e-15, rel=1e-3, abs=0)


# ladder temperature deck

GOOD_LOG = "\n".join([
    "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000",
    "ladder_tc -40 49280 368570",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "ladder_tc 27 50710 368580",
    "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000",
    "ladder_tc 125 53780 368540",
])


def test_ladder_log_is_read():
    values = ladder_tc.parse(GOOD_LOG)
    assert values[125]["high_po"] == 53780 and values[-40]["xhigh_po"] == 368570


@pytest.mark.parametrize("log,message", [
    (GOOD_LOG.replace("ladder_tc 125 53780 368540", "ladder_tc 125 53780"), "cannot parse"),
    (GOOD_LOG.replace("53780", "fifty"), "cannot parse"),
    (GOOD_LOG.replace("ladder_tc 27 50710 368580\n", ""), r"results missing for \[27\] C"),
    (GOOD_LOG.replace("TEMP = 125.000000", "TEMP = 27.000000"), "follows an analysis at 27.0 C"),
    (GOOD_LOG.replace("TEMP = 27.000000", "TEMP = 27.000010"), "follows an analysis at 27.00001 C"),
    (GOOD_LOG.replace("TEMP = 27.000000", "TEMP = nan"), "follows an analysis at nan C"),
    (GOOD_LOG.replace("TEMP = 27.000000", "TEMP = hot"), "cannot parse: 'Doing analysis"),
    (GOOD_LOG.replace("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n", ""),
     "follows an analysis at None C"),
    (GOOD_LOG + "\nError: unknown subckt", "reported errors"),
    (GOOD_LOG.replace("53780", "-53780"), "unexpected result"),
    (GOOD_LOG.replace("ladder_tc 27 50710", "ladder_tc 27 0"), "unexpected result"),
    (GOOD_LOG.replace("ladder_tc 27 50710", "ladder_tc 27 nan"), "unexpected result"),
    (GOOD_LOG.replace("ladder_tc 27 50710", "ladder_tc 27 inf"), "unexpected result"),
    (GOOD_LOG + "\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000"
     "\nladder_tc 27 50710 368580", "unexpected result"),
    (GOOD_LOG + "\nDoing analysis at TEMP = 85.000000 and TNOM = 27.000000"
     "\nladder_tc 85 52500 368550", r"results for unexpected temperatures \[85.0\] C"),
    ("", r"results missing for \[-40, 27, 125\] C"),
])
def test_ladder_log_that_is_garbled_or_short_fails(log, message):
    with pytest.raises(SystemExit, match=message):
        ladder_tc.parse(log)


def test_ladder_hand_values_follow_the_sign_of_the_coefficient():
    assert ladder_tc.hand(50e3, "high_po", 125) > 50e3 > ladder_tc.hand(50e3, "high_po", -40)
    assert ladder_tc.hand(368e3, "xhigh_po", 125) < 368e3 < ladder_tc.hand(368e3, "xhigh_po", -40)
    # 1 + 0.514e-3 * 98 + 0.122e-5 * 98^2 = 1.06209
    assert ladder_tc.hand(1.0, "high_po", 125) == pytest.approx(1.06209, rel=1e-5)
    # 1 - 2.47e-3 * 98 + 2.7e-6 * 98^2 = 0.7838708
    assert ladder_tc.hand(1.0, "xhigh_po", 125) == pytest.approx(0.7838708, rel=1e-6)


# capacitor sizes come through the instance checks

def test_cv_geometry_refuses_a_garbled_instance(tmp_path):
    bad = tmp_path / "instances.toml"
    bad.write_text('[mos_capacitor_vdd]\ncell = "mos_capacitor"\nring = "ntap"\n'
                   'deep_nwell = false\nwidth = "wide"\nlength = 1.0\nfingers = 2\nwell = "vdd"\n')
    with pytest.raises(cv.CvError, match="width"):
        cv.geometry(bad)


def test_cv_geometry_reads_the_signed_off_instances():
    sizes = cv.geometry()
    assert sizes["vss"] == {"width": 0.84, "length": 1.0, "fingers": 2}


def test_cv_geometry_refuses_a_capacitor_with_the_other_well(tmp_path):
    swapped = tmp_path / "instances.toml"
    swapped.write_text('[mos_capacitor_vdd]\ncell = "mos_capacitor"\nring = "ntap"\n'
                       'deep_nwell = false\nwidth = 0.84\nlength = 1.0\nfingers = 2\nwell = "vss"\n')
    with pytest.raises(cv.CvError, match="not at vdd"):
        cv.geometry(swapped)
