import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from measure import BenchError  # noqa: E402

BAND = np.linspace(5.7e9, 5.9e9, 21)
GAIN = 5.5 * np.exp(1j * math.radians(-140))
ZERO = complex(2.0e9, -1.5e9)
POLE = complex(0.8e9, 0.3e9)


# FIT

def test_fit_recovers_a_known_response():
    gain, zero, pole = model.fit_s21(BAND, model.fitted(BAND, GAIN, ZERO, POLE))
    assert gain == pytest.approx(GAIN, rel=1e-9)
    assert zero == pytest.approx(ZERO, rel=1e-6)
    assert pole == pytest.approx(POLE, rel=1e-6)


def test_fitted_response_has_its_gain_at_the_carrier_and_its_pole_one_pole_away():
    assert model.fitted([5.8e9], GAIN, ZERO, POLE)[0] == pytest.approx(GAIN)
    # at df = fp the denominator is 1 + j
    offset = 1e8
    expected = GAIN * (1 + 1j * offset / ZERO) / (1 + 1j * offset / POLE)
    assert model.fitted([5.8e9 + offset], GAIN, ZERO, POLE)[0] == pytest.approx(expected)


def test_fit_refuses_an_unstable_pole():
    with pytest.raises(BenchError, match="unstable"):
        model.fit_s21(BAND, model.fitted(BAND, GAIN, ZERO, complex(-0.8e9, 0.3e9)))


@pytest.mark.parametrize("frequency, s21", [
    (BAND[:3], model.fitted(BAND[:3], GAIN, ZERO, POLE)),
    (BAND, np.append(model.fitted(BAND[:-1], GAIN, ZERO, POLE), np.nan)),
    (BAND, model.fitted(BAND[:-1], GAIN, ZERO, POLE)),
])
def test_fit_refuses_short_or_garbled_input(frequency, s21):
    with pytest.raises(BenchError):
        model.fit_s21(frequency, s21)


# ERROR AGAINST THE CIRCUIT

def test_worst_error_is_the_greatest_in_either_order():
    circuit = {"m100": 5.0, "0": 5.0, "p100": 5.0}
    high = {"m100": 5.0 * 10 ** (0.1 / 20), "0": 5.0, "p100": 5.0 * 10 ** (-0.3 / 20)}
    assert model.worst_error_db(high, circuit) == ("p100", pytest.approx(0.3))
    low = {"m100": 5.0 * 10 ** (-0.3 / 20), "0": 5.0, "p100": 5.0 * 10 ** (0.1 / 20)}
    assert model.worst_error_db(low, circuit) == ("m100", pytest.approx(0.3))


def test_worst_error_ignores_phase_and_counts_a_factor_of_two():
    circuit = {"0": 5.0}
    assert model.worst_error_db({"0": 5.0j}, circuit)[1] == pytest.approx(0.0, abs=1e-12)
    assert model.worst_error_db({"0": 10.0}, circuit)[1] == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("found", [{"0": 5.0, "p100": 5.0}, {"0": 0.0}, {}])
def test_worst_error_refuses_unlike_or_zero_gains(found):
    with pytest.raises(BenchError):
        model.worst_error_db(found, {"0": 5.0} if found else {})


# PARAMETER FILE

def block(pd):
    frequency = np.array([5.8e9]) if pd else BAND
    ones = np.ones(frequency.size, dtype=complex)
    return {"frequency": frequency, "supply_a": 5e-6 if pd else 3e-3, "nf_db": 1.5,
            "s_1_1": 0.1 * ones, "s_2_1": 0.01j * ones if pd else model.fitted(frequency, GAIN, ZERO, POLE),
            "s_1_2": 0.02 * ones, "s_2_2": -0.2 * ones}


def parameters(lines):
    values = {}
    for line in lines:
        if not line.startswith("#"):
            name, value = line.split(" = ")
            assert name not in values
            values[name] = float(value)
    return values


