import copy
import dataclasses
import math

import pytest

from oscillator import model, schematic

DESIGN = schematic.read()
KIT = model.ladder_kit(model.tt_header())
# the schematic's mean stage node at 3.3 and 3.6 V (tests/test_netlist.py holds the method)
C_SCHEMATIC = 9.385e-15
C_SCHEMATIC_36 = 9.383e-15


def hand_chain(celsius, code=8, vdd=3.3, kit=KIT, capacitance=C_SCHEMATIC):
    """The bias chain and first-order frequency worked out in closed form, without the
    model's own solver or mirror code."""
    d = DESIGN
    t_ratio = (celsius + 273.15) / 300.15

    def fit(kind, length):
        f = model.DEVICES[(kind, length)]
        return f.vt + f.vt_slope * (celsius - 27), f.k * t_ratio ** f.mobility_exponent

    # reference: R x^2 + a x - (VDD - VT) = 0 with x = sqrt(I), a = sqrt(2 / beta)
    r = model.ladder_resistance(d, kit, celsius)
    vt, k = fit("p", d["bank"]["length"])
    beta = k * d["bank"]["width"] * d["bank"]["reference"] / d["bank"]["length"]
    a = math.sqrt(2 / beta)
    x = (-a + math.sqrt(a * a + 4 * r * (vdd - vt))) / (2 * r)
    reference = x * x
    bank = reference * (d["bank"]["base"] + code) / d["bank"]["reference"]
    # nbias diode into the starving NMOS and the feed
    vt_d, k_d = fit("n", d["nbias_diode"]["length"])
    overdrive = math.sqrt(2 * bank / (k_d * 0.42 / d["nbias_diode"]["length"]))
    vt_s, k_s = fit("n", d["stage"]["starve_n"])
    stage_n = 0.5 * k_s * 2 * 0.42 / d["stage"]["starve_n"] * (overdrive + vt_d - vt_s) ** 2
    feed = bank * 1.0   # one unit of the diode's own size
    vt_d, k_d = fit("p", d["pbias_diode"]["length"])
    overdrive = math.sqrt(2 * feed / (k_d * 0.42 / d["pbias_diode"]["length"]))
    vt_s, k_s = fit("p", d["stage"]["starve_p"])
    stage_p = 0.5 * k_s * 2 * 0.42 / d["stage"]["starve_p"] * (overdrive + vt_d - vt_s) ** 2
    stage = 2 / (1 / stage_n + 1 / stage_p)
    return reference, stage, capacitance, stage / (5 * capacitance * vdd) / 2


# frequency equations

def test_hand_computed_case():
    # 5 uA into 10 fF over 3.3 V and five stages: 30.30 MHz ring, 15.15 MHz out
    ring = model.ring_frequency(5e-6, 10e-15, 3.3)
    assert ring == pytest.approx(30.303e6, rel=1e-4)
    assert model.output_frequency(ring) == pytest.approx(15.152e6, rel=1e-4)


def test_output_is_half_the_ring():
    p = model.predict(DESIGN, KIT, C_SCHEMATIC, code=8)
    ring = p.currents.stage / (5 * p.capacitance * 3.3)
    assert p.clk_first_order == pytest.approx(ring / 2, rel=1e-9)
    assert p.clk_first_order != pytest.approx(ring, rel=0.2)


def test_stretched_form():
    # 2 * 3.3 - 1.6 - 0.4 = 4.6 V of swing in place of 3.3 V
    ring = model.ring_frequency_stretched(5e-6, 10e-15, 3.3, 1.6)
    assert ring == pytest.approx(5e-6 / (5 * 10e-15 * 4.6), rel=1e-9, abs=0)


# the chain against the closed form

@pytest.mark.parametrize("celsius", [27, -40, 125])
def test_chain_matches_the_closed_form(celsius):
    reference, stage, capacitance, clk = hand_chain(celsius)
    p = model.predict(DESIGN, KIT, C_SCHEMATIC, celsius=celsius, code=8)
    assert p.currents.reference == pytest.approx(reference, rel=1e-6)
    assert p.currents.stage == pytest.approx(stage, rel=1e-6)
    assert p.capacitance == pytest.approx(capacitance, rel=2e-3, abs=0)
    assert p.clk_first_order == pytest.approx(clk, rel=2e-3)


def test_clock_at_27_c_in_closed_form():
    # I_ref 1.842 uA, bank 24/32 of it, C 9.385 fF: 20.66 MHz
    p = model.predict(DESIGN, KIT, C_SCHEMATIC, code=8)
    assert p.currents.reference == pytest.approx(1.842e-6, rel=1e-3)
    assert p.currents.bank == pytest.approx(1.842e-6 * 24 / 32, rel=1e-3)
    assert p.clk_first_order == pytest.approx(20.66e6, rel=2e-3)


