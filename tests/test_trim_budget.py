# ==============================================================================
# test_trim_budget.py    Arithmetic and checks of the trim error budget
# ==============================================================================

import math

import pytest
from scipy import stats

from henspan import MeasurementError
from henspan import trim_budget as tb
from henspan.mission import values

VDD = 1.2
MA = 1e-3


# ---- synthetic corner ----------------------------------------------------------

def dac(first=13.2, step=0.36, codes=tb.CODES):
    return [(first + step * code) * MA for code in range(codes)]


TOTAL_OHM   = 150.0         # a unit's incremental resistance from VB_OUT
BALLAST_OHM = 100.0         # of which its ballast, so an area change moves it by a third


def bases(currents, total=TOTAL_OHM, origin=0.85):
    """VB_OUT rising by total ohm for each unit's current."""
    return [origin + total * current / tb.OUTPUT_DEVICES for current in currents]


def ballasts(currents, ballast=BALLAST_OHM):
    return [ballast * current / tb.OUTPUT_DEVICES for current in currents]


SWEPT = range(11, 16)


def deck_values(**changes):
    raw = {"dac_points": 5.0, "dac_low": 11.0, "dac_high": 15.0, "mission_trim_on": 0.0,
           "trim_on_end0": 0.0, "trim_on_end31": 0.0, "nearest_code": 13.0, "held_trim_on": VDD,
           "held_iq": 17.64 * MA, "held_ie_out": 17.68 * MA, "held_ie_rep": 5.90 * MA,
           "held_itrim": 5.90 * MA, "held_gap_mv": 0.0, "cmp_start": 0.0, "trip_crossings": 1.0,
           "itrim_trip": 5.89 * MA, "vstep_trip": 0.01, "trip_ie_rep": 5.897 * MA}
    raw.update(changes)
    return raw


def measured(currents, swept=SWEPT):
    return {code: currents[code] for code in swept} | {0: currents[0], 31: currents[31]}


def local(values, swept=SWEPT):
    return {code: values[code] for code in swept}


def log_text(raw, currents, base):
    lines = [f"{name} = {value!r}" for name, value in raw.items()]
    lines += [f"iq_code{code} = {currents[code]!r}" for code in SWEPT]
    lines += [f"vb_code{code} = {base[code]!r}" for code in SWEPT]
    lines += [f"ve_code{code} = {ballasts(currents)[code]!r}" for code in SWEPT]
    lines += [f"iq_end0 = {currents[0]!r}", f"iq_end31 = {currents[31]!r}"]
    return "\n".join(lines) + "\n"


# ---- DAC ------------------------------------------------------------------------

def test_nearest_code_either_side_and_order():
    assert tb.nearest_code([17.0, 17.9, 18.3], 18.0) == 1
    assert tb.nearest_code([18.3, 17.9, 17.0], 18.0) == 1
    assert tb.nearest_code([17.5, 18.1], 18.0) == 1
    assert tb.nearest_code([18.1, 17.5], 18.0) == 0


def test_nearest_step_by_midpoint():
    assert tb.nearest_step([17.9, 18.2, 19.0], 18.0) == 0
    assert tb.nearest_step([19.0, 18.2, 17.9], 18.0) == 1
    # code 2 is the nearest code, but the step below it straddles the target
    assert tb.nearest_step([17.0, 17.6, 18.1, 19.2], 18.0) == 1


def test_range_must_straddle_target():
    tb.check_range(dac(), 18 * MA)
    with pytest.raises(MeasurementError, match="outside the DAC's range"):
        tb.check_range(dac(first=18.5), 18 * MA)
    with pytest.raises(MeasurementError, match="outside the DAC's range"):
        tb.check_range(dac(first=5.0, step=0.3), 18 * MA)


def test_dnl_worst_either_sign_and_order():
    def from_steps(steps):
        currents = [0.0]
        for step in steps:
            currents.append(currents[-1] + step)
        return currents

    assert tb.dnl_max(from_steps([1.0, 1.2, 0.9, 0.9])) == pytest.approx(0.2, abs=1e-12)
    assert tb.dnl_max(from_steps([0.9, 0.9, 1.2, 1.0])) == pytest.approx(0.2, abs=1e-12)
    assert tb.dnl_max(from_steps([1.1, 0.7, 1.1, 1.1])) == pytest.approx(0.3, abs=1e-12)
    assert tb.dnl_max(dac()) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasurementError, match="does not rise"):
        tb.dnl_max(list(reversed(dac())))


