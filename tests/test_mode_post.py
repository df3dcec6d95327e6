import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import mode_post  # noqa: E402
from post_helpers import assert_post_fails as bench_post_fails, run_post as bench_post, write_wrdata  # noqa: E402

FREQUENCY = 5.8e9
SOURCE = math.sqrt(8 * 50 * 1e-6)
HIGH_DB, BYPASS_DB, PD_DB = 20.0, -4.0, -40.0
# edges on whole 5 ns windows, so that every level and burst fills whole windows
BYP_RISE, PD_RISE, PD_FALL, BYP_FALL, STOP = 0.3e-6, 0.9e-6, 1.4e-6, 2.0e-6, 2.8e-6
STACK_MA = 5.0


def step(time, start, stop):
    return (time >= start) & (time < stop)


def gain_profile(time, entry_delay, exit_delay, entry_burst_db, exit_burst_db, pd_burst_db, pd_level_db=PD_DB,
                 pd_creep_db=0.0):
    """Gain in dB through the sequence. Entering bypass, a 30 ns burst follows the edge and the
    gain dips until entry_delay. Leaving it, the gain dips until a 50 ns burst that ends at exit_delay.
    With pd high the gain falls linearly by pd_creep_db to pd_level_db at the pd falling edge. After
    pd falls in bypass, the gain stays there for 200 ns and a 20 ns burst follows."""
    gain = np.full_like(time, HIGH_DB)
    gain[time >= BYP_RISE] = PD_DB
    gain[step(time, BYP_RISE, BYP_RISE + 30e-9)] = HIGH_DB + entry_burst_db
    gain[time >= BYP_RISE + entry_delay] = BYPASS_DB
    gain[time >= PD_RISE + 20e-9] = pd_level_db
    creeping = step(time, PD_RISE + 20e-9, PD_FALL)
    gain[creeping] += pd_creep_db * (PD_FALL - time[creeping]) / (PD_FALL - PD_RISE)
    gain[step(time, PD_FALL + 0.2e-6, PD_FALL + 0.22e-6)] = BYPASS_DB + pd_burst_db
    gain[time >= PD_FALL + 0.22e-6] = BYPASS_DB
    exit_end = BYP_FALL + exit_delay
    gain[time >= BYP_FALL] = PD_DB
    gain[step(time, exit_end - 50e-9, exit_end)] = HIGH_DB + exit_burst_db
    gain[time >= exit_end] = HIGH_DB
    return gain


def mode_run(folder, entry_delay=0.15e-6, exit_delay=0.4e-6, entry_burst_db=0.0, exit_burst_db=0.0,
             pd_burst_db=0.0, gate_delay=0.25e-6, gate_open_delay=0.0, gate_high=(1.2, 1.2), gate_low=(0.02, 0.03),
             gate_lags=(0.0, 0.0), stack_ma=STACK_MA, stop=STOP, drop=None, pd_level_db=PD_DB, pd_creep_db=0.0):
    # 12 points a period, with the stack current carrying a tone of its own on top of its mean
    time = np.arange(0, stop, 1 / FREQUENCY / 12)
    phase = 2 * np.pi * FREQUENCY * time
    gain = gain_profile(time, entry_delay, exit_delay, entry_burst_db, exit_burst_db, pd_burst_db, pd_level_db,
                        pd_creep_db)
    output = 0.5 * SOURCE * 10 ** (gain / 20) * np.sin(phase + 1.0)

    # stack current falls over 0.2 us after byp rises and grows over 0.2 us from 0.1 us after it falls
    stack = stack_ma * np.interp(time, [0, BYP_RISE, BYP_RISE + 0.2e-6, BYP_FALL + 0.1e-6, BYP_FALL + 0.3e-6, STOP],
                                 [1, 1, 0, 0, 1, 1])
    stack = 1e-3 * (stack + 2.0 * np.sin(phase))

    # series gates close gate_delay (and each its own lag) after byp rises, open at once when pd
    # rises, close 0.2 us after pd falls, and open gate_open_delay after byp falls
    gates = {}
    for name, high, low, lag in zip(mode_post.GATES.values(), gate_high, gate_low, gate_lags):
        closed = (step(time, BYP_RISE + gate_delay + lag, PD_RISE)
                  | step(time, PD_FALL + 0.2e-6, BYP_FALL + gate_open_delay))
        gates[name] = np.where(closed, high, low)

    high = 1.8
    columns = {
        "time": time,
        mode_post.SOURCE: SOURCE * np.sin(phase),
        mode_post.OUTPUT: output,
        mode_post.BYP: high * np.interp(time, [0, BYP_RISE, BYP_RISE + 1e-9, BYP_FALL, BYP_FALL + 1e-9, STOP],
                                        [0, 0, 1, 1, 0, 0]),
        mode_post.PD: high * np.interp(time, [0, PD_RISE, PD_RISE + 1e-9, PD_FALL, PD_FALL + 1e-9, STOP],
                                       [0, 0, 1, 1, 0, 0]),
        mode_post.STACK: stack,
        **gates,
    }
    columns.pop(drop, None)
    write_wrdata(folder / "mode.txt", columns)
    return folder


