# ==============================================================================
# test_sparam.py    S-parameters, mixed mode, K and summary
# ==============================================================================

import numpy as np
import pytest

from henspan import MeasurementError
from henspan.sparam import determinant, mixed_mode, rollett_k, s_matrix, sp_summary
from measure_helpers import admittance, terminated_ports

ROOT_HALF = np.sqrt(0.5)


def measured_s(matrix, port_nodes):
    voltage, current = terminated_ports(matrix, port_nodes)
    return s_matrix(voltage[None], current[None])[0]


def two_port(s11, s12, s21, s22):
    s11, s12, s21, s22 = np.broadcast_arrays(*(np.asarray(value, dtype=complex)
                                               for value in (s11, s12, s21, s22)))
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


# ------------------------------------------------------------------------------
# Known two-ports
# ------------------------------------------------------------------------------

def test_series_resistor():
    # 50 ohm in series: S11 = R/(R + 2 Z0), S21 = 2 Z0/(R + 2 Z0)
    s = measured_s(admittance(2, [(0, 1, 1 / 50)]), [0, 1])

    assert s == pytest.approx(np.array([[1 / 3, 2 / 3], [2 / 3, 1 / 3]]), abs=1e-12)
    assert rollett_k(s) == pytest.approx(1.0)
    assert abs(determinant(s)) == pytest.approx(1 / 3)


def test_shunt_resistor():
    # 25 ohm to ground: S11 = -Z0/(2 R + Z0), S21 = 2 R/(2 R + Z0)
    s = measured_s(admittance(1, [(0, None, 1 / 25)]), [0, 0])

    assert s == pytest.approx(np.array([[-0.5, 0.5], [0.5, -0.5]]), abs=1e-12)
    assert rollett_k(s) == pytest.approx(1.0)
    assert abs(determinant(s)) == pytest.approx(0.0, abs=1e-12)


def test_six_db_pad():
    # Matched T pad, S21 = 1/2: arms Z0 (1 - s)/(1 + s), leg 2 Z0 s/(1 - s^2)
    arm, leg = 50 / 3, 200 / 3
    s = measured_s(admittance(3, [(0, 2, 1 / arm), (2, 1, 1 / arm), (2, None, 1 / leg)]), [0, 1])

    assert s == pytest.approx(np.array([[0, 0.5], [0.5, 0]]), abs=1e-12)
    assert rollett_k(s) == pytest.approx(17 / 8)
    assert abs(determinant(s)) == pytest.approx(0.25)


def test_matched_line_section():
    # 50 ohm line of 60 degrees: Y11 = -j cot(theta)/Zc, Y12 = j csc(theta)/Zc
    theta = np.radians(60)
    y11, y12 = -1j / np.tan(theta) / 50, 1j / np.sin(theta) / 50
    s = measured_s(np.array([[y11, y12], [y12, y11]]), [0, 1])

    assert s[0, 0] == pytest.approx(0, abs=1e-12)
    assert s[1, 0] == pytest.approx(np.exp(-1j * theta))
    assert s[0, 1] == pytest.approx(np.exp(-1j * theta))
    assert rollett_k(s) == pytest.approx(1.0)
    assert abs(determinant(s)) == pytest.approx(1.0)


def test_unilateral_transconductance():
    # 50 ohm at each port and 0.1 S from port 1 to port 2: V2 = -gm V1 Z0 / 2
    s = measured_s(np.array([[1 / 50, 0], [0.1, 1 / 50]]), [0, 1])

    assert s == pytest.approx(np.array([[0, 0], [-2.5, 0]]), abs=1e-12)
    assert rollett_k(s) == np.inf


def test_dependent_excitations_fail():
    voltage, current = terminated_ports(admittance(2, [(0, 1, 1 / 50)]), [0, 1])
    voltage[1], current[1] = voltage[0], current[0]

    with pytest.raises(MeasurementError, match="not independent"):
        s_matrix(voltage[None], current[None])


# ------------------------------------------------------------------------------
# Stability of active two-ports
# ------------------------------------------------------------------------------

def test_k_unconditionally_stable():
    s = two_port(0.3, 0.01j, 4, 0.2)
    # Delta = 0.06 - 0.04j, K = (1 - 0.09 - 0.04 + 0.0052) / (2 * 0.04)
    assert abs(determinant(s)) == pytest.approx(np.sqrt(0.0052))
    assert rollett_k(s) == pytest.approx(0.8752 / 0.08)


def test_k_potentially_unstable():
    s = two_port(0.9, 0.1, 5, 0.8)
    # Delta = 0.72 - 0.5, K = (1 - 0.81 - 0.64 + 0.0484) / (2 * 0.5)
    assert abs(determinant(s)) == pytest.approx(0.22)
    assert rollett_k(s) == pytest.approx(-0.4016)