def test_quantization_half_lsb_truncation_and_offset():
    assert tb.quantization_pct([2.0], 1.0) == pytest.approx(1.0)
    assert tb.quantization_pct([2.0], 0.0) == pytest.approx(2.0)
    assert tb.quantization_pct([2.0, 2.1], 1.3) == pytest.approx(1.3)
    assert tb.quantization_pct([2.0, 2.1], 0.7) == pytest.approx(1.4)
    assert tb.quantization_pct([2.1, 2.0], 0.7) == pytest.approx(1.4)
    assert tb.quantization_pct([2.0], -0.3) == pytest.approx(2.3)
    with pytest.raises(MeasurementError, match="not monotonic"):
        tb.quantization_pct([2.0, -0.1], 1.0)
    with pytest.raises(MeasurementError, match="not monotonic"):
        tb.quantization_pct([], 1.0)


# ---- replica mismatch -------------------------------------------------------------

def test_area_sensitivity_known_answer_and_order():
    assert tb.area_sensitivity(1.0, 1.1, 0.0, 150 * 0.1 / 42, 100 * 1.0 / 42, 1.0) == pytest.approx(1 / 3)
    # a ballast of a tenth leaves nine tenths
    assert tb.area_sensitivity(1.0, 1.1, 0.0, 150 * 0.1 / 42, 15 * 1.0 / 42, 1.0) == pytest.approx(0.9)
    with pytest.raises(MeasurementError, match="does not rise"):
        tb.area_sensitivity(1.1, 1.0, 150 * 0.1 / 42, 0.0, 100 / 42, 1.0)
    with pytest.raises(MeasurementError, match="not positive"):
        tb.area_sensitivity(1.0, 1.1, 0.0, 150 * 0.1 / 42, -1.0, 1.0)
    with pytest.raises(MeasurementError, match="no meaning"):
        tb.area_sensitivity(1.0, 1.1, 0.0, 150 * 0.1 / 42, 200 * 1.0 / 42, 1.0)


def test_ratio_sigma_known_answer():
    # 42 output and 14 replica units: 5% times sqrt(1/42 + 1/14)
    assert tb.ratio_sigma_pct(0.5) == pytest.approx(1.543033, rel=1e-6)
    assert tb.ratio_sigma_pct(1.0, 0.1, 16, 16) == pytest.approx(100 * 0.1 * math.sqrt(2 / 16), rel=1e-12)


def test_coverage_of_twenty_samples():
    k = tb.coverage_factor()
    assert 3.01 < k < 3.02
    assert (2 * stats.norm.cdf(k) - 1) ** 20 == pytest.approx(0.95, abs=1e-9)
    assert tb.coverage_factor(1, 0.95) == pytest.approx(1.959964, rel=1e-6)


# ---- heating and neutralization ------------------------------------------------------

def test_self_heating_of_a_unit():
    figures = tb.heating_figures(1.2, 27)
    power = 18 * MA / 42 * 1.2
    assert figures["unit_power_mw"] == pytest.approx(1e3 * power, rel=1e-12)
    assert figures["unit_self_heating_k"] == pytest.approx(11.35e3 * power, rel=1e-12)


def test_mutual_heating_of_one_neighbour():
    # one unit a pitch away on the same side, and one across the centre line
    power, k = 1e-3, tb.silicon_conductivity(27)
    near = tb.mutual_heating_k([0], [1], power, k)
    across = power / (2 * math.pi * k * math.hypot(tb.COLUMN_PITCH, tb.PAIR_SPAN))
    assert near == pytest.approx(power / (2 * math.pi * k * tb.COLUMN_PITCH) + across, rel=1e-12)
    # a column's own partner heats it, its own unit does not count
    assert tb.mutual_heating_k([0], [0], power, k) == pytest.approx(power / (2 * math.pi * k * tb.PAIR_SPAN))


