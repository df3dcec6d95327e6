import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from caelum import noise

CASE = Path(__file__).parent / "cases" / "hand_device.toml"
TOLERANCE = 1e-5  # relative, against working typed to seven digits


@pytest.fixture(scope="module")
def case():
    return tomllib.loads(CASE.read_text())


@pytest.fixture(scope="module")
def hand_device():
    return noise.read_device(CASE)


# HAND-WORKED DEVICE

def test_device_file_is_read(hand_device):
    assert hand_device.y11 == complex(0.002, 0.020)
    assert hand_device.y21 == complex(0.200, -0.040)
    assert hand_device.ic == 5.0e-3
    assert hand_device.ib == 10.0e-6
    assert hand_device.r_series == 3.0


def test_thermal_voltage(case, hand_device):
    assert noise.thermal_voltage(hand_device.temp_c) == pytest.approx(case["working"]["vt"], rel=TOLERANCE)


def test_correlation_terms(case, hand_device):
    working = case["working"]
    c11, c22, c12 = noise.correlation_terms(hand_device.y11, hand_device.y21, hand_device.ic,
                                            hand_device.ib, hand_device.r_series, hand_device.temp_c)
    assert c11 == pytest.approx(working["c11"], rel=TOLERANCE)
    assert c22 == pytest.approx(working["c22"], rel=TOLERANCE)
    assert c12.real == pytest.approx(working["c12"][0], rel=TOLERANCE)
    assert c12.imag == pytest.approx(working["c12"][1], rel=TOLERANCE)


def test_noise_parameters(case, hand_device):
    expected = case["expected"]
    result = noise.device_noise(hand_device)
    assert result.rn == pytest.approx(expected["rn"], rel=TOLERANCE)
    assert result.gsop == pytest.approx(expected["gsop"], rel=TOLERANCE)
    assert result.bsop == pytest.approx(expected["bsop"], rel=TOLERANCE)
    assert result.fmin == pytest.approx(expected["fmin"], rel=TOLERANCE)
    assert result.fmin_ieee == pytest.approx(expected["fmin_ieee"], rel=TOLERANCE)
    assert result.fmin_db == pytest.approx(expected["fmin_db"], abs=1e-4)


def test_bsop_follows_the_input_susceptance(hand_device):
    # Bsop is near minus Im(Y11), so an inductive source cancels Cin
    assert noise.device_noise(hand_device).bsop < 0
    assert noise.device_noise(hand_device).zsop.imag > 0


def test_swapped_currents_leave_tolerance(case, hand_device):
    swapped = noise.noise_parameters(hand_device.y11, hand_device.y21, hand_device.ib,
                                     hand_device.ic, hand_device.r_series, hand_device.temp_c)
    assert abs(swapped.fmin - case["expected"]["fmin"]) > TOLERANCE * case["expected"]["fmin"]
    assert abs(swapped.fmin_db - case["expected"]["fmin_db"]) > 0.1


def test_ieee_factor_at_290_k_is_unchanged():
    assert noise.ieee_factor(1.5, 290 - noise.KELVIN) == pytest.approx(1.5, rel=1e-12)
    assert noise.ieee_factor(2.0, 85.0) == pytest.approx(1 + 358.15 / 290, rel=1e-12)


# BASE AND EMITTER RESISTANCE

def test_base_resistance_averages_in_band_only():
    freq = np.linspace(0.05e9, 3e9, 60)
    z12 = 4.0 + 1e-9j * freq
    z11 = z12 + 40.0 - 2e-9j * freq
    z11 = np.where(freq > 1e9, z11 + 25.0, z11)  # out of band, must be ignored
    z11 = np.where(freq < 0.1e9, z11 + 300.0, z11)
    assert noise.base_resistance(freq, z11, z12) == pytest.approx(40.0, rel=1e-12)


def test_base_resistance_uses_the_real_part_of_the_difference():
    freq = np.linspace(0.1e9, 1e9, 10)
    z11 = np.full(10, 50.0 + 20.0j)
    z12 = np.full(10, 5.0 + 30.0j)
    assert noise.base_resistance(freq, z11, z12) == pytest.approx(45.0, rel=1e-12)