# ------------------------------------------------------------------------------
# Mixed mode
# ------------------------------------------------------------------------------

def three_port(entries):
    s = np.zeros((1, 3, 3), dtype=complex)
    for (row, column), value in entries.items():
        s[0, row - 1, column - 1] = value
    return s


@pytest.mark.parametrize("port, sign", [(1, 1), (2, -1)])
def test_through_from_one_input(port, sign):
    # The other input ends in its own 50 ohm, so half the differential power arrives
    s = three_port({(port, 3): 1, (3, port): 1})

    differential, common = mixed_mode([52e9], s)

    assert differential[0] == pytest.approx(np.array([[0, sign * ROOT_HALF], [sign * ROOT_HALF, 0]]))
    assert common[0] == pytest.approx(np.array([[0, ROOT_HALF], [ROOT_HALF, 0]]))


def test_ideal_balun():
    # sqrt(2):1 transformer, floating primary across ports 1 and 2, port 3 on the
    # secondary. Driving port 1 alone puts 200 ohm in the loop: V1 = 0.75 E,
    # V2 = 0.25 E and V3 = 0.5 E / sqrt(2).
    s = three_port({(1, 1): 0.5, (1, 2): 0.5, (2, 1): 0.5, (2, 2): 0.5,
                    (1, 3): ROOT_HALF, (3, 1): ROOT_HALF, (2, 3): -ROOT_HALF, (3, 2): -ROOT_HALF})

    differential, common = mixed_mode([52e9], s)

    assert differential[0] == pytest.approx(np.array([[0, 1], [1, 0]]), abs=1e-12)
    assert common[0] == pytest.approx(np.array([[1, 0], [0, 0]]), abs=1e-12)


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

FREQUENCY = np.linspace(1e9, 110e9, 201)     # 42, 52 and 62 GHz fall between points


def sloped_s21(slope_db_per_ghz):
    s21 = 10 ** ((10 + slope_db_per_ghz * (FREQUENCY / 1e9 - 52)) / 20)
    return two_port(0.1, 0.01, s21, 0.1)


@pytest.mark.parametrize("slope, droop", [(0.1, 15.8 - 9), (-0.1, 15.1 - 9)])
def test_s21_points_and_droop(slope, droop):
    differential = sloped_s21(slope)

    figures = sp_summary(FREQUENCY, differential, differential)

    assert figures["s21_42_db"] == pytest.approx(10 - 10 * slope)
    assert figures["s21_52_db"] == pytest.approx(10)
    assert figures["s21_62_db"] == pytest.approx(10 + 10 * slope)
    assert figures["s21_droop_db"] == pytest.approx(droop)


def test_droop_from_dip_inside_band():
    differential = sloped_s21(0.0)
    dip = np.argmin(abs(FREQUENCY - 50e9))
    differential[dip, 1, 0] *= 10 ** (-2.5 / 20)

    assert sp_summary(FREQUENCY, differential, differential)["s21_droop_db"] == pytest.approx(2.5)


def matched_two_port(frequency, s21):
    # K = (1 + s^4) / (2 s^2) and |Delta| = s^2 when S11 = S22 = 0
    return two_port(0, s21, s21, 0) * np.ones((len(frequency), 1, 1))


@pytest.mark.parametrize("rising", [True, False])
def test_stability_extremes_in_range_only(rising):
    frequency = np.concatenate(([0.5e9], FREQUENCY, [120e9]))
    inside = np.linspace(0.3, 0.8, len(FREQUENCY))
    if not rising:
        inside = inside[::-1]
    differential = matched_two_port(frequency, np.concatenate(([0.99], inside, [0.99])))
    common = matched_two_port(frequency, np.concatenate(([0.99], inside / 2, [0.99])))

    figures = sp_summary(frequency, differential, common)

    assert figures["k_min"] == pytest.approx((1 + 0.8 ** 4) / (2 * 0.8 ** 2))
    assert figures["delta_max"] == pytest.approx(0.8 ** 2)
    assert figures["k_cm_min"] == pytest.approx((1 + 0.4 ** 4) / (2 * 0.4 ** 2))


@pytest.mark.parametrize("frequency", [np.linspace(2e9, 110e9, 50), np.linspace(1e9, 100e9, 50),
                                       np.linspace(110e9, 1e9, 50)])
def test_short_or_reversed_sweep_fails(frequency):
    differential = matched_two_port(frequency, 0.5)

    with pytest.raises(MeasurementError):
        sp_summary(frequency, differential, differential)