def test_silicon_conducts_less_when_hot():
    assert tb.silicon_conductivity(26.85) == pytest.approx(148.0, rel=1e-12)
    assert tb.silicon_conductivity(85) < tb.silicon_conductivity(0)


def test_interleaved_replica_runs_near_the_output_temperature():
    figures = tb.heating_figures(1.16, 27)
    # a small part of the mutual heating, well inside the 0.4 K that fills 1% of Iq
    assert abs(figures["replica_heating_k"]) < 0.05 * figures["mutual_heating_k"]
    assert abs(figures["replica_heating_pct"]) < 0.1
    assert figures["replica_heating_pct"] == pytest.approx(-2.5 * figures["replica_heating_k"], rel=1e-12)
    # the replica's own share leaves the output when it turns off at DONE
    assert 0 < figures["done_cooling_k"] < figures["mutual_heating_k"]
    assert figures["done_cooling_pct"] == pytest.approx(-2.5 * figures["done_cooling_k"], rel=1e-12)


def test_neutralization_error_of_the_dummies():
    assert tb.neutralization_sigma_pct() == pytest.approx(2.182179, rel=1e-6)
    assert tb.neutralization_sigma_pct(4, 0.1) == pytest.approx(5.0, rel=1e-12)


# ---- sum -------------------------------------------------------------------------

def test_systematic_signs():
    # a replica one percent heavy leaves Iq one percent low
    assert tb.systematic_pct(1.0, 0.0) == pytest.approx(-0.990099, rel=1e-6)
    assert tb.systematic_pct(0.0, 0.1) == pytest.approx(0.1, rel=1e-9)
    assert tb.systematic_pct(1.0, -0.1) == pytest.approx(-1.089109, rel=1e-6)
    assert tb.systematic_pct(-1.0, 0.1) == pytest.approx(1.111111, rel=1e-6)


def test_predicted_error_adds_magnitudes():
    assert tb.predicted_error_pct(-0.2, 1.0, 1.0, 3.0) == pytest.approx(4.2)
    assert tb.predicted_error_pct(0.2, 1.0, 1.0, 3.0) == pytest.approx(4.2)
    assert tb.predicted_error_pct(0.0, 1.0, 0.5, 3.0) == pytest.approx(2.5)


