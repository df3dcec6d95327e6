import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from loop import FOLLOWER_OUTPUTS, LoopError, loop_gain, phase_margin, read_columns  # noqa: E402
from netlist_edit import NetlistError, Terminal, split_net  # noqa: E402
from spice_run import SpiceError, whole  # noqa: E402

CASES = ROOT / "tests/cases"
TOP = (CASES / "core_top.spice").read_text()
PROBE = ["vloop_probe {net} {new_net} dc 0 ac {{loop_v}}"]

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


# LOOP BREAK

@pytest.mark.parametrize("case, subckt, devices, returned, probe", [
    ("core_schematic.spice", "bias_mirror", ("xmh", "xmclamp"), "xdut.xcore.xmirror.hs_followers", "v.xdut.xcore.xmirror.vloop_probe"),
    ("core_extracted.spice", "lna_core", ("x0", "x3", "x6", "x10", "x16"), "xdut.xcore.hs_followers", "v.xdut.xcore.vloop_probe"),
])
def test_break_moves_the_helper_and_the_clamp_off_hs(case, subckt, devices, returned, probe):
    texts = {"cells": (CASES / case).read_text(), "top": TOP}
    copy, split = split_net(texts, FOLLOWER_OUTPUTS, "hs_followers", PROBE)
    netlist = whole(copy)
    assert (split.subckt, split.devices) == (subckt, devices)
    assert netlist.node(split.subckt, split.new_net) == returned
    assert netlist.node(split.subckt, split.net) == "xdut.xcore.hs"
    assert netlist.element(split.subckt, "vloop_probe") == probe
    # every follower keeps its gate and drain, and has its source side and bulk on the new net
    for device in netlist.subckts[subckt].instances:
        if device.model == "sg13_lv_nmos":
            assert device.nodes[3] == "hs_followers"
            assert "hs_followers" in (device.nodes[0], device.nodes[2])
            assert "hs" not in device.nodes


def test_break_edits_the_extracted_lines_in_place():
    texts = {"cells": (CASES / "core_extracted.spice").read_text(), "top": TOP}
    copy, _ = split_net(texts, FOLLOWER_OUTPUTS, "hs_followers", PROBE)
    lines = copy["cells"].splitlines()
    assert "X6 hs_followers iref iref hs_followers sg13_lv_nmos w=10u l=1u" in lines
    assert "X0 hs_followers iref hd hs_followers sg13_lv_nmos w=5u l=0.5u" in lines
    assert "X3 hd iref hs_followers hs_followers sg13_lv_nmos w=5u l=0.5u" in lines
    assert "X8 hs base vss rppd l=9.6u w=0.5u" in lines
    assert lines[lines.index("X16 hs_followers iref hd hs_followers sg13_lv_nmos w=5u l=0.5u") + 1] == "vloop_probe hs hs_followers dc 0 ac {loop_v}"


def test_a_source_and_bulk_on_one_net_need_together():
    texts = {"cells": (CASES / "core_extracted.spice").read_text(), "top": TOP}
    with pytest.raises(NetlistError, match="no single terminal moves"):
        split_net(texts, Terminal("lna_core", "sg13_lv_nmos", (0, 2, 3), "hs"), "hs_followers", PROBE)


@pytest.mark.parametrize("case", ["core_schematic.spice", "core_extracted.spice"])
def test_diode_connected_clamp_is_never_a_break(case):
    # the clamp is the only sg13_lv_nmos with iref at pin 0, and it has iref at another pin too
    texts = {"cells": (CASES / case).read_text(), "top": TOP}
    with pytest.raises(NetlistError, match="not in the netlist"):
        split_net(texts, Terminal("lna_core", "sg13_lv_nmos", (0,), "iref"), "iref_gate", PROBE)
