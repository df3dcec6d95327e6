import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import drive_post  # noqa: E402
from post_helpers import assert_post_fails as bench_post_fails, run_post as bench_post, write_wrdata  # noqa: E402

SUPPLY = 1.8
STATE = 4e-6
# high gain, bypass, power-down with byp high, power-down with byp low
EDGES = [0.0, STATE, 2 * STATE, 3 * STATE]
PD = [0, 0, 1, 1]
BYP = [0, 1, 1, 0]

# settled level of each output in each state, in the order above. The greatest switch drive is
# bsh with pd and byp high, and csh, which is no switch drive, stands above it.
LEVELS = {
    "pd_int": [0.0, SUPPLY, SUPPLY, SUPPLY],
    "sw": [0.0, 1.12, 0.0, 0.0],
    "swn": [1.10, 0.0, 1.15, 1.13],
    "bsh": [0.0, 1.12, 1.21, 1.14],
    "csh": [0.0, 1.30, 1.30, 0.0],
}


def relax(time, targets, tau):
    """Each state's level, approached from the last one with a time constant tau after its edge."""
    signal = np.zeros_like(time)
    level = targets[0]
    for start, stop, target in zip(EDGES, EDGES[1:] + [np.inf], targets):
        inside = (time >= start) & (time < stop)
        signal[inside] = target + (level - target) * np.exp(-(time[inside] - start) / tau)
        level = target + (level - target) * np.exp(-(stop - start) / tau) if np.isfinite(stop) else target
    return signal


def drive_run(folder, levels=LEVELS, tau=0.2e-6, stop=4 * STATE):
    time = np.arange(0, stop + 1e-12, 5e-9)
    columns = {
        "time": time,
        drive_post.PD: SUPPLY * relax(time, PD, 1e-10),
        drive_post.BYP: SUPPLY * relax(time, BYP, 1e-10),
        drive_post.SUPPLY: np.full_like(time, SUPPLY),
        **{drive_post.OUTPUTS[output]: relax(time, targets, tau) for output, targets in levels.items()},
    }
    write_wrdata(folder / "drive.txt", columns)
    return folder


def swapped(first, second):
    return {output: [targets[second] if k == first else targets[first] if k == second else level
                     for k, level in enumerate(targets)]
            for output, targets in LEVELS.items()}


def test_greatest_switch_drive(tmp_path, monkeypatch, capsys):
    found = bench_post(drive_post, drive_run(tmp_path), monkeypatch, capsys)
    assert found == {"drive_max_v": pytest.approx(1.21, abs=1e-6)}


@pytest.mark.parametrize("first, second", [(0, 1), (2, 3)])
def test_refuses_a_swapped_state(tmp_path, monkeypatch, capsys, first, second):
    bench_post_fails(drive_post, drive_run(tmp_path, levels=swapped(first, second)), monkeypatch, capsys,
                     "where the truth table has it")


def test_refuses_an_output_still_moving(tmp_path, monkeypatch, capsys):
    bench_post_fails(drive_post, drive_run(tmp_path, tau=1.5e-6), monkeypatch, capsys, "has not settled")


def test_refuses_a_short_state(tmp_path, monkeypatch, capsys):
    bench_post_fails(drive_post, drive_run(tmp_path, stop=3 * STATE + 1e-6), monkeypatch, capsys,
                     "power-down with byp low lasts 0.99")


def test_refuses_a_missing_file(tmp_path, monkeypatch, capsys):
    bench_post_fails(drive_post, tmp_path, monkeypatch, capsys, "missing")


def test_refuses_a_garbled_file(tmp_path, monkeypatch, capsys):
    drive_run(tmp_path)
    lines = (tmp_path / "drive.txt").read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    (tmp_path / "drive.txt").write_text("\n".join(lines) + "\n")
    bench_post_fails(drive_post, tmp_path, monkeypatch, capsys, "text")