def test_clock_at_minus_40_and_125_c():
    cold = model.predict(DESIGN, KIT, C_SCHEMATIC, celsius=-40, code=8).clk_first_order
    hot = model.predict(DESIGN, KIT, C_SCHEMATIC, celsius=125, code=8).clk_first_order
    assert cold == pytest.approx(hand_chain(-40)[3], rel=2e-3)
    assert hot == pytest.approx(hand_chain(125)[3], rel=2e-3)
    assert cold == pytest.approx(21.13e6, rel=2e-3)
    assert hot == pytest.approx(19.94e6, rel=2e-3)


def test_extreme_at_3_6_v_and_125_c():
    reference, stage, _, clk = hand_chain(125, vdd=3.6, capacitance=C_SCHEMATIC_36)
    p = model.predict(DESIGN, KIT, C_SCHEMATIC_36, vdd=3.6, celsius=125, code=8)
    assert p.currents.reference == pytest.approx(reference, rel=1e-6)
    assert p.currents.stage == pytest.approx(stage, rel=1e-6)
    assert p.clk_first_order == pytest.approx(clk, rel=1e-6)
    # I_ref 2.064 uA, stage 6.931 uA; 6.931 uA / (5 x 9.383 fF x 3.6 V) / 2 = 20.52 MHz
    assert p.currents.reference == pytest.approx(2.064e-6, rel=1e-3)
    assert p.currents.stage == pytest.approx(6.931e-6, rel=1e-3)
    assert p.clk_first_order == pytest.approx(20.52e6, rel=1e-3)
    assert p.clk_first_order != pytest.approx(2 * 20.52e6, rel=0.2)


def test_ladder_coefficient_is_carried():
    # The ladder bench read 1171.2 and 1278.1 kOhm at -40 and 125 C at tt on the stand-alone
    # ladder of 24 segments of 0.35 x 49.5 um (commit 0f64acf).
    instance = copy.deepcopy(DESIGN)
    instance["ladder"].update(segments=24, segment_length=49.5)
    ratio = (model.ladder_resistance(instance, KIT, 125)
             / model.ladder_resistance(instance, KIT, -40))
    assert ratio == pytest.approx(1278.1 / 1171.2, rel=1e-3)
    flat = dataclasses.replace(KIT, tc1=0.0, tc2=0.0)
    with_tc = model.predict(DESIGN, KIT, C_SCHEMATIC, celsius=125).currents.reference
    without = model.predict(DESIGN, flat, C_SCHEMATIC, celsius=125).currents.reference
    assert without / with_tc > 1.05


def test_code_sets_the_bank():
    low = model.predict(DESIGN, KIT, C_SCHEMATIC, code=0).currents
    high = model.predict(DESIGN, KIT, C_SCHEMATIC, code=15).currents
    assert high.bank / low.bank == pytest.approx(31 / 16, rel=1e-9)
    assert model.predict(DESIGN, KIT, C_SCHEMATIC, code=15).clk_first_order > model.predict(
        DESIGN, KIT, C_SCHEMATIC, code=0).clk_first_order


@pytest.mark.parametrize("code", [-1, 16, 7.5])
def test_code_out_of_range_fails(code):
    with pytest.raises(model.ModelError, match="code"):
        model.predict(DESIGN, KIT, C_SCHEMATIC, code=code)


def test_length_without_a_fit_fails():
    with pytest.raises(model.ModelError, match="L = 3.0"):
        model.device("n", 3.0, 27)


def test_sizes_from_the_targets():
    sizes = model.size(KIT)
    assert sizes["base"] == 16                      # 1 / 0.043 - 8 = 15.3
    # (3.3 - 1.2) V over 1.75 uA is 1.2 MOhm, 24 segments of 50.2 kOhm
    assert sizes["segments"] == 24
    assert model.size(KIT, reference=2.1e-6)["segments"] == 20


def test_mirror_and_bank_sizes_from_the_design():
    sizes = model.size(KIT, DESIGN, C_SCHEMATIC)
    # 4 x 1.0 um x 0.42 / (2 x 0.42) = 2.0 um
    assert sizes["diode_length_um"] == pytest.approx(2.0)
    # 40 MHz x 5 x 9.385 fF x 3.3 V = 6.19 uA, and 24 x 1.75 uA x 4 / 6.19 uA = 27.1 units
    assert sizes["stage_ua_at_that_c"] == pytest.approx(6.194, rel=2e-3)
    assert sizes["reference_units"] == pytest.approx(27.12, rel=3e-3)
    # 64.5 nA a unit through 0.42/8.0 um at 29.3 uA/V2: 0.290 V
    assert sizes["unit_overdrive_v"] == pytest.approx(0.290, rel=5e-3)
    assert sizes["stage_ua_first_order"] == pytest.approx(40e6 * 5 * 8e-15 * 3.3 * 1e6)


