import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import idd_post  # noqa: E402
import rf_post  # noqa: E402
import tran_post  # noqa: E402
import vce_post  # noqa: E402
from measure import (BenchError, available_gain_db, crossing, greatest, main, mean_over, period_mean,  # noqa: E402
                     read_columns, settle_time, settled_mean, tone_phasors, value_at, worst_in_band)
from post_helpers import assert_post_fails, figures, run_post, write_wrdata  # noqa: E402
from caelum.spice import OPTRAN  # noqa: E402

FREQUENCY = 5.8e9


# SOLVER
# KLU lost about one operating point in fifty to NaN in the HBT self-heating, where the default
# solver lost none, so no deck, deck writer or configuration may select it.

def test_no_bench_selects_klu():
    sources = [*sorted((ROOT / "benches").iterdir()), *sorted((ROOT / "signoff").glob("*.toml")),
               *sorted((ROOT / "crossings").glob("*.toml"))]
    assert any(path.name == "mode.sp" for path in sources)
    selecting = [f"{path.name}: {line.strip()}" for path in sources if path.is_file()
                 for line in path.read_text().splitlines() if not line.lstrip().startswith(("*", "#"))
                 if re.search(r"option", line, re.IGNORECASE) and re.search(r"\bklu\b", line, re.IGNORECASE)]
    assert selecting == []


