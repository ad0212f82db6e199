# ==============================================================================
# test_power.py    Tones, power, PAE and power sweeps
# ==============================================================================

import numpy as np
import pytest

from henspan import MeasurementError
from henspan.power import (available_power, dbm, fourier_coefficient, gain_db,
                           harmonics, load_power, mean_power, pae_percent, sweep_summary, tone,
                           watts)

FREQUENCY = 52e9
PERIOD    = 1 / FREQUENCY
OMEGA     = 2 * np.pi * FREQUENCY


def uneven_time(periods, seed=1):
    """Random steps of 0.2 to 1 times a 200th of a period, fixed seed."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.0, int(periods * 400)) * PERIOD / 200
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= periods * PERIOD]


# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------

def test_tone_and_harmonics_on_uneven_steps():
    time = uneven_time(12)
    signal = 0.3 + 0.7 * np.cos(OMEGA * time + np.radians(30)) \
        + 0.2 * np.cos(2 * OMEGA * time - np.radians(45))

    amplitude, phase = tone(time, signal, FREQUENCY, 8)
    found = harmonics(time, signal, FREQUENCY, 8, 3)

    assert amplitude == pytest.approx(0.7, rel=1e-3)
    assert phase == pytest.approx(30, abs=0.1)
    assert abs(found) == pytest.approx([0.7, 0.2, 0], rel=1e-3, abs=1e-4)
    assert np.degrees(np.angle(found[1])) == pytest.approx(-45, abs=0.2)
    assert fourier_coefficient(time, signal, FREQUENCY, 8, harmonic=0) == pytest.approx(0.3, abs=1e-4)


def test_sine_source_reads_minus_ninety_degrees():
    time = uneven_time(4)
    amplitude, phase = tone(time, 0.5 * np.sin(OMEGA * time), FREQUENCY, 2)

    assert amplitude == pytest.approx(0.5, rel=1e-3)
    assert phase == pytest.approx(-90, abs=0.1)


def test_only_the_last_periods_count():
    time = uneven_time(12)
    amplitude = np.where(time < 4 * PERIOD, 2.0, 0.7)
    signal = amplitude * np.cos(OMEGA * time)

    assert tone(time, signal, FREQUENCY, 8)[0] == pytest.approx(0.7, rel=1e-3)
    assert tone(time, signal, FREQUENCY, 7)[0] == pytest.approx(0.7, rel=1e-3)


def test_ramp_is_integrated_exactly():
    # Over one period, the integral of t exp(-j w t) is j T / w, so c1 = 2 j / w
    time = np.array([0.0, 0.3, 1.0]) * PERIOD

    coefficient = fourier_coefficient(time, time, FREQUENCY, 1)

    assert coefficient == pytest.approx(2j / OMEGA, rel=1e-12)


@pytest.mark.parametrize("time, periods", [
    (np.linspace(0, 3 * PERIOD, 301), 4),
    (np.linspace(3 * PERIOD, 0, 301), 1),
])
def test_bad_windows_fail(time, periods):
    with pytest.raises(MeasurementError):
        tone(time, np.cos(OMEGA * time), FREQUENCY, periods)


def test_mismatched_lengths_fail():
    time = np.linspace(0, 3 * PERIOD, 301)
    with pytest.raises(MeasurementError):
        mean_power(time, time, time[:-1], FREQUENCY, 1)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_mean_power_of_dc_and_tone():
    time = uneven_time(6)
    voltage = 1.2 + 0.5 * np.cos(OMEGA * time)
    current = 0.1 + 0.2 * np.cos(OMEGA * time + np.radians(60))

    # V0 I0 + V1 I1 cos(60) / 2
    assert mean_power(time, voltage, current, FREQUENCY, 4) == pytest.approx(0.145, rel=1e-4)


def test_power_conversions():
    assert available_power(2.0, 50) == pytest.approx(10e-3)
    assert load_power(1.0, 50) == pytest.approx(10e-3)
    assert dbm(10e-3) == pytest.approx(10)
    assert watts(-30) == pytest.approx(1e-6)
    assert gain_db(100e-3, 10e-3) == pytest.approx(10)
    assert pae_percent(100e-3, 10e-3, 300e-3) == pytest.approx(30)


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

INPUT_DBM = np.array([-10.0, -5.0, 0.0, 5.0])


def sweep(gain, dc_power, phase=(0, 0, 0, 0), order=slice(None)):
    output_dbm = INPUT_DBM + np.asarray(gain)
    return sweep_summary(INPUT_DBM[order], output_dbm[order], np.asarray(dc_power)[order],
                         np.asarray(phase, dtype=float)[order])


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_compressing_sweep(order):
    summary = sweep([12, 12, 11.5, 10], [0.10, 0.10, 0.12, 0.15], order=order)

    assert summary.psat_dbm == pytest.approx(15)
    assert summary.gain_small_db == pytest.approx(12)
    # Compression 0.5 dB at 0 dBm and 2 dB at 5 dBm: 1 dB at 5/3 dBm in, 11 dB gain
    assert summary.p1db_dbm == pytest.approx(5 / 3 + 11)
    # Last step: (10^1.5 - 10^0.5) mW over 150 mW
    assert summary.pae_peak_pct == pytest.approx(100 * (10 ** 1.5 - 10 ** 0.5) / 150)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_peak_before_last_step(order):
    summary = sweep([12, 12, 11.5, 6], [0.10, 0.10, 0.12, 0.15], order=order)

    assert summary.psat_dbm == pytest.approx(11.5)
    assert summary.pae_peak_pct == pytest.approx(100 * (10 ** 1.15 - 1) / 120)


def test_gain_expansion_before_compression():
    # Compression -0.4 dB, then 0.2 dB at 0 dBm and 1.5 dB at 5 dBm
    summary = sweep([12, 12.4, 11.8, 10.5], [0.1] * 4)

    assert summary.p1db_dbm == pytest.approx(5 * 0.8 / 1.3 + 11)


def test_no_compression_gives_none():
    summary = sweep([12, 12, 11.9, 11.5], [0.1] * 4)

    assert summary.p1db_dbm is None
    assert summary.am_pm_p1db_deg is None


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
@pytest.mark.parametrize("phase, am_pm", [([10, 10, 12, 15], 3), ([10, 10, 8, 5], -3)])
def test_am_pm_at_compression(order, phase, am_pm):
    # 1 dB lies a third of the way from 0.5 dB at 0 dBm to 2 dB at 5 dBm
    summary = sweep([12, 12, 11.5, 10], [0.1] * 4, phase=phase, order=order)

    assert summary.am_pm_p1db_deg == pytest.approx(am_pm, abs=1e-9)


def test_am_pm_when_the_nearest_step_is_the_first():
    # 8 dB apart, compression 2.5 dB at the second step: 1 dB lies 0.4 of the way up
    summary = sweep_summary([-20, -12, -4], [-8, -2.5, 4], [0.1] * 3, [30, 40, 60])

    assert summary.p1db_dbm == pytest.approx(-20 + 0.4 * 8 + 12 - 1)
    assert summary.am_pm_p1db_deg == pytest.approx(4, abs=1e-9)


def test_am_pm_interpolated_past_expansion():
    # Compression -0.4, 0.2 and 1.5 dB: 1 dB lies 0.8/1.3 of the way from step 3 to 4
    summary = sweep([12, 12.4, 11.8, 10.5], [0.1] * 4, phase=[0, 1, 3, 16])

    assert summary.am_pm_p1db_deg == pytest.approx(3 + 13 * 0.8 / 1.3, abs=1e-9)


def test_non_finite_phase_fails():
    with pytest.raises(MeasurementError, match="not finite"):
        sweep([12, 12, 11.5, 10], [0.1] * 4, phase=[0, 1, np.nan, 4])


def test_am_pm_from_lowest_step_across_wrap():
    summary = sweep([12] * 4, [0.1] * 4, phase=[179, -179, -175, 170], order=slice(None, None, -1))

    assert summary.am_pm_deg == pytest.approx([0, 2, 6, -9])


def test_repeated_input_power_fails():
    with pytest.raises(MeasurementError, match="share"):
        sweep_summary([-10, -10, 0], [2, 2, 10], [0.1] * 3, [0] * 3)