def run_post(folder, monkeypatch, capsys):
    return bench_post(mode_post, folder, monkeypatch, capsys)


def assert_post_fails(folder, monkeypatch, capsys, match):
    bench_post_fails(mode_post, folder, monkeypatch, capsys, match)


# LEVELS AND CHANGES

def test_settled_levels(tmp_path, monkeypatch, capsys):
    found = run_post(mode_run(tmp_path), monkeypatch, capsys)
    assert found["gain_db"] == pytest.approx(HIGH_DB, abs=0.01)
    assert found["byp_gain_db"] == pytest.approx(BYPASS_DB, abs=0.01)
    assert found["pd_gain_db"] == pytest.approx(PD_DB, abs=0.01)
    # with no burst, the peak is the larger level itself
    assert found["byp_overshoot_db"] == pytest.approx(0, abs=0.01)
    assert found["pd_edge_overshoot_db"] == pytest.approx(0, abs=0.01)
    assert found["pd_edge_change_us"] == pytest.approx(0.2, abs=0.006)


@pytest.mark.parametrize("entry_delay, exit_delay", [(0.3e-6, 0.2e-6), (0.1e-6, 0.5e-6)])
def test_change_takes_the_slower_direction(tmp_path, monkeypatch, capsys, entry_delay, exit_delay):
    found = run_post(mode_run(tmp_path, entry_delay=entry_delay, exit_delay=exit_delay), monkeypatch, capsys)
    # without a burst the gain reaches its high level as the 50 ns burst would begin
    assert found["byp_change_us"] == pytest.approx(1e6 * max(entry_delay, exit_delay - 50e-9), abs=0.006)


@pytest.mark.parametrize("entry_burst_db, exit_burst_db", [(2.0, 1.0), (1.0, 3.0)])
def test_overshoot_takes_the_larger_burst(tmp_path, monkeypatch, capsys, entry_burst_db, exit_burst_db):
    found = run_post(mode_run(tmp_path, entry_burst_db=entry_burst_db, exit_burst_db=exit_burst_db),
                     monkeypatch, capsys)
    assert found["byp_overshoot_db"] == pytest.approx(max(entry_burst_db, exit_burst_db), abs=0.02)
    # the bursts end before the gain settles, so they leave the change times alone
    assert found["byp_change_us"] == pytest.approx(0.4, abs=0.006)


def test_pd_edge_burst_is_its_own_figure(tmp_path, monkeypatch, capsys):
    found = run_post(mode_run(tmp_path, exit_burst_db=1.0, pd_burst_db=2.5), monkeypatch, capsys)
    assert found["pd_edge_overshoot_db"] == pytest.approx(2.5, abs=0.02)
    assert found["byp_overshoot_db"] == pytest.approx(1.0, abs=0.02)


# SERIES GATES

@pytest.mark.parametrize("gate_high, gate_low", [((1.2, 1.1), (0.02, 0.03)), ((1.1, 1.2), (0.03, 0.02))])
def test_gate_counts_while_the_stack_carries_current(tmp_path, monkeypatch, capsys, gate_high, gate_low):
    # closing 0.1 us after byp rises, with the stack still at half its current
    found = run_post(mode_run(tmp_path, gate_delay=0.1e-6, gate_high=gate_high, gate_low=gate_low),
                     monkeypatch, capsys)
    assert found["series_gate_max_v"] == pytest.approx(1.2)


@pytest.mark.parametrize("gate_high, gate_low", [((1.2, 1.1), (0.02, 0.03)), ((1.1, 1.2), (0.03, 0.02))])
def test_gate_ignored_once_the_stack_is_off(tmp_path, monkeypatch, capsys, gate_high, gate_low):
    # closing 0.25 us after byp rises, when the stack has been below 10 % for 70 ns
    found = run_post(mode_run(tmp_path, gate_delay=0.25e-6, gate_high=gate_high, gate_low=gate_low),
                     monkeypatch, capsys)
    assert found["series_gate_max_v"] == pytest.approx(0.03)