def synthetic_y11(freq, series, excess):
    """1/Y11 = series + excess / f^2 + j X(f), as h11 tends to well above f_beta."""
    return 1 / (series + excess / freq ** 2 - 1j * 300e9 / freq)


def test_series_resistance_is_the_intercept_against_one_over_f_squared():
    freq = np.linspace(10e9, 20e9, 11)
    y11 = synthetic_y11(freq, 64.0, 2.0e21)
    assert noise.series_resistance(freq, y11) == pytest.approx(64.0, rel=1e-9)


def test_series_resistance_ignores_points_out_of_band():
    freq = np.linspace(2e9, 30e9, 29)
    y11 = synthetic_y11(freq, 32.0, 2.0e21)
    y11 = np.where((freq < 10e9) | (freq > 20e9), y11 * 3, y11)
    assert noise.series_resistance(freq, y11) == pytest.approx(32.0, rel=1e-9)


def test_series_resistance_is_not_the_value_at_the_top_of_the_band():
    # The excess term still adds 5 ohm at 20 GHz, which a plain average would keep.
    freq = np.linspace(10e9, 20e9, 11)
    y11 = synthetic_y11(freq, 30.0, 2.0e21)
    assert (1 / y11[-1]).real == pytest.approx(35.0, rel=1e-9)
    assert noise.series_resistance(freq, y11) == pytest.approx(30.0, rel=1e-9)


def test_series_resistance_needs_three_points_in_band():
    freq = np.array([5e9, 10e9, 20e9, 25e9])
    with pytest.raises(ValueError, match="three frequencies"):
        noise.series_resistance(freq, synthetic_y11(freq, 60.0, 1e21))


def test_series_resistance_refuses_nan_and_a_wrong_shape():
    freq = np.linspace(10e9, 20e9, 11)
    y11 = synthetic_y11(freq, 60.0, 1e21)
    y11[4] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        noise.series_resistance(freq, y11)
    with pytest.raises(ValueError, match="points"):
        noise.series_resistance(freq, synthetic_y11(freq[:-1], 60.0, 1e21))


def test_series_resistance_refuses_a_negative_intercept():
    freq = np.linspace(10e9, 20e9, 11)
    with pytest.raises(ValueError, match="gave"):
        noise.series_resistance(freq, synthetic_y11(freq, -5.0, 1e21))


def test_emitter_resistance_is_the_intercept():
    ic = np.geomspace(50e-6, 500e-6, 5)
    re_z12 = 2.5 + 0.026 / ic
    assert noise.emitter_resistance(ic, re_z12) == pytest.approx(2.5, rel=1e-9)


# INPUT CHECKS

def test_missing_device_file_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        noise.read_device(tmp_path / "absent.toml")


def test_device_file_with_nan_fails(tmp_path):
    path = tmp_path / "nan.toml"
    path.write_text(CASE.read_text().replace("ib = 10.0e-6", "ib = nan"))
    with pytest.raises(ValueError, match="not finite"):
        noise.read_device(path)


def test_device_file_with_a_missing_value_fails(tmp_path):
    path = tmp_path / "short.toml"
    path.write_text(CASE.read_text().replace("r_series = 3.0", ""))
    with pytest.raises(ValueError, match="no r_series"):
        noise.read_device(path)


