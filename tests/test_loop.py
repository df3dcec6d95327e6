import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from loop import LoopError, loop_gain, phase_margin, read_columns  # noqa: E402
from spice_run import SpiceError  # noqa: E402

FREQUENCY = np.logspace(1, 9, 321)  # 40 points a decade, as the bench sweeps


def two_pole(gain, first_hz, second_hz, frequency=FREQUENCY):
    return gain / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))


# PHASE MARGIN

def test_two_pole_margin_and_crossing():
    # 60 dB with poles at 1 kHz and 1 MHz crosses at 786.15 kHz, where the poles take 89.93 and 38.17 deg
    margin, unity_hz = phase_margin(FREQUENCY, two_pole(1e3, 1e3, 1e6))
    assert margin == pytest.approx(51.90, abs=0.05)
    assert unity_hz == pytest.approx(786.15e3, rel=2e-3)


def test_second_pole_past_the_crossing_gives_more_margin():
    # 40 dB with poles at 10 kHz and 10 MHz crosses at 0.995 MHz, where the poles take 89.42 and 5.68 deg
    margin, unity_hz = phase_margin(FREQUENCY, two_pole(100, 1e4, 1e7))
    assert margin == pytest.approx(84.89, abs=0.05)
    assert unity_hz == pytest.approx(0.9951e6, rel=2e-3)


def test_positive_feedback_fails():
    with pytest.raises(LoopError, match="positive feedback"):
        phase_margin(FREQUENCY, -two_pole(1e3, 1e3, 1e6))


def test_gain_below_unity_fails():
    with pytest.raises(LoopError, match="never falls through unity"):
        phase_margin(FREQUENCY, two_pole(0.5, 1e3, 1e6))


def test_gain_above_unity_over_the_sweep_fails():
    with pytest.raises(LoopError, match="does not cross unity"):
        phase_margin(FREQUENCY, two_pole(1e9, 1e3, 1e12))


def test_several_crossings_fail():
    # a resonance with Q 100 at 10 MHz lifts the gain back above unity after the first crossing
    resonance = 1 / (1 - (FREQUENCY / 1e7) ** 2 + 1j * FREQUENCY / (100 * 1e7))
    with pytest.raises(LoopError, match="crosses unity 3 times"):
        phase_margin(FREQUENCY, two_pole(1e3, 1e3, 1e9) * resonance)


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY[:-1], two_pole(1e3, 1e3, 1e6)),
    (FREQUENCY[::-1], two_pole(1e3, 1e3, 1e6)),
    (FREQUENCY, np.where(FREQUENCY > 1e5, np.nan, two_pole(1e3, 1e3, 1e6))),
    (FREQUENCY[:1], two_pole(1e3, 1e3, 1e6, FREQUENCY[:1])),
])
def test_garbled_loop_gain_fails(frequency, gain):
    with pytest.raises(LoopError):
        phase_margin(frequency, gain)


# DOUBLE INJECTION

def test_double_injection_on_a_loaded_loop():
    # return side: -gain times the forward voltage behind its own impedance; forward side: one impedance to ground
    gain, source, load = 99, 1e3, 1e4 * (1 - 1j)
    forward_v = 1 / (1 + gain + source / load)
    joined_v = 1 / (1 / load + (1 + gain) / source)
    found = loop_gain(forward_v - 1, forward_v, -joined_v / load)
    assert found == pytest.approx(gain * load / (source + load), rel=1e-12)


def test_double_injection_with_the_probe_current_reversed_is_wrong():
    gain, source, load = 99, 1e3, 1e4 * (1 - 1j)
    forward_v = 1 / (1 + gain + source / load)
    joined_v = 1 / (1 / load + (1 + gain) / source)
    found = loop_gain(forward_v - 1, forward_v, joined_v / load)
    assert abs(found - gain * load / (source + load)) > 1


# SIMULATOR OUTPUT

def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SpiceError):
        read_columns(tmp_path / "loop_voltage.txt", 5)


def test_garbled_sweep_fails():
    with pytest.raises(SpiceError):
        read_columns(ROOT / "tests/cases/loop_garbled.txt", 5)