# RUN LENGTH
# signoff stops an ngspice run after its bench's minutes, 30 unless the bench sets more. A
# transient's cost goes with its count of time points, so each deck's transients together are held
# to POINTS_PER_MINUTE of its time-out, counted at the largest step that each allows. On a 2.0 GHz
# machine with up to eight runs at once, the tran and mode decks ran 8,900 to 10,700 points a minute
# (CI run of 1fe7e5c) and the vce deck 5,700 to 6,900 of its count (CI run of 8c63b37).
POINTS_PER_MINUTE = 4_000
DEFAULT_MINUTES = 30
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?s?", word.lower())
    if match is None:
        raise ValueError(f"not a number: {word}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def timepoints(text):
    """Time points of every tran line of a deck, at its largest step (tmax, or else tstep)."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].lower() != "tran":
            continue
        numbers = [spice_number(word) for word in words[1:5] if word.lower() != "uic"]
        step, stop = numbers[0], numbers[1]
        start = numbers[2] if len(numbers) > 2 else 0.0
        largest = numbers[3] if len(numbers) > 3 else step
        total += (stop - start) / largest
    return total


def test_timepoints_of_known_lines():
    assert timepoints("tran 10p 2.4u 0 17.2p\nTRAN 1n 14u 0 2n\n* tran 1n 1 0 1p\n") == pytest.approx(
        2.4e-6 / 17.2e-12 + 7000)
    assert timepoints("tran 2n 10u") == pytest.approx(5000)
    with pytest.raises(ValueError):
        timepoints("tran 10x 1u")


def deck_minutes():
    """Each deck's time-out in minutes, the least that any configuration gives it."""
    minutes = {}
    for path in [*sorted((ROOT / "signoff").glob("*.toml")), *sorted((ROOT / "crossings").glob("*.toml"))]:
        for bench in tomllib.loads(path.read_text()).get("bench", []):
            if "deck" in bench:
                name = Path(bench["deck"]).name
                minutes[name] = min(minutes.get(name, math.inf), bench.get("minutes", DEFAULT_MINUTES))
    return minutes


def test_no_deck_runs_more_time_points_than_its_time_out_allows():
    minutes = deck_minutes()
    assert minutes["idd.sp"] == DEFAULT_MINUTES and minutes["mode.sp"] > DEFAULT_MINUTES
    decks = {path.name: timepoints(path.read_text()) for path in sorted((ROOT / "benches").glob("*.sp"))}
    assert decks["mode.sp"] > 250_000 and decks["vce.sp"] > 100_000
    over = {name: round(count) for name, count in decks.items()
            if count > POINTS_PER_MINUTE * minutes.get(name, DEFAULT_MINUTES)}
    assert over == {}


def test_every_deck_and_deck_writer_ramps_its_operating_point():
    # gmin and source stepping alone lost 5 of 352 operating points, the supply ramp none
    assert OPTRAN == "optran 0 1 1 100n 10u 10u"
    decks = sorted((ROOT / "benches").glob("*.sp"))
    assert any(path.name == "idd.sp" for path in decks)
    assert [path.name for path in decks if OPTRAN not in path.read_text()] == []
    writers = [ROOT / "benches" / "spice_run.py", ROOT / "benches" / "iip3.py", ROOT / "caelum" / "device.py"]
    assert [path.name for path in writers if "OPTRAN" not in path.read_text()] == []


# WRDATA FILES

def test_read_columns_takes_columns_by_name():
    columns = read_columns(CASES / "bench_columns.txt", ["v(b)", "time"])
    assert columns["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert columns["v(b)"] == pytest.approx([-2, -2.5, -3])


def test_read_columns_refuses_a_missing_file(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        read_columns(tmp_path / "none.txt", ["time"])


def test_read_columns_refuses_a_garbled_file():
    with pytest.raises(BenchError):
        read_columns(CASES / "bench_columns_garbled.txt", ["time", "v(a)"])


def test_read_columns_refuses_a_missing_column():
    with pytest.raises(BenchError, match="no column"):
        read_columns(CASES / "bench_columns.txt", ["time", "v(c)"])


def test_read_columns_refuses_nan(tmp_path):
    write_wrdata(tmp_path / "nan.txt", {"time": [0, 1, 2], "v(a)": [1, math.nan, 2]})
    with pytest.raises(BenchError, match="finite"):
        read_columns(tmp_path / "nan.txt", ["time", "v(a)"])


# EDGES

def test_crossing_tells_the_edges_apart():
    time = np.array([0, 1, 2, 3, 4, 5.0])
    pulse = np.array([0, 0, 1, 1, 0, 0.0])
    assert crossing(time, pulse, 0.5, rising=True) == pytest.approx(1.5)
    assert crossing(time, pulse, 0.5, rising=False) == pytest.approx(3.5)
    with pytest.raises(BenchError):
        crossing(time, pulse, 0.5, rising=True, after=2)


# AVERAGES

def test_mean_over_a_ramp_on_an_uneven_grid():
    time = np.array([0, 0.5, 3, 3.1, 7, 10])
    assert mean_over(time, time, 2, 6) == pytest.approx(4)
    assert mean_over(time, 3 * time, 1, 2) == pytest.approx(4.5)


def test_mean_over_refuses_a_window_outside_the_run():
    time = np.linspace(0, 1, 11)
    with pytest.raises(BenchError):
        mean_over(time, time, 0.5, 1.5)


def test_settled_mean_refuses_a_moving_signal():
    time = np.linspace(0, 10, 101)
    assert settled_mean(time, np.full_like(time, 5e-3), 2, 10, 0.01) == pytest.approx(5e-3)
    with pytest.raises(BenchError, match="moving"):
        settled_mean(time, 1 + 0.01 * time, 2, 10, 0.01)


# TONES

def test_tone_phasor_on_an_uneven_grid():
    rng = np.random.default_rng(1)
    period = 1 / FREQUENCY
    time = np.cumsum(rng.uniform(0.5, 1.0, 4000)) * period / 12
    signal = 0.7 + 0.3 * np.cos(2 * np.pi * FREQUENCY * time + math.radians(40))
    _, _, phasors = tone_phasors(time, signal, FREQUENCY, 29)
    assert np.abs(phasors) == pytest.approx(0.3, rel=1e-4)
    assert np.degrees(np.angle(phasors)) == pytest.approx(40, abs=0.05)


def test_period_mean_under_a_large_tone():
    # 1 uA of DC under 4 mA of the tone, and a different DC before the last 58 periods
    rng = np.random.default_rng(2)
    period = 1 / FREQUENCY
    time = np.cumsum(rng.uniform(0.5, 1.0, 20000)) * period / 60
    signal = np.where(time < time[-1] - 58 * period, 5e-6, 1e-6) + 4e-3 * np.sin(2 * np.pi * FREQUENCY * time + 0.3)
    assert period_mean(time, signal, FREQUENCY, 58) == pytest.approx(1e-6, abs=5e-9)
    assert period_mean(time, signal, FREQUENCY, 58, stop=time[-1] - 58 * period) == pytest.approx(5e-6, abs=5e-9)


def test_period_mean_refuses_a_short_run():
    time = np.linspace(0, 10 / FREQUENCY, 1000)
    with pytest.raises(BenchError):
        period_mean(time, np.ones_like(time), FREQUENCY, 11)


def test_available_gain_of_a_matched_load():
    # a matched load takes half the open-circuit voltage of the source at 0 dB
    assert available_gain_db(0.5, 1.0) == pytest.approx(0, abs=1e-12)
    assert available_gain_db(5.0, 1.0) == pytest.approx(20, abs=1e-12)
    assert available_gain_db(0.05j, 1.0) == pytest.approx(-20, abs=1e-12)
    with pytest.raises(BenchError):
        available_gain_db(1.0, 0.0)


# SETTLING

def wake_curve(event, tau, ends):
    grown = 1 - np.exp(-np.clip(ends - event, 0, None) / tau)
    return 20 + 20 * np.log10(np.maximum(grown, 1e-3))


def test_settle_time_of_an_exponential():
    ends = np.arange(1, 5001) * 1e-9
    # within 0.5 dB of the end once 1 - exp(-t / tau) exceeds 10^(-0.5 / 20)
    expected = 0.3e-6 * math.log(1 / (1 - 10 ** (-0.5 / 20)))
    assert settle_time(ends, wake_curve(0.2e-6, 0.3e-6, ends), 0.2e-6, 0.5, 20) == pytest.approx(expected, abs=2e-9)
    assert settle_time(ends, wake_curve(1.2e-6, 0.3e-6, ends), 1.2e-6, 0.5, 20) == pytest.approx(expected, abs=2e-9)


def test_settle_time_takes_the_last_excursion():
    ends = np.arange(1, 5001) * 1e-9
    gain = wake_curve(0.2e-6, 0.1e-6, ends)
    gain[(ends > 2e-6) & (ends < 2.1e-6)] -= 1.0
    assert settle_time(ends, gain, 0.2e-6, 0.5, 20) == pytest.approx(2.1e-6 - 0.2e-6, abs=2e-9)


def test_settle_time_refuses_an_unsettled_end():
    ends = np.arange(1, 1001) * 1e-9
    with pytest.raises(BenchError, match="settled"):
        settle_time(ends, wake_curve(0.2e-6, 1e-6, ends), 0.2e-6, 0.5, 20)


# WORST CASES

def test_worst_in_band_in_both_orders():
    frequency = np.array([5.6, 5.7, 5.8, 5.9, 6.0]) * 1e9
    rising = np.array([9, 1, 2, 3, 9.0])
    assert worst_in_band(frequency, rising, 5.7e9, 5.9e9) == (3, 5.9e9)
    assert worst_in_band(frequency, rising[::-1], 5.7e9, 5.9e9) == (3, 5.7e9)
    assert worst_in_band(frequency, rising, 5.7e9, 5.9e9, worst=min) == (1, 5.7e9)
    assert worst_in_band(frequency, rising[::-1], 5.7e9, 5.9e9, worst=min) == (1, 5.9e9)


def test_worst_in_band_refuses_an_empty_band():
    with pytest.raises(BenchError):
        worst_in_band([1e9, 2e9], [1, 2], 5.7e9, 5.9e9)


def test_value_at_needs_the_point():
    frequency = np.array([5.7e9, 5.8e9, 5.9e9])
    assert value_at(frequency, [1, 2, 3], 5.8e9) == 2
    with pytest.raises(BenchError):
        value_at(frequency, [1, 2, 3], 5.85e9)


def test_greatest_in_both_orders():
    time = np.array([0, 1, 2.0])
    assert greatest({"a": (time, [1, 3, 2]), "b": (time, [2, 2.5, 2])}) == (3, "a", 1)
    assert greatest({"a": (time, [2, 2.5, 2]), "b": (time, [1, 3, 2])}) == (3, "b", 1)
    assert greatest({"a": (time, [1, 3, 2]), "b": ("operating point", [4])}) == (4, "b", "operating point")
    with pytest.raises(BenchError):
        greatest({"a": (time, [1, math.nan, 2])})


# RF POST

def rf_folder(tmp_path, s2p="bench_rf.s2p", noise="bench_rf_noise.txt", bypass="bench_rf_bypass.s2p"):
    for name, target in ((s2p, "rf.s2p"), (noise, "rf_noise.txt"), (bypass, "rf_bypass.s2p")):
        if name:
            (tmp_path / target).write_bytes((CASES / name).read_bytes())
    return tmp_path


def test_rf_post_known_network(tmp_path, monkeypatch, capsys):
    found = run_post(rf_post, rf_folder(tmp_path), monkeypatch, capsys)
    assert found["s21_db"] == pytest.approx(20 * math.log10(5), abs=1e-4)
    # S11 of 0.9 at 1 GHz is outside the band
    assert found["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-4)
    # at 10 GHz, (1 - 0.25 - 0.25 + 0.05^2) / (2 * 0.1 * 3)
    assert found["k_min"] == pytest.approx(0.8375, rel=1e-5)
    # at 0.1 GHz, 0.9 * 0.9 - 0.001 * 0.1
    assert found["delta_max"] == pytest.approx(0.8099, rel=1e-5)
    # the case file holds inoise^2 = 4 k 290 K 50 ohm at 5.8 GHz alone, so F = 2 there and 3 elsewhere
    assert found["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)
    # at 30 GHz, (1 - 0.49 - 0.49 + 0.29^2) / (2 * 0.1 * 2), beyond the rows' 20 GHz
    assert found["k_min_40"] == pytest.approx(0.26025, rel=1e-5)
    assert found["s22_max_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-4)
    assert found["s12_max_db"] == pytest.approx(20 * math.log10(0.01), abs=1e-4)
    # the WLAN band holds only the 5.7 to 5.9 GHz points here, where S21 is at least 4
    assert found["wlan_s21_min_db"] == pytest.approx(20 * math.log10(4), abs=1e-4)


def test_rf_post_known_bypass(tmp_path, monkeypatch, capsys):
    found = run_post(rf_post, rf_folder(tmp_path), monkeypatch, capsys)
    assert found["byp_s21_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-4)
    assert found["byp_s11_max_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-4)
    assert found["byp_s22_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-4)
    assert found["byp_wlan_s21_min_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-4)
    assert found["byp_wlan_s22_max_db"] == pytest.approx(20 * math.log10(0.45), abs=1e-4)
    # high gain less bypass, 20 log 5 - 20 log 0.5
    assert found["byp_step_db"] == pytest.approx(20.0, abs=1e-4)
    assert "path_s12_max_db" not in found


def test_rf_post_takes_the_worse_bypass_port_match_in_either_order(tmp_path, monkeypatch, capsys):
    folder = rf_folder(tmp_path)
    text = (folder / "rf_bypass.s2p").read_text()
    swapped = text.replace("0.0 0.3\n", "0.0 0.15\n").replace("0.1 0.0   0.5 0.0   0.5 0.0   0.2 0.0",
                                                            "0.1 0.0   0.5 0.0   0.5 0.0   0.35 0.0")
    (folder / "rf_bypass.s2p").write_text(swapped)
    found = run_post(rf_post, folder, monkeypatch, capsys)
    assert found["byp_s22_max_db"] == pytest.approx(20 * math.log10(0.35), abs=1e-4)


def test_rf_post_k_to_40_ghz_keeps_a_lower_k_below_20_ghz(tmp_path, monkeypatch, capsys):
    folder = rf_folder(tmp_path)
    text = (folder / "rf.s2p").read_text()
    (folder / "rf.s2p").write_text(text.replace("3.0e10  0.7 0.0   2.0 0.0", "3.0e10  0.5 0.0   1.0 0.0"))
    found = run_post(rf_post, folder, monkeypatch, capsys)
    assert found["k_min_40"] == pytest.approx(0.8375, rel=1e-5)
    assert found["k_min"] == pytest.approx(0.8375, rel=1e-5)


def test_rf_post_refuses_a_sweep_short_of_40_ghz(tmp_path, monkeypatch, capsys):
    folder = rf_folder(tmp_path)
    lines = (folder / "rf.s2p").read_text().splitlines()
    (folder / "rf.s2p").write_text("\n".join(line for line in lines if not line.startswith("4.0e10")) + "\n")
    assert_post_fails(rf_post, folder, monkeypatch, capsys)


def test_noise_figure_is_referred_to_290_kelvin():
    density = 4 * 1.380649e-23 * 290 * 50
    assert rf_post.noise_figure_db(math.sqrt(3 * density)) == pytest.approx(10 * math.log10(4), abs=1e-9)
    with pytest.raises(BenchError):
        rf_post.noise_figure_db(0.0)


@pytest.mark.parametrize("s2p, noise, bypass", [
    (None, "bench_rf_noise.txt", "bench_rf_bypass.s2p"),
    ("bench_rf_garbled.s2p", "bench_rf_noise.txt", "bench_rf_bypass.s2p"),
    ("bench_rf.s2p", None, "bench_rf_bypass.s2p"),
    ("bench_rf.s2p", "bench_columns_garbled.txt", "bench_rf_bypass.s2p"),
    ("bench_rf.s2p", "bench_rf_noise.txt", None),
    ("bench_rf.s2p", "bench_rf_noise.txt", "bench_rf_garbled.s2p"),
])
def test_rf_post_refuses_missing_or_garbled_input(tmp_path, monkeypatch, capsys, s2p, noise, bypass):
    assert_post_fails(rf_post, rf_folder(tmp_path, s2p, noise, bypass), monkeypatch, capsys)


# IDD POST

IDD_CELLS = {name: (CASES / f"core_{name}.spice").read_text() for name in ("schematic", "extracted")}


def idd_run(folder, standby_tau=1e-6, standby_ua=4.0, standby_byp_ua=4.5, bypass_ua=7.0, bypass_tau=1e-6,
            stop=66e-6, cells=IDD_CELLS["extracted"]):
    # normal to 10 us, power-down from 10 us with byp rising at 34 us, iref off from 14 to 49 us,
    # and bypass once pd falls at 50 us
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    time = np.arange(0, stop + 1e-12, 10e-9)
    normal = time < 10e-6
    pd = (time >= 10e-6) & (time < 50e-6)
    byp = time >= 34e-6
    reference_on = (time < 14e-6) | (time >= 49e-6)
    standby = (np.where(byp, standby_byp_ua, standby_ua) * 1e-6
               + 5e-3 * np.exp(-np.clip(time - 10e-6, 0, None) / standby_tau))
    bypass = bypass_ua * 1e-6 + 3e-6 * np.exp(-np.clip(time - 50e-6, 0, None) / bypass_tau)
    write_wrdata(folder / "idd.txt", {
        "time": time,
        "i(vamm)": np.where(normal, 5e-3, np.where(pd, standby, bypass)),
        "i(viref_pin)": np.where(reference_on, 1e-4, 0),
        "v(iref)": np.where(normal, 1.1, 0.05),
        "l.xdut.xout.xlc.l1#branch": np.where(normal, 4.9e-3, 1e-9),
        "v(pd_drive)": np.where(pd, 1.8, 0),
        "v(byp_drive)": np.where(byp, 1.8, 0),
        "v(xdut.base)": np.where(normal, 0.76, 0.0),
        "v(xdut.emit)": np.where(normal, 0.003, 0.0),
        "v(xdut.xcore.mid)": np.where(normal, 0.66, 0.7),
        "v(xdut.coll)": np.where(normal, 1.76, 1.8),
        "v(xdut.xcore.vb2)": np.where(normal, 1.47, 1.1),
        "v(xdut.xcore.hs)": np.where(normal, 0.78, 0.0),
    })
    return folder


@pytest.mark.parametrize("kind", ["schematic", "extracted"])
def test_idd_post_averages_each_mode(tmp_path, monkeypatch, capsys, kind):
    found = run_post(idd_post, idd_run(tmp_path, cells=IDD_CELLS[kind]), monkeypatch, capsys)
    assert found["idd_ma"] == pytest.approx(5.0, rel=1e-6)
    assert found["ipd_ua"] == pytest.approx(4.5, rel=1e-4)
    assert found["byp_idd_ua"] == pytest.approx(7.0, rel=1e-4)
    assert found["iref_ua"] == pytest.approx(100.0, rel=1e-6)
    assert found["viref_v"] == pytest.approx(1.1, rel=1e-6)
    # Q1 holds 24 emitters and the reference 2 in both cases, so M is 12
    assert found["mirror_ratio"] == pytest.approx(4.9e-3 / (12 * 100e-6), rel=1e-6)


@pytest.mark.parametrize("standby_ua, standby_byp_ua, worst", [(4.0, 5.0, "high"), (5.0, 4.0, "low")])
def test_idd_post_takes_the_worse_power_down(tmp_path, monkeypatch, capsys, standby_ua, standby_byp_ua, worst):
    monkeypatch.setenv("SIGNOFF_DIR", str(idd_run(tmp_path, standby_ua=standby_ua, standby_byp_ua=standby_byp_ua)))
    main(idd_post.measure)
    out = capsys.readouterr().out
    found = figures(out)
    assert found["ipd_ua"] == pytest.approx(5.0, rel=1e-4)
    assert found["byp_idd_ua"] == pytest.approx(7.0, rel=1e-4)
    low, high = re.search(r"([\d.]+) uA with byp low, ([\d.]+) uA with byp high", out).groups()
    assert (float(low), float(high)) == pytest.approx((standby_ua, standby_byp_ua), abs=1e-3)
    assert f"worst with byp {worst}" in out


def test_idd_post_refuses_an_unsettled_power_down(tmp_path, monkeypatch, capsys):
    assert_post_fails(idd_post, idd_run(tmp_path, standby_tau=10e-6), monkeypatch, capsys)


def test_idd_post_refuses_an_unsettled_bypass(tmp_path, monkeypatch, capsys):
    assert_post_fails(idd_post, idd_run(tmp_path, bypass_tau=10e-6), monkeypatch, capsys)


def test_idd_post_refuses_a_run_that_ends_before_its_bypass_window(tmp_path, monkeypatch, capsys):
    # 4 us of bypass leaves the last 8 us straddling the pd fall
    assert_post_fails(idd_post, idd_run(tmp_path, stop=54e-6), monkeypatch, capsys)


def test_idd_post_refuses_iref_left_on_in_power_down(tmp_path, monkeypatch, capsys):
    idd_run(tmp_path)
    lines = (tmp_path / "idd.txt").read_text().splitlines()
    column = lines[0].split().index("i(viref_pin)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "1e-4"
    (tmp_path / "idd.txt").write_text("\n".join([lines[0], *(" ".join(row) for row in rows)]) + "\n")
    assert_post_fails(idd_post, tmp_path, monkeypatch, capsys)


def test_idd_post_refuses_a_missing_file(tmp_path, monkeypatch, capsys):
    assert_post_fails(idd_post, tmp_path, monkeypatch, capsys)


def test_idd_post_refuses_a_run_without_byp(tmp_path, monkeypatch, capsys):
    idd_run(tmp_path)
    text = (tmp_path / "idd.txt").read_text().replace("v(byp_drive)", "v(byp)")
    (tmp_path / "idd.txt").write_text(text)
    assert_post_fails(idd_post, tmp_path, monkeypatch, capsys)


def test_idd_post_refuses_a_garbled_file(tmp_path, monkeypatch, capsys):
    idd_run(tmp_path)
    lines = (tmp_path / "idd.txt").read_text().splitlines()
    lines[3000] = lines[3000].replace("e", "x", 1)
    (tmp_path / "idd.txt").write_text("\n".join(lines) + "\n")
    assert_post_fails(idd_post, tmp_path, monkeypatch, capsys)


def test_idd_post_refuses_a_run_without_its_cells(tmp_path, monkeypatch, capsys):
    assert_post_fails(idd_post, idd_run(tmp_path, cells=None), monkeypatch, capsys)


@pytest.mark.parametrize("kind, old, new", [
    ("schematic", "ref rb re", "ref ref re"),
    ("extracted", "iref xmirror_rb re", "iref net_3 re"),
])
def test_idd_post_refuses_cells_without_a_reference(tmp_path, monkeypatch, capsys, kind, old, new):
    assert_post_fails(idd_post, idd_run(tmp_path, cells=IDD_CELLS[kind].replace(old, new)), monkeypatch, capsys)


def test_idd_post_refuses_a_multiplier(tmp_path, monkeypatch, capsys):
    cells = IDD_CELLS["extracted"].replace("X19 iref xmirror_rb re vss npn13g2 nx=1", "X19 iref xmirror_rb re vss npn13g2 nx=1 m=2")
    assert_post_fails(idd_post, idd_run(tmp_path, cells=cells), monkeypatch, capsys)


# VCE POST

VCC = 1.95
DRIVE = 1.26  # switch drive, 0.65 of the supply


def vce_nodes(time, coll, hd, pd, supply=None, byp=None, mid=0.9, base=0.8, bypass=False, path=None, gate=None):
    """Every column of a vce run. bypass sets the switch drives of the mode, path is the swing of
    the switch channel nodes and gate the level of the series gates g1 and g2 (DRIVE in bypass)."""
    zero = np.zeros_like(time)
    path = zero if path is None else path
    on = np.full_like(time, DRIVE)
    gate = (on if bypass else zero) if gate is None else gate
    return {
        "time": time,
        "v(xdut.base)": np.broadcast_to(base, time.shape),
        "v(xdut.emit)": zero,
        "v(xdut.xcore.mid)": np.broadcast_to(mid, time.shape),
        "v(xdut.coll)": coll,
        "v(iref)": np.full_like(time, 1.0),
        "v(xdut.xcore.re)": zero,
        "v(xdut.xcore.hd)": hd,
        "v(xdut.xcore.hs)": np.full_like(time, 0.75),
        "v(xdut.xbypass.n1)": path,
        "v(xdut.xbypass.g1)": gate,
        "v(xdut.xbypass.mid)": 0.8 * path,
        "v(xdut.xbypass.g2)": gate,
        "v(xdut.xbypass.n2)": 0.6 * path,
        "v(xdut.xbypass.g3)": zero if bypass else on,
        "v(xdut.xshunt.g4)": on if bypass else zero,
        "v(xdut.xshunt.b4)": 0.05 * path,
        "v(xdut.xshunt.x)": 0.1 * path,
        "v(xdut.xshunt.g6)": on if bypass else zero,
        "v(xdut.swn)": zero if bypass else on,
        "v(vss)": zero,
        "v(vss_rf)": zero,
        "v(pd_drive)": pd,
        "v(byp_drive)": zero if byp is None else byp,
        "i(vamm)": np.full_like(time, 3e-3) if supply is None else supply,
        "l.xdut.xout.xlc.l1#branch": np.full_like(time, 3e-3),
    }


def pulse(time, at, width):
    return np.exp(-(((time - at) / width) ** 2))


def vce_point(**levels):
    time = np.zeros(1)
    columns = vce_nodes(time, np.full(1, 1.95), np.full(1, 1.16), np.full(1, levels.pop("pd")), **levels)
    columns.pop("time")
    columns["v(iref)"] = np.full(1, 0.03)
    columns["v(xdut.xcore.hs)"] = np.full(1, 0.02)
    return columns


def vce_run(folder, op_mid=0.97, ramp_peak_ma=5.0, ramp_asleep_coll=1.9, tone_coll=1.9, bypass_coll=1.85,
            bypass_gate=DRIVE, bypass_stack_ua=0.5, bypass_wake_ma=6.0, bypass_wake_mid=0.9, pd_tone_coll=1.9,
            pd_tone_base=0.1, pd_edge_base=0.3):
    # pd sequence: edges from 2 to 2.002 us and from 10 to 10.002 us, so each crossing falls 1 ns in
    time = np.arange(0, 14e-6 + 1e-12, 2e-9)
    pd = np.interp(time, [0, 2e-6, 2.002e-6, 10e-6, 10.002e-6, 14e-6], [0, 0, VCC, VCC, 0, 0])
    # 10 mA before pd rises, which the wake-up peak must not take, and 7 mA after pd falls
    supply = 3e-3 + 7e-3 * pulse(time, 1e-6, 50e-9) + 4e-3 * pulse(time, 10.3e-6, 50e-9)
    write_wrdata(folder / "vce_tran.txt", vce_nodes(time, 1.9 + 0.5 * pulse(time, 10.1e-6, 20e-9),
                                                    1.6 + 0.7 * pulse(time, 2.5e-6, 20e-9), pd, supply))

    # byp sequence on the same edges, with pd low: 8 mA before byp rises, which the wake peak from
    # bypass must not take, and Q1 peaking 200 ns after byp falls
    byp = pd
    supply = 3e-3 + 5e-3 * pulse(time, 1e-6, 50e-9) + (bypass_wake_ma - 3) * 1e-3 * pulse(time, 10.4e-6, 50e-9)
    mid = 0.9 + (bypass_wake_mid - 0.9) * pulse(time, 10.2e-6, 20e-9)
    write_wrdata(folder / "vce_byp_tran.txt", vce_nodes(time, 1.0 + mid, np.full_like(time, 1.6), np.zeros_like(time),
                                                        supply, byp=byp, mid=mid))

    # supply ramp: pd ramps with the supply over 10 us and falls at 14 us
    time = np.arange(0, 18e-6 + 1e-12, 2e-9)
    pd = np.interp(time, [0, 10e-6, 14e-6, 14.002e-6, 18e-6], [0, VCC, VCC, 0, 0])
    supply = 3e-3 * (time > 14e-6) + 12e-3 * pulse(time, 12e-6, 50e-9) + (ramp_peak_ma - 3) * 1e-3 * pulse(time, 14.3e-6, 50e-9)
    coll = 1.9 + (ramp_asleep_coll - 1.9) * pulse(time, 9e-6, 50e-9) + 0.4 * pulse(time, 16e-6, 50e-9)
    write_wrdata(folder / "vce_ramp.txt", vce_nodes(time, coll, np.full_like(time, 1.6), pd, supply))

    # tones, on an uneven grid
    time = np.sort(np.concatenate([np.arange(0, 30e-9 + 1e-15, 2e-12), np.arange(0.5e-12, 30e-9, 7e-12)]))
    carrier = np.sin(2 * np.pi * FREQUENCY * time)
    coll = 1.9 + (tone_coll - 1.9) * carrier ** 2
    write_wrdata(folder / "vce_tone.txt", vce_nodes(time, coll, np.full_like(time, 1.6), np.zeros_like(time)))
    # In bypass the base swings 20 mV about 5 mV, the series gates follow the channel, and Lc
    # carries 4 mA of the tone.
    coll = 1.85 + (bypass_coll - 1.85) * carrier ** 2
    columns = vce_nodes(time, coll, np.full_like(time, 1.6), np.zeros_like(time), byp=np.full_like(time, VCC),
                        mid=0.95, base=0.005 + 0.02 * carrier, bypass=True, path=0.28 * carrier,
                        gate=DRIVE + (bypass_gate - DRIVE) * carrier)
    columns["l.xdut.xout.xlc.l1#branch"] = bypass_stack_ua * 1e-6 + 4e-3 * np.cos(2 * np.pi * FREQUENCY * time)
    write_wrdata(folder / "vce_byp_tone.txt", columns)

    # In power-down the base swings by pd_tone_base about 20 mV, and Lc carries 1.5 uA under 1 mA of the tone.
    columns = vce_nodes(time, 1.9 + (pd_tone_coll - 1.9) * carrier ** 2, np.full_like(time, 0.0),
                        np.full_like(time, VCC), supply=np.full_like(time, 2e-6), mid=0.9,
                        base=0.02 + pd_tone_base * carrier, path=0.2 * carrier)
    columns["l.xdut.xout.xlc.l1#branch"] = 1.5e-6 + 1e-3 * np.cos(2 * np.pi * FREQUENCY * time)
    write_wrdata(folder / "vce_pd_tone.txt", columns)

    # pd edges in bypass: pd high from 0.1 to 0.6 us, and the base peaks 100 ns after pd falls
    time = np.arange(0, 1.2e-6 + 1e-12, 1e-9)
    pd = np.interp(time, [0, 0.1e-6, 0.101e-6, 0.6e-6, 0.601e-6, 1.2e-6], [0, 0, VCC, VCC, 0, 0])
    write_wrdata(folder / "vce_byp_pd_tone.txt",
                 vce_nodes(time, np.full_like(time, 1.85), np.zeros_like(time), pd, byp=np.full_like(time, VCC),
                           mid=0.95, base=0.01 + (pd_edge_base - 0.01) * pulse(time, 0.7e-6, 5e-9), bypass=True))

    write_wrdata(folder / "vce_op.txt", vce_point(pd=VCC, mid=op_mid, base=0.0))
    write_wrdata(folder / "vce_op_byp.txt", vce_point(pd=VCC, byp=VCC, mid=0.96, base=0.0))
    point = vce_point(pd=0.0, byp=VCC, mid=0.95, base=0.0, bypass=True)
    point["l.xdut.xout.xlc.l1#branch"] = np.full(1, 2e-10)
    write_wrdata(folder / "vce_byp_op.txt", point)
    return folder


def vce_figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    main(vce_post.measure)
    out = capsys.readouterr().out
    return figures(out), out


def edit_column(path, column, rows, value):
    text = path.read_text().splitlines()
    index = text[0].split().index(column)
    table = [line.split() for line in text[1:]]
    for row in table[rows]:
        row[index] = value
    path.write_text("\n".join([text[0], *(" ".join(row) for row in table)]) + "\n")


def test_vce_post_finds_the_edge_peaks(tmp_path, monkeypatch, capsys):
    found, out = vce_figures(vce_run(tmp_path), monkeypatch, capsys)
    assert found["vce_max_v"] == pytest.approx(1.5, abs=1e-4)
    assert found["vlv_max_v"] == pytest.approx(1.55, abs=1e-4)
    assert "Q2 (coll - mid) at 10.1000 us in the pd sequence, 99.0 ns after pd falls" in out
    assert "helper Vds (hd - hs) at 2.5000 us in the pd sequence, 499.0 ns after pd rises" in out


@pytest.mark.parametrize("ramp_peak_ma, bypass_wake_ma, expected, case", [
    (5.0, 6.0, 7.0, "in the pd sequence"),
    (9.0, 6.0, 9.0, "in the supply ramp"),
    (5.0, 8.5, 8.5, "in the byp sequence"),
])
def test_vce_post_takes_the_wake_peak_after_pd_or_byp_falls(tmp_path, monkeypatch, capsys, ramp_peak_ma,
                                                             bypass_wake_ma, expected, case):
    # the 12 mA inrush during the ramp comes before its pd falls, and the 8 mA of the byp
    # sequence before byp rises, so neither ever counts
    found, out = vce_figures(vce_run(tmp_path, ramp_peak_ma=ramp_peak_ma, bypass_wake_ma=bypass_wake_ma),
                             monkeypatch, capsys)
    assert found["wake_peak_ma"] == pytest.approx(expected, rel=1e-3)
    assert found["byp_wake_peak_ma"] == pytest.approx(bypass_wake_ma, rel=1e-3)
    assert f"worst of wake_peak_ma: {expected:.4f} mA {case}" in out


def test_vce_post_counts_the_power_down_operating_point(tmp_path, monkeypatch, capsys):
    found, out = vce_figures(vce_run(tmp_path, op_mid=1.7), monkeypatch, capsys)
    assert found["vce_max_v"] == pytest.approx(1.7, abs=1e-9)
    assert found["vce_pd_v"] == pytest.approx(1.7, abs=1e-9)
    assert "Q1 (mid - emit) in the power-down operating point" in out


@pytest.mark.parametrize("ramp_asleep_coll, expected_pd", [(2.5, 1.6), (1.9, 1.0)])
def test_vce_post_counts_the_ramp_before_wake_as_power_down(tmp_path, monkeypatch, capsys, ramp_asleep_coll, expected_pd):
    # the ramp's Q2 reaches 1.4 V only after its pd falls, which vce_pd_v must leave out
    found, _ = vce_figures(vce_run(tmp_path, ramp_asleep_coll=ramp_asleep_coll), monkeypatch, capsys)
    assert found["vce_pd_v"] == pytest.approx(expected_pd, abs=1e-4)
    assert found["vce_ramp_v"] == pytest.approx(max(1.4, ramp_asleep_coll - 0.9), abs=1e-4)


@pytest.mark.parametrize("tone_coll, expected", [(2.6, 1.7), (2.3, 1.5)])
def test_vce_post_takes_the_tone(tmp_path, monkeypatch, capsys, tone_coll, expected):
    found, out = vce_figures(vce_run(tmp_path, tone_coll=tone_coll), monkeypatch, capsys)
    assert found["vce_tone_v"] == pytest.approx(tone_coll - 0.9, abs=1e-3)
    assert found["vce_max_v"] == pytest.approx(expected, abs=1e-3)
    assert ("with the -25 dBm tone" in out.splitlines()[0]) == (tone_coll > 2.4)


@pytest.mark.parametrize("bypass_coll, ramp_asleep_coll, expected_max, expected_pd, case", [
    (2.75, 1.9, 1.8, 1.8, "with the 0 dBm tone in bypass"),
    (2.15, 2.5, 1.6, 1.6, "in the supply ramp"),
])
def test_vce_post_takes_the_worse_of_bypass_and_normal(tmp_path, monkeypatch, capsys, bypass_coll, ramp_asleep_coll,
                                                      expected_max, expected_pd, case):
    found, out = vce_figures(vce_run(tmp_path, bypass_coll=bypass_coll, ramp_asleep_coll=ramp_asleep_coll),
                             monkeypatch, capsys)
    assert found["byp_vce_tone_v"] == pytest.approx(bypass_coll - 0.95, abs=1e-3)
    assert found["vce_max_v"] == pytest.approx(expected_max, abs=1e-3)
    assert found["vce_pd_v"] == pytest.approx(expected_pd, abs=1e-3)
    assert f"worst of vce_pd_v: {expected_pd:.4f} V on Q2 (coll - mid) {case}" in out


@pytest.mark.parametrize("bypass_gate, expected, device", [
    # g2 peaks at 1.75 V as n2, 0.6 of the 0.28 V channel swing, peaks with it
    (1.75, 1.75 - 0.6 * 0.28, "bypass S2 Vgs (g2 - n2)"),
    (1.5, 1.55, "helper Vds (hd - hs)"),
])
def test_vce_post_takes_the_worse_lv_device_of_bypass_and_normal(tmp_path, monkeypatch, capsys, bypass_gate,
                                                                 expected, device):
    found, out = vce_figures(vce_run(tmp_path, bypass_gate=bypass_gate), monkeypatch, capsys)
    assert found["vlv_max_v"] == pytest.approx(expected, abs=1e-3)
    assert f"worst of vlv_max_v: {expected:.4f} V on {device}" in out
    assert f"no row: {bypass_gate:.4f} V on bypass S1 Vgb (g1 - vss)" in out


def test_vce_post_takes_each_switch_on_its_own_terminals(tmp_path, monkeypatch, capsys):
    # a 0.5 V dip on n2 alone, under g2 at the drive level, is S2's Vgs and no other device's
    vce_run(tmp_path)
    edit_column(tmp_path / "vce_byp_tone.txt", "v(xdut.xbypass.n2)", slice(5000, 5001), "-0.5")
    found, out = vce_figures(tmp_path, monkeypatch, capsys)
    assert found["vlv_max_v"] == pytest.approx(DRIVE + 0.5, abs=1e-9)
    assert "on bypass S2 Vgs (g2 - n2)" in out.splitlines()[1]


def test_vce_post_byp_sequence_peak_is_timed_from_byp(tmp_path, monkeypatch, capsys):
    found, out = vce_figures(vce_run(tmp_path, bypass_wake_mid=1.65), monkeypatch, capsys)
    assert found["vce_max_v"] == pytest.approx(1.65, abs=1e-4)
    assert "Q1 (mid - emit) at 10.2000 us in the byp sequence, 199.0 ns after byp falls" in out


def test_vce_post_takes_the_bypass_tone(tmp_path, monkeypatch, capsys):
    found, out = vce_figures(vce_run(tmp_path, bypass_stack_ua=0.5), monkeypatch, capsys)
    # base peaks at 25 mV, emitter at 0 V
    assert found["byp_vbe_peak_v"] == pytest.approx(0.025, abs=1e-5)
    # 0.5 uA of DC under 4 mA of the tone
    assert found["byp_stack_ua"] == pytest.approx(0.5, abs=0.005)
    assert "0.0002 uA at the operating point" in out


def test_vce_post_takes_a_negative_stack_current(tmp_path, monkeypatch, capsys):
    found, _ = vce_figures(vce_run(tmp_path, bypass_stack_ua=-2.0), monkeypatch, capsys)
    assert found["byp_stack_ua"] == pytest.approx(-2.0, abs=0.005)


@pytest.mark.parametrize("pd_tone_base, pd_edge_base", [(0.1, 0.3), (0.35, 0.2)])
def test_vce_post_takes_the_power_down_tone_and_pd_edges(tmp_path, monkeypatch, capsys, pd_tone_base, pd_edge_base):
    found, out = vce_figures(vce_run(tmp_path, pd_tone_base=pd_tone_base, pd_edge_base=pd_edge_base),
                             monkeypatch, capsys)
    assert found["pd_vbe_peak_v"] == pytest.approx(0.02 + pd_tone_base, abs=1e-4)
    assert found["byp_pd_vbe_peak_v"] == pytest.approx(pd_edge_base, abs=1e-4)
    # 1.5 uA of DC under 1 mA of the tone, and 2 uA of supply
    assert found["pd_stack_ua"] == pytest.approx(1.5, abs=0.005)
    assert found["pd_tone_supply_ua"] == pytest.approx(2.0, abs=1e-6)
    assert "peak {:.4f} V at 0.7000 us with the 0 dBm tone across pd edges in bypass, 99.5 ns after pd falls".format(pd_edge_base) in out


@pytest.mark.parametrize("pd_tone_coll, bypass_coll, expected, case", [
    (2.6, 2.5, 1.7, "with the 0 dBm tone in power-down"),
    (2.5, 2.75, 1.8, "with the 0 dBm tone in bypass"),
])
def test_vce_post_counts_the_power_down_tone_as_stack_off(tmp_path, monkeypatch, capsys, pd_tone_coll, bypass_coll,
                                                           expected, case):
    found, out = vce_figures(vce_run(tmp_path, pd_tone_coll=pd_tone_coll, bypass_coll=bypass_coll), monkeypatch, capsys)
    assert found["vce_pd_v"] == pytest.approx(expected, abs=1e-3)
    assert f"worst of vce_pd_v: {expected:.4f} V on Q2 (coll - mid) {case}" in out


@pytest.mark.parametrize("missing", ["vce_op.txt", "vce_op_byp.txt", "vce_byp_op.txt", "vce_ramp.txt", "vce_tone.txt",
                                     "vce_byp_tone.txt", "vce_tran.txt", "vce_byp_tran.txt", "vce_pd_tone.txt",
                                     "vce_byp_pd_tone.txt"])
def test_vce_post_refuses_a_missing_run(tmp_path, monkeypatch, capsys, missing):
    vce_run(tmp_path)
    (tmp_path / missing).unlink()
    assert_post_fails(vce_post, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("run, column, value", [
    ("vce_tone.txt", "v(pd_drive)", "1.95"),
    ("vce_tone.txt", "v(byp_drive)", "1.95"),
    ("vce_byp_tone.txt", "v(byp_drive)", "0"),
    ("vce_byp_tone.txt", "v(pd_drive)", "1.95"),
    ("vce_byp_op.txt", "v(byp_drive)", "0"),
    ("vce_byp_op.txt", "v(pd_drive)", "1.95"),
    ("vce_op_byp.txt", "v(byp_drive)", "0"),
    ("vce_op.txt", "v(byp_drive)", "1.95"),
    ("vce_byp_tran.txt", "v(pd_drive)", "1.95"),
    ("vce_tran.txt", "v(byp_drive)", "1.95"),
    ("vce_pd_tone.txt", "v(pd_drive)", "0"),
    ("vce_pd_tone.txt", "v(byp_drive)", "1.95"),
    ("vce_byp_pd_tone.txt", "v(byp_drive)", "0"),
])
def test_vce_post_refuses_a_run_in_the_wrong_mode(tmp_path, monkeypatch, capsys, run, column, value):
    vce_run(tmp_path)
    edit_column(tmp_path / run, column, slice(None), value)
    assert_post_fails(vce_post, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("run, column", [("vce_tran.txt", "v(pd_drive)"), ("vce_ramp.txt", "v(pd_drive)"),
                                         ("vce_byp_tran.txt", "v(byp_drive)")])
def test_vce_post_refuses_a_drive_that_rises_again(tmp_path, monkeypatch, capsys, run, column):
    vce_run(tmp_path)
    edit_column(tmp_path / run, column, slice(-100, None), "1.95")
    assert_post_fails(vce_post, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("run", ["vce_byp_tone.txt", "vce_byp_op.txt"])
def test_vce_post_refuses_a_run_without_a_switch_node(tmp_path, monkeypatch, capsys, run):
    vce_run(tmp_path)
    text = (tmp_path / run).read_text().replace("v(xdut.xbypass.g1)", "v(xdut.xbypass.g9)")
    (tmp_path / run).write_text(text)
    assert_post_fails(vce_post, tmp_path, monkeypatch, capsys)


def test_vce_post_refuses_a_garbled_bypass_tone(tmp_path, monkeypatch, capsys):
    vce_run(tmp_path)
    edit_column(tmp_path / "vce_byp_tone.txt", "v(xdut.base)", slice(100, 101), "0.0x1")
    assert_post_fails(vce_post, tmp_path, monkeypatch, capsys)


def test_vce_post_refuses_a_bypass_tone_too_short_for_the_stack_current(tmp_path, monkeypatch, capsys):
    vce_run(tmp_path)
    lines = (tmp_path / "vce_byp_tone.txt").read_text().splitlines()
    (tmp_path / "vce_byp_tone.txt").write_text("\n".join(lines[:len(lines) // 4]) + "\n")
    assert_post_fails(vce_post, tmp_path, monkeypatch, capsys)


# TRAN POST

def tran_columns(time, fall, envelope, pin_excess=0.0):
    source = math.sqrt(8 * 50 * 1e-7)
    high = 1.8 if fall is not None else 0.0
    fall = fall if fall is not None else 0.0
    return {
        "time": time,
        "v(rf_source)": source * np.sin(2 * np.pi * FREQUENCY * time),
        "v(rf_out)": envelope * source * np.sin(2 * np.pi * FREQUENCY * time + 1.0),
        "v(pd_drive)": np.interp(time, [0, fall, fall + 1e-9, time[-1]], [high, high, 0, 0]),
        "i(viref_source)": np.full(time.size, 1e-4),
        "i(viref_pin)": np.full(time.size, 1e-4 + pin_excess),
    }


def tran_run(folder, tau, pin_excess=0.0, reference_gain=5.0, reference_creep=0.0):
    # 12 points a period: the wake run for 1.2 us, with pd falling at 0.1 us and the tone growing to
    # 20 dB, and the reference run for 0.15 us at reference_gain (5 is 20 dB) times a creep to its end
    period = 1 / FREQUENCY
    time = np.arange(0, 1.2e-6, period / 12)
    fall = 0.1e-6
    envelope = 5 * np.maximum(1 - np.exp(-np.clip(time - fall - 0.5e-9, 0, None) / tau), 1e-3)
    write_wrdata(folder / "tran.txt", tran_columns(time, fall, envelope, pin_excess))
    awake = np.arange(0, 0.15e-6, period / 12)
    write_wrdata(folder / "tran_awake.txt",
                 tran_columns(awake, None, reference_gain * (1 + reference_creep * awake / awake[-1])))
    return folder


def test_tran_post_gain_and_wake(tmp_path, monkeypatch, capsys):
    found = run_post(tran_post, tran_run(tmp_path, 0.1e-6), monkeypatch, capsys)
    assert found["gain_db"] == pytest.approx(20, abs=0.01)
    expected = 0.1 * math.log(1 / (1 - 10 ** (-0.5 / 20)))
    assert found["wake_us"] == pytest.approx(expected, abs=0.01)


def test_tran_post_wakes_to_the_reference(tmp_path, monkeypatch, capsys):
    # a reference 0.09 dB above the wake run's end: the wake is the time to within 0.5 dB of it,
    # 0.41 dB short of the end, and the gain is the wake run's own
    found = run_post(tran_post, tran_run(tmp_path, 0.1e-6, reference_gain=5 * 10 ** (0.09 / 20)), monkeypatch, capsys)
    assert found["gain_db"] == pytest.approx(20, abs=0.01)
    expected = 0.1 * math.log(1 / (1 - 10 ** (-0.41 / 20)))
    assert found["wake_us"] == pytest.approx(expected, abs=0.01)


def test_tran_post_refuses_a_run_that_has_not_settled(tmp_path, monkeypatch, capsys):
    assert_post_fails(tran_post, tran_run(tmp_path, 1e-6), monkeypatch, capsys)


@pytest.mark.parametrize("apart_db", [0.15, -0.15])
def test_tran_post_refuses_a_run_that_ends_away_from_the_reference(tmp_path, monkeypatch, capsys, apart_db):
    run = tran_run(tmp_path, 0.1e-6, reference_gain=5 * 10 ** (apart_db / 20))
    assert_post_fails(tran_post, run, monkeypatch, capsys, match=f"{-apart_db:+.3f} dB from the reference")


def test_tran_post_refuses_a_reference_that_creeps_by_a_hundredth_of_a_db(tmp_path, monkeypatch, capsys):
    # 0.22 % over the reference run is about 0.019 dB, 0.012 dB of it in the last 100 ns
    run = tran_run(tmp_path, 0.1e-6, reference_creep=0.0022)
    assert_post_fails(tran_post, run, monkeypatch, capsys, match="reference gain still moves by 0.01")


def test_tran_post_refuses_a_reference_run_too_short_for_its_window(tmp_path, monkeypatch, capsys):
    run = tran_run(tmp_path, 0.1e-6)
    lines = (run / "tran_awake.txt").read_text().splitlines()
    # 0.11 us of the 0.15 us run: the last 100 ns would begin 10 ns in, as the tank fills
    (run / "tran_awake.txt").write_text("\n".join(lines[:1 + int(0.11e-6 * FREQUENCY * 12)]) + "\n")
    assert_post_fails(tran_post, run, monkeypatch, capsys, match="reference run is too short")


def test_tran_post_refuses_a_reference_with_pd_high(tmp_path, monkeypatch, capsys):
    run = tran_run(tmp_path, 0.1e-6)
    lines = (run / "tran.txt").read_text()
    (run / "tran_awake.txt").write_text(lines)
    assert_post_fails(tran_post, run, monkeypatch, capsys, match="reference run, which must hold it low")


@pytest.mark.parametrize("excess", [4.5e-6, -4.5e-6])
def test_tran_post_refuses_a_pin_fed_beside_the_source(tmp_path, monkeypatch, capsys, excess):
    # 100 kohm from a 1.65 V board to a pin at 1.2 V adds 4.5 uA
    assert_post_fails(tran_post, tran_run(tmp_path, 0.1e-6, pin_excess=excess), monkeypatch, capsys,
                      match=f"iref pin takes {excess * 1e6:+.3f} uA")


def test_tran_post_refuses_a_missing_reference(tmp_path, monkeypatch, capsys):
    run = tran_run(tmp_path, 0.1e-6)
    (run / "tran_awake.txt").unlink()
    assert_post_fails(tran_post, run, monkeypatch, capsys, match="tran_awake.txt is missing")


def test_tran_post_refuses_a_missing_file(tmp_path, monkeypatch, capsys):
    assert_post_fails(tran_post, tmp_path, monkeypatch, capsys)
