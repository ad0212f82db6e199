# ==============================================================================
# test_trim.py    Replica ratio and same-sample check of the trim bench
# ==============================================================================

import pytest

from henspan import MeasurementError
from henspan.trim import ratio_figures, same_sample, values

VDD = 1.2


def second_run(irep, iq_mid_op=20.02e-3):
    return {"iq_mid_op": iq_mid_op, "trim_off_level": 0.0, "ie_out": 18e-3, "ie_rep": irep,
            "itrim_pin_ma": 1e3 * irep + 0.010, "trim_on_level": VDD, "vce_gap_mv": 0.0}


def test_ratio_error_known_answer_and_sign():
    high = ratio_figures({"iq_mid": 20e-3}, second_run(6.1e-3), VDD)
    low = ratio_figures({"iq_mid": 20e-3}, second_run(5.9e-3), VDD)
    assert high["rep_ratio_err_pct"] == pytest.approx(100 / 60, rel=1e-9)
    assert low["rep_ratio_err_pct"] == pytest.approx(-100 / 60, rel=1e-9)
    assert high["iq_mid_diff_pct"] == pytest.approx(0.1, rel=1e-9)
    assert high["itrim_held_ma"] == pytest.approx(6.11, rel=1e-9)


def test_same_sample_limit():
    same_sample({"iq_mid_diff_pct": -0.099})
    with pytest.raises(MeasurementError, match="not the same sample"):
        same_sample({"iq_mid_diff_pct": 0.101})
    with pytest.raises(MeasurementError, match="not the same sample"):
        same_sample({"iq_mid_diff_pct": float("nan")})


def test_replica_left_off_fails():
    second = second_run(6e-3)
    second["trim_on_level"] = 0.3
    with pytest.raises(MeasurementError, match="trim_on"):
        ratio_figures({"iq_mid": 20e-3}, second, VDD)


def test_values_read_once_each():
    log = "iq_mid              =  1.985976e-02 from=  4.2e-07 to=  4.4e-07\ncode = 11\n"
    assert values(log, ("iq_mid", "code"), "trim.log") == {"iq_mid": 1.985976e-02, "code": 11.0}


def test_values_missing_repeated_or_garbled_fail():
    with pytest.raises(MeasurementError, match="0 values of ie_rep"):
        values("ie_out = 1e-3\n", ("ie_rep",), "ratio.log")
    with pytest.raises(MeasurementError, match="2 values of ie_rep"):
        values("ie_rep = 1e-3\nie_rep = 2e-3\n", ("ie_rep",), "ratio.log")
    with pytest.raises(MeasurementError, match="not a number"):
        values("ie_rep = nope\n", ("ie_rep",), "ratio.log")