def test_sizes_from_a_design_need_its_capacitance():
    with pytest.raises(model.ModelError, match="stage capacitance"):
        model.size(KIT, DESIGN)


# square-law fit

def test_fit_recovers_a_square_law():
    volts = [0.5 + 0.01 * i for i in range(300)]
    amps = [0.5 * 50e-6 * 0.42 / 2.0 * max(v - 0.8, 0) ** 2 for v in volts]
    vt, k = model.fit_line(volts, amps, 0.42, 2.0)
    assert vt == pytest.approx(0.8, abs=1e-6)
    assert k == pytest.approx(50e-6, rel=1e-6)


def test_fit_with_too_few_points_fails():
    with pytest.raises(model.ModelError, match="fit window"):
        model.fit_line([1.0, 1.1], [1e-7, 2e-7], 0.42, 1.0)


def window_points(count):
    """count points of a square law inside the fit window at W/L = 0.42, with one below
    and one above it."""
    volts = [1.0 + 0.1 * k for k in range(count + 2)]
    low, high = (limit * 0.42 for limit in model.FIT_PER_SQUARE)
    amps = [low / 2] + [low * 1.5 ** (k + 1) for k in range(count)] + [high * 2]
    assert amps[count] < high
    return volts, amps


def test_fit_with_the_least_point_count_runs():
    vt, k = model.fit_line(*window_points(5), 0.42, 1.0)
    assert math.isfinite(vt) and k > 0


def test_fit_with_one_point_too_few_fails():
    with pytest.raises(model.ModelError, match="only 4 points inside the fit window"):
        model.fit_line(*window_points(4), 0.42, 1.0)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(model.ModelError, match="PDK_ROOT is not set"):
        model.tt_header()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(model.ModelError, match="no "):
        model.tt_header()


# ngspice log

GOOD = "freq_mhz = 1.982700e+01\nidd_ua = 2.309300e+01\nduty_pct = 5.036e+01\n"


def test_log_is_read():
    assert model.parse("Doing analysis\n" + GOOD) == (19.827, 23.093)


@pytest.mark.parametrize("text", ["", "freq_mhz = 1.98e+01\n", GOOD.replace("2.309300e+01", "x"),
                                  GOOD + GOOD, GOOD.replace("1.982700e+01", "0"),
                                  GOOD.replace("2.309300e+01", "-2.3e+01"),
                                  GOOD.replace("1.982700e+01", "nan"),
                                  GOOD.replace("2.309300e+01", "inf")],
                         ids=["missing", "short", "garbled", "twice", "zero", "negative", "nan",
                              "infinite"])
def test_bad_log_fails(text):
    with pytest.raises(model.ModelError):
        model.parse(text)


def test_deck_is_the_gate_bench_at_the_code():
    text = model.deck("net.spice", 15)
    assert text.splitlines()[0] == model.GATE.read_text().splitlines()[0]
    assert ".param code=15" in text and ".param code=8" not in text
    assert ".temp 27.0" in text and ".param vdd=3.3" in text
    assert "tt" == [line for line in text.splitlines() if line.startswith(".lib")][0].split()[-1]


def test_gate_deck_without_one_code_line_fails():
    text = model.GATE.read_text().replace(".param code=8\n", "")
    with pytest.raises(model.ModelError, match="one .param code"):
        model.deck("net.spice", 8, text=text)


# printed comparison

def test_disagreement_is_model_over_ngspice():
    assert model.percent(20.66, 19.79) == "+4.4"
    assert model.percent(19.79, 20.66) == "-4.2"


def test_drift_is_taken_from_the_centre():
    predictions = {(vdd, celsius, 8): model.predict(DESIGN, KIT, C_SCHEMATIC, vdd, celsius, 8)
                   for vdd, celsius in model.POINTS}
    simulated = {point: (20.0, 20.0) for point in predictions}
    simulated[(3.3, 27.0, 8)] = (19.0, 20.0)
    lines = model.drift_table(predictions, simulated).splitlines()
    assert len(lines) == 5
    assert all(line.split()[-1] == "+5.3" for line in lines[1:])
    hot = predictions[(3.6, 125.0, 8)].clk_first_order / predictions[(3.3, 27.0, 8)].clk_first_order
    assert lines[4].split()[2] == f"{100 * (hot - 1):+.1f}"