def test_budget_of_a_synthetic_corner():
    currents = dac()
    figures = tb.budget(deck_values(), measured(currents), local(bases(currents)), local(ballasts(currents)))

    # code 13 is 17.88 mA, and the step from 17.88 to 18.24 mA straddles 18 mA
    assert figures["nearest_code"] == 13
    assert figures["iq_nearest_ma"] == pytest.approx(17.88, rel=1e-12)
    assert figures["dac_lsb_pct"] == pytest.approx(2.0, rel=1e-9)
    assert figures["dac_dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["search_offset_lsb"] == pytest.approx(0.24 / 0.36, rel=1e-9)
    assert figures["quantization_pct"] == pytest.approx(100 * 0.24 / 18, rel=1e-9)

    assert figures["ratio_sys_pct"] == pytest.approx(100 * (3 * 5.90 / 17.68 - 1), rel=1e-9)
    alpha = 17.64 / 17.68
    assert figures["cmp_offset_pct"] == pytest.approx(100 * (alpha * 5.90 - 5.89) / 6, rel=1e-9)
    assert figures["cmp_trip_at_rep_pct"] == pytest.approx(100 * (alpha * 5.897 - 5.89) / 6, rel=1e-9)

    assert figures["area_sensitivity"] == pytest.approx(1 / 3, rel=1e-9)
    assert figures["ratio_sigma_pct"] == pytest.approx(10 / 3 * math.sqrt(1 / 42 + 1 / 14), rel=1e-9)
    expected = (abs(tb.systematic_pct(figures["ratio_sys_pct"], figures["cmp_offset_pct"]))
                + figures["quantization_pct"] + tb.coverage_factor() * figures["ratio_sigma_pct"])
    assert figures["iq_err_pred_pct"] == pytest.approx(expected, rel=1e-12)


def test_budget_refuses_a_code_the_deck_did_not_hold():
    currents = dac()
    with pytest.raises(MeasurementError, match="held code 12"):
        tb.budget(deck_values(nearest_code=12.0), measured(currents), local(bases(currents)),
                  local(ballasts(currents)))


def test_share_outside_known_answers_and_sign():
    # no quantization to speak of: the two tails of a normal beyond 3 sigma
    assert tb.share_outside_pct(0.0, 1e-9, 2e-9, 2.0) == pytest.approx(100 * 2 * stats.norm.sf(3), rel=1e-6)
    # a systematic error of 3% leaves one tail at 1.5 sigma, either sign
    one_tail = 100 * (stats.norm.sf(1.5) + stats.norm.cdf(-4.5))
    assert tb.share_outside_pct(3.0, 1e-9, 2e-9, 2.0) == pytest.approx(one_tail, rel=1e-6)
    assert tb.share_outside_pct(-3.0, 1e-9, 2e-9, 2.0) == pytest.approx(one_tail, rel=1e-6)
    # an error spread evenly over a step from 0 to +2% sits between the two ends
    spread = tb.share_outside_pct(0.0, 2.0, 2.0, 1.0)
    assert 100 * stats.norm.sf(6) < spread < 100 * stats.norm.sf(4)
    with pytest.raises(MeasurementError):
        tb.share_outside_pct(0.0, 1.0, 0.0, 1.0)


def test_searched_code_keeps_the_greatest_under_target():
    assert tb.searched_code([1.0, 2.0, 3.0, 4.0], 2.5) == 1
    assert tb.searched_code([1.0, 2.0, 3.0, 4.0], 2.0) == 1
    assert tb.searched_code([1.0, 2.0, 3.0, 4.0], 0.5) == 0
    assert tb.searched_code([1.0, 2.0, 3.0, 4.0], 9.0) == 3


def test_untrimmed_sweep_known_die_and_pinned_ends():
    currents = dac()                       # 13.2 to 24.36 mA in 0.36 mA steps

    # no offset: the search truncates to code 13, 17.88 mA
    nominal, = tb.untrimmed_sweep(currents, 0.0, 0.0, [1.0])
    assert nominal == pytest.approx(100 * (17.88 / 18 - 1), rel=1e-9)

    # the search sees trim-mode currents, 0.3 mA under mission's, so code 14 (17.94 mA
    # in trim mode) passes and the die ends at 18.24 mA
    lifted, = tb.untrimmed_sweep(currents, 0.3 * MA, 0.0, [1.0])
    assert lifted == pytest.approx(100 * (18.24 / 18 - 1), rel=1e-9)

    # a die far too strong pins at code 0, one far too weak at code 31
    strong, weak = tb.untrimmed_sweep(currents, 0.0, 0.0, [1.5, 0.6])
    assert strong == pytest.approx(100 * (1.5 * 13.2 / 18 - 1), rel=1e-9)
    assert weak == pytest.approx(100 * (0.6 * 24.36 / 18 - 1), rel=1e-9)


def test_trim_range_around_one_either_side():
    factors = [0.8, 0.9, 1.0, 1.1, 1.2]
    assert tb.trim_range(factors, [9.0, 2.0, 0.5, -2.0, -9.0], 6.0) == (0.9, 1.1)
    assert tb.trim_range(factors, [-9.0, -2.0, 0.5, 2.0, 9.0], 6.0) == (0.9, 1.1)
    assert tb.trim_range(factors, [1.0, 9.0, 0.5, 1.0, 1.0], 6.0) == (1.0, 1.2)
    with pytest.raises(MeasurementError, match="no untrimmed error"):
        tb.trim_range(factors, [0.0, 0.0, 7.0, 0.0, 0.0], 6.0)


# ---- run checks --------------------------------------------------------------------

def test_dac_curve_interpolates_between_measured_codes():
    currents = dac()
    curve = tb.dac_curve(measured(currents))
    assert curve == pytest.approx(currents, rel=1e-12)
    bent = measured(currents) | {13: currents[13] + 0.1 * MA}
    assert tb.dac_curve(bent)[13] == pytest.approx(currents[13] + 0.1 * MA)
    with pytest.raises(MeasurementError, match="end codes"):
        tb.dac_curve(local(currents))


def test_budget_refuses_a_target_outside_the_swept_codes():
    currents = dac()
    with pytest.raises(MeasurementError, match="outside the codes swept"):
        swept = range(20, 25)
        tb.budget(deck_values(nearest_code=13.0), measured(currents, swept), local(bases(currents), swept),
                  local(ballasts(currents), swept))


@pytest.mark.parametrize("change, message", [
    ({"dac_points": 4.0}, "4 points"),
    ({"trim_on_end31": 0.6}, "not low"),
    ({"mission_trim_on": 0.6}, "not low"),
    ({"held_trim_on": 0.6}, "did not follow TSTART"),
    ({"held_gap_mv": 0.5}, "from the output collectors"),
    ({"cmp_start": 1.1}, "already high"),
    ({"trip_crossings": 0.0}, "0 times"),
    ({"trip_crossings": 2.0}, "2 times"),
])
def test_levels_refuse_a_broken_run(change, message):
    tb.check_levels(deck_values(), VDD)
    with pytest.raises(MeasurementError, match=message):
        tb.check_levels(deck_values(**change), VDD)


def test_values_missing_or_garbled_fail():
    with pytest.raises(MeasurementError, match="0 values of itrim_trip"):
        values("cmp_start = 0\ntrip_crossings = 0\n", ("itrim_trip",), "model_trim.log")
    # ngspice's stderr can land inside a printed line
    with pytest.raises(MeasurementError, match="not a number"):
        values("vstep_trip = 9.57101401Note: Starting dynamic gmin stepping\n", ("vstep_trip",), "model_trim.log")


@pytest.fixture
def fake_run(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("PDK_ROOT", "/opt/pdk"), ("SIGNOFF_VDD", str(VDD)), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)

    def use(text):
        def run(folder, name, deck):
            (folder / f"{name}.sp").write_text(deck)
            return text
        monkeypatch.setattr(tb, "run_deck", run)
    return use


def test_trim_budget_reads_its_log(fake_run, tmp_path):
    currents = dac()
    fake_run(log_text(deck_values(), currents, bases(currents)))
    figures = tb.trim_budget(tmp_path, tmp_path, 13)
    assert figures["nearest_code"] == 13
    assert figures["area_sensitivity"] == pytest.approx(1 / 3, rel=1e-9)
    # the unit's Vce is VDD less its ballast drop at the nearest code
    vce = VDD - ballasts(currents)[13]
    assert figures["unit_power_mw"] == pytest.approx(1e3 * 18 * MA / 42 * vce, rel=1e-12)
    assert figures["neutralization_sigma_pct"] == pytest.approx(10 / math.sqrt(21), rel=1e-12)
    deck = (tmp_path / "model_trim.sp").read_text()
    assert "benches/logic_pins.sp" in deck and "benches/model_trim.sp" in deck


def test_trim_budget_refuses_a_failed_operating_point(fake_run, tmp_path):
    currents = dac()
    text = log_text(deck_values(), currents, bases(currents))
    fake_run("Warning: source stepping failed\nNote: Transient op started\n" + text)
    with pytest.raises(MeasurementError, match="operating point"):
        tb.trim_budget(tmp_path, tmp_path, 13)


def test_trim_budget_refuses_a_missing_trip(fake_run, tmp_path):
    currents = dac()
    raw = deck_values(trip_crossings=0.0)
    for name in ("itrim_trip", "vstep_trip", "trip_ie_rep"):
        del raw[name]
    fake_run(log_text(raw, currents, bases(currents)))
    with pytest.raises(MeasurementError, match="0 times"):
        tb.trim_budget(tmp_path, tmp_path, 13)


def test_trim_budget_refuses_a_missing_code(fake_run, tmp_path):
    currents = dac()
    text = log_text(deck_values(), currents, bases(currents))
    fake_run(text.replace("iq_code14 =", "iq_code_14 ="))
    with pytest.raises(MeasurementError, match="0 values of iq_code14"):
        tb.trim_budget(tmp_path, tmp_path, 13)