def test_garbled_device_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[device\ny11 = ")
    with pytest.raises(ValueError, match="not TOML"):
        noise.read_device(path)


def test_nan_admittance_fails():
    with pytest.raises(ValueError, match="not finite"):
        noise.noise_parameters(complex(math.nan, 0.02), 0.2, 5e-3, 1e-5, 3.0, 27.0)


def test_infinite_resistance_fails():
    with pytest.raises(ValueError, match="not finite"):
        noise.noise_parameters(0.002 + 0.02j, 0.2, 5e-3, 1e-5, math.inf, 27.0)


@pytest.mark.parametrize("ic, ib", [(0.0, 1e-5), (-5e-3, 1e-5), (5e-3, 0.0)])
def test_non_positive_current_fails(ic, ib):
    with pytest.raises(ValueError, match="must be positive"):
        noise.noise_parameters(0.002 + 0.02j, 0.2, ic, ib, 3.0, 27.0)


def test_array_in_place_of_a_value_fails():
    with pytest.raises(ValueError, match="single value"):
        noise.noise_parameters(np.array([0.002 + 0.02j, 0.003 + 0.02j]), 0.2, 5e-3, 1e-5, 3.0, 27.0)


def test_wrong_shape_fails():
    freq = np.linspace(0.1e9, 1e9, 10)
    with pytest.raises(ValueError, match="one-dimensional"):
        noise.base_resistance(freq, np.ones((2, 10)), np.ones(10))
    with pytest.raises(ValueError, match="expected 10"):
        noise.base_resistance(freq, np.ones(9), np.ones(10))
    with pytest.raises(ValueError, match="expected 3"):
        noise.emitter_resistance([1e-4, 2e-4, 3e-4], [1.0, 2.0])


def test_nan_in_z_parameters_fails():
    freq = np.linspace(0.1e9, 1e9, 10)
    z11 = np.ones(10, dtype=complex)
    z11[3] = complex(math.nan, 0)
    with pytest.raises(ValueError, match="not finite"):
        noise.base_resistance(freq, z11, np.zeros(10))


def test_no_frequency_in_band_fails():
    freq = np.linspace(2e9, 3e9, 5)
    with pytest.raises(ValueError, match="no frequency"):
        noise.base_resistance(freq, np.ones(5), np.zeros(5))


def test_emitter_resistance_needs_two_currents():
    with pytest.raises(ValueError, match="two"):
        noise.emitter_resistance([1e-4], [300.0])
    with pytest.raises(ValueError, match="two different"):
        noise.emitter_resistance([1e-4, 1e-4], [300.0, 300.0])
    with pytest.raises(ValueError, match="positive"):
        noise.emitter_resistance([1e-4, -1e-4], [300.0, 300.0])


# SIZING HELPERS

class _Emitter:
    def __init__(self, density, fmin_db):
        self.density = density
        self.fmin_db = fmin_db


def test_array_cells():
    from caelum import sizing
    assert sizing.cells(113) == [10] * 11 + [3]
    assert sizing.cells(20) == [10, 10]
    assert sizing.cells(7) == [7]


def test_plateau_edges_are_interpolated():
    from caelum import sizing
    density = [10e-6, 20e-6, 40e-6, 80e-6, 160e-6]
    fmin = [1.00, 0.60, 0.50, 0.52, 0.70]
    low, high = sizing.plateau([_Emitter(d, f) for d, f in zip(density, fmin)], 0.50)
    # 0.55 dB is crossed halfway from 40 to 20 uA and a sixth of the way from 80 to 160 uA, on a log scale
    assert low == pytest.approx(math.sqrt(20e-6 * 40e-6), rel=1e-9)
    assert high == pytest.approx(80e-6 * 2 ** (0.03 / 0.18), rel=1e-9)


def test_plateau_past_the_sweep_stops():
    from caelum import sizing
    emitters = [_Emitter(d, f) for d, f in zip([10e-6, 20e-6, 40e-6], [0.9, 0.52, 0.50])]
    with pytest.raises(sizing.SizingStop, match="past the sweep"):
        sizing.plateau(emitters, 0.50)


def test_wrdata_columns(tmp_path):
    from caelum import spice
    path = tmp_path / "table.txt"
    path.write_text(" frequency Y_1_1 Y_1_1 NFmin\n 1e8 0.5 -0.25 3.0\n 2e8 0.75 0.125 4.0\n")
    table = spice.read_wrdata(path)
    assert np.allclose(table["Y_1_1"], [0.5 - 0.25j, 0.75 + 0.125j])
    assert np.allclose(table["NFmin"], [3.0, 4.0])
    with pytest.raises(spice.SpiceError, match="not found"):
        spice.read_wrdata(tmp_path / "absent.txt")