def test_gate_counts_when_it_opens_late(tmp_path, monkeypatch, capsys):
    # opening 0.2 us after byp falls, with the stack already at half its current
    found = run_post(mode_run(tmp_path, gate_open_delay=0.2e-6), monkeypatch, capsys)
    assert found["series_gate_max_v"] == pytest.approx(1.2)


# ORDER

@pytest.mark.parametrize("gate_lags", [(0.0, 0.05e-6), (0.05e-6, 0.0)])
def test_order_takes_the_first_gate_to_close(tmp_path, monkeypatch, capsys, gate_lags):
    # the stack falls linearly over 0.2 us, so the first gate at 0.1 us finds half its current
    found = run_post(mode_run(tmp_path, gate_delay=0.1e-6, gate_lags=gate_lags), monkeypatch, capsys)
    assert found["byp_order_pct"] == pytest.approx(50, abs=1.5)


def test_order_is_zero_once_the_stack_is_off(tmp_path, monkeypatch, capsys):
    found = run_post(mode_run(tmp_path, gate_delay=0.25e-6), monkeypatch, capsys)
    assert found["byp_order_pct"] == pytest.approx(0, abs=0.1)


def test_order_at_a_quarter(tmp_path, monkeypatch, capsys):
    found = run_post(mode_run(tmp_path, gate_delay=0.15e-6), monkeypatch, capsys)
    assert found["byp_order_pct"] == pytest.approx(25, abs=1.5)


def test_refuses_a_path_that_never_closes(tmp_path, monkeypatch, capsys):
    assert_post_fails(mode_run(tmp_path, gate_high=(0.2, 0.2)), monkeypatch, capsys, "no series gate rises")


# REFUSALS

def test_refuses_a_missing_file(tmp_path, monkeypatch, capsys):
    assert_post_fails(tmp_path, monkeypatch, capsys, "missing")


@pytest.mark.parametrize("column", [mode_post.STACK, mode_post.GATES["S2 gate"], mode_post.OUTPUT])
def test_refuses_a_missing_column(tmp_path, monkeypatch, capsys, column):
    assert_post_fails(mode_run(tmp_path, drop=column), monkeypatch, capsys, "no column")


def test_refuses_a_run_too_short_to_settle(tmp_path, monkeypatch, capsys):
    assert_post_fails(mode_run(tmp_path, stop=BYP_FALL + 0.1e-6), monkeypatch, capsys, "too short")


def test_refuses_a_run_that_ends_before_byp_falls(tmp_path, monkeypatch, capsys):
    assert_post_fails(mode_run(tmp_path, stop=BYP_FALL - 0.1e-6), monkeypatch, capsys, "sequence")


def test_refuses_a_stack_current_of_the_wrong_sign(tmp_path, monkeypatch, capsys):
    # Lc turned round in the netlist would leave every sample below the 10 % threshold
    assert_post_fails(mode_run(tmp_path, stack_ma=-STACK_MA), monkeypatch, capsys, "no current")


def test_refuses_a_change_that_has_not_settled(tmp_path, monkeypatch, capsys):
    assert_post_fails(mode_run(tmp_path, exit_delay=0.75e-6), monkeypatch, capsys, "still moves")


def test_refuses_a_garbled_file(tmp_path, monkeypatch, capsys):
    mode_run(tmp_path)
    lines = (tmp_path / "mode.txt").read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    (tmp_path / "mode.txt").write_text("\n".join(lines) + "\n")
    assert_post_fails(tmp_path, monkeypatch, capsys, "text")


# ISOLATION WITH PD HIGH

def test_pd_high_level_far_under_bypass_may_creep(tmp_path, monkeypatch, capsys):
    # 5 dB of creep over the 0.5 us with pd high moves 2 dB in the final window, all of it 30 dB or
    # more under the bypass level of -4 dB
    found = run_post(mode_run(tmp_path, pd_creep_db=5.0), monkeypatch, capsys)
    # the final window runs from 2 dB down to 0 dB over the -40 dB it ends at, so its mean is 1 dB over
    assert found["pd_gain_db"] == pytest.approx(PD_DB + 1.0, abs=0.1)
    # and the byp figures are those of the same run without the creep
    plain = tmp_path / "plain"
    plain.mkdir()
    assert found["byp_change_us"] == run_post(mode_run(plain), monkeypatch, capsys)["byp_change_us"]


def test_pd_high_level_near_bypass_must_settle(tmp_path, monkeypatch, capsys):
    # the same creep 20 dB under the bypass level is a gain that has not settled
    folder = mode_run(tmp_path, pd_level_db=BYPASS_DB - 20.0, pd_creep_db=5.0)
    assert_post_fails(folder, monkeypatch, capsys, "still moves")