def test_parameter_file_holds_each_key_once_with_the_measured_values():
    lines = model.parameter_lines("tt", block(False), block(True), (GAIN, ZERO, POLE), -4.2)
    assert lines[0].startswith("#")
    values = parameters(lines)
    assert len(values) == 25
    assert complex(values["s21_re"], values["s21_im"]) == pytest.approx(GAIN)
    assert complex(values["fp_re"], values["fp_im"]) == pytest.approx(POLE)
    assert complex(values["s22_re"], values["s22_im"]) == pytest.approx(-0.2)
    assert complex(values["pd_s21_re"], values["pd_s21_im"]) == pytest.approx(0.01j)
    assert (values["idd_a"], values["ipd_a"], values["iip3_dbm"]) == (3e-3, 5e-6, -4.2)


def test_parameter_file_refuses_a_value_that_is_not_finite():
    on = block(False)
    on["nf_db"] = math.nan
    with pytest.raises(BenchError, match="nf_db"):
        model.parameter_lines("tt", on, block(True), (GAIN, ZERO, POLE), -4.2)


def test_parameter_file_needs_the_carrier_in_each_sweep():
    off = block(True)
    off["frequency"] = np.array([5.7e9])
    with pytest.raises(BenchError, match="no point"):
        model.parameter_lines("tt", block(False), off, (GAIN, ZERO, POLE), -4.2)


# SHIPPED PARAMETER FILES

CASES = ROOT / "tests" / "cases"
KNOWN_S21 = complex(8.660254037844386, 5.0)  # model_known.params: 20 dB at 30 deg


def shipped(tmp_path, case):
    folder = tmp_path / "params"
    folder.mkdir()
    (folder / "tt.params").write_text((CASES / case).read_text())
    return folder


def test_shipped_file_is_run_by_the_model_and_held_against_the_circuit(tmp_path):
    folder = shipped(tmp_path, "model_known.params")
    gain, error = model.shipped_error_db(tmp_path, "tt", KNOWN_S21, folder)
    assert model.db(gain) == pytest.approx(20.0, abs=0.01)
    assert error == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_shipped_error_counts_a_factor_of_two_either_way(tmp_path, scale):
    folder = shipped(tmp_path, "model_known.params")
    _, error = model.shipped_error_db(tmp_path, "tt", scale * KNOWN_S21, folder)
    assert error == pytest.approx(6.0206, abs=0.01)


def test_shipped_file_missing_for_the_corner_fails(tmp_path):
    folder = shipped(tmp_path, "model_known.params")
    with pytest.raises(BenchError, match="ss_hot.params not found"):
        model.shipped_error_db(tmp_path, "ss_hot", KNOWN_S21, folder)


def test_shipped_file_garbled_fails(tmp_path):
    folder = shipped(tmp_path, "model_garbled_junk.params")
    with pytest.raises(BenchError, match="exited with"):
        model.shipped_error_db(tmp_path, "tt", KNOWN_S21, folder)


# CONFIGURED NETLIST

def cells_text(*names):
    return "".join(f".subckt {name} a b\nr1 a b 1k\n.ends {name}\n" for name in names)


def test_netlist_with_every_drawn_cell_is_taken():
    model.check_extracted(cells_text("stack_shunts", "lna_core", "bypass_switch"))


@pytest.mark.parametrize("left_out", ["bypass_switch", "stack_shunts"])
def test_netlist_without_a_drawn_cell_fails_and_names_it(left_out):
    names = [name for name in model.DRAWN_CELLS if name != left_out]
    with pytest.raises(BenchError, match=f"does not hold {left_out};"):
        model.check_extracted(cells_text(*names))


def test_netlist_of_the_core_alone_names_both_missing_cells():
    with pytest.raises(BenchError, match="does not hold bypass_switch, stack_shunts;"):
        model.check_extracted(cells_text("lna_core"))


def test_empty_netlist_fails():
    with pytest.raises(BenchError, match="does not hold lna_core, bypass_switch, stack_shunts;"):
        model.check_extracted("")
