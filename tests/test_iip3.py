import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import iip3  # noqa: E402
from measure import BenchError  # noqa: E402
from spice_run import Setting  # noqa: E402
from caelum.netlist import NetlistError  # noqa: E402

F1 = iip3.LOWER * iip3.BASE_HZ
F2 = iip3.UPPER * iip3.BASE_HZ
IM3_LOWER = iip3.IM3_LOWER * iip3.BASE_HZ
IM3_UPPER = iip3.IM3_UPPER * iip3.BASE_HZ
START, STOP = 5e-9, 25e-9


def uneven_time(stop=30e-9, step=2e-12, seed=1):
    """A time axis of about step, each inner point moved by up to 15 % of it, as ngspice's steps vary."""
    time = np.arange(0, stop + step / 2, step)
    time[1:-1] += 0.3 * step * np.random.default_rng(seed).uniform(-0.5, 0.5, len(time) - 2)
    return time


def tones(time, amplitudes):
    """Sum of cosines, amplitudes by frequency, with a phase of its own each."""
    return sum(amplitude * np.cos(2 * np.pi * frequency * time + 0.1 * index)
               for index, (frequency, amplitude) in enumerate(amplitudes.items()))


def source(time, pin_dbm):
    return tones(time, {F1: iip3.peak_volts(pin_dbm), F2: iip3.peak_volts(pin_dbm)})


def power_dbm(peak, divisor):
    return 10 * math.log10(peak ** 2 / divisor / 1e-3)


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([np.atleast_1d(columns[name]) for name in names])
    np.savetxt(path, table, fmt="%.12e", header=" ".join(names), comments=" ")


# A CUBIC WITH A KNOWN INTERCEPT
# y = a1 x + a3 x^3 on x, half the source voltage as a matched input sees it. Two tones of peak A
# give a1 A + 9/4 a3 A^3 at each tone and 3/4 |a3| A^3 at each IM3 product, and the textbook
# intercept is at A^2 = 4/3 |a1 / a3|, which is -3 dBm available here.

A1 = 5.0
INTERCEPT_DBM = -3.0
A3 = -A1 * 4 / (3 * 2 * 50 * 1e-3 * 10 ** (INTERCEPT_DBM / 10))


def cubic_level(pin_dbm, a3=A3):
    time = uneven_time()
    drive = source(time, pin_dbm)
    x = drive / 2
    return iip3.level_powers(time, drive, A1 * x + a3 * x ** 3, START, STOP)


def test_cubic_reads_its_tones_and_products():
    level = cubic_level(-30)
    amplitude = iip3.peak_volts(-30) / 2
    assert level.pin_dbm == pytest.approx(-30, abs=1e-4)
    fundamental = power_dbm(A1 * amplitude + 9 / 4 * A3 * amplitude ** 3, 100)
    im3 = power_dbm(3 / 4 * abs(A3) * amplitude ** 3, 100)
    assert level.fundamental_dbm == pytest.approx((fundamental, fundamental), abs=1e-4)
    assert level.im3_dbm == pytest.approx((im3, im3), abs=1e-3)
    assert level.floor_dbm < im3 - 60


@pytest.mark.parametrize("a3", [A3, -A3])
def test_cubic_gives_its_intercept(a3):
    figures, _ = iip3.intercept([cubic_level(-40, a3), cubic_level(-30, a3)])
    amplitude = iip3.peak_volts(-30) / 2
    ratio = abs(A1 + 9 / 4 * a3 * amplitude ** 2) / (3 / 4 * abs(a3) * amplitude ** 2)
    assert figures["iip3_dbm"] == pytest.approx(-30 + 10 * math.log10(ratio), abs=2e-3)
    assert figures["iip3_dbm"] == pytest.approx(INTERCEPT_DBM, abs=0.05)
    assert figures["slope_im3"] == pytest.approx(3, abs=2e-3)
    assert figures["im3_dbc"] == pytest.approx(-20 * math.log10(ratio), abs=2e-3)


# THE WORSE SIDE

def product_level(pin_dbm, lower, upper, fundamentals=(0.1, 0.1), order=3, extra=None):
    """A level whose output holds the tones and products given as amplitudes at -40 dBm, the products rising as the order."""
    gain = 10 ** ((pin_dbm + 40) / 20)
    time = uneven_time()
    amplitudes = {F1: fundamentals[0] * gain, F2: fundamentals[1] * gain,
                  IM3_LOWER: lower * gain ** order, IM3_UPPER: upper * gain ** order, **(extra or {})}
    return iip3.level_powers(time, source(time, pin_dbm), tones(time, amplitudes), START, STOP)


@pytest.mark.parametrize("lower, upper, side", [(2e-5, 1e-5, "lower"), (1e-5, 2e-5, "upper")])
def test_the_larger_product_sets_the_intercept(lower, upper, side):
    figures, found = iip3.intercept([product_level(-40, lower, upper), product_level(-30, lower, upper)])
    assert found == side
    # 0.1 V against 2e-5 V is 73.98 dB at -40 dBm, and 53.98 dB at -30 dBm
    assert figures["iip3_dbm"] == pytest.approx(-30 + 53.9794 / 2, abs=1e-3)
    assert figures["im3_dbc"] == pytest.approx(-53.9794, abs=1e-3)


def test_each_product_is_taken_against_its_own_tone():
    # equal products, but f2 is 2 dB weaker, so the 2f2-f1 side has the lower intercept
    levels = [product_level(pin, 1e-5, 1e-5, fundamentals=(0.1, 0.1 * 10 ** (-2 / 20))) for pin in (-40, -30)]
    figures, side = iip3.intercept(levels)
    assert side == "upper"
    assert figures["iip3_dbm"] == pytest.approx(-30 + (60 - 2) / 2, abs=1e-3)


def test_levels_given_in_any_order_give_the_same_answer():
    levels = [product_level(pin, 2e-5, 1e-5) for pin in (-40, -30)]
    assert iip3.intercept(levels) == iip3.intercept(levels[::-1])


# INVALID EXTRAPOLATION

@pytest.mark.parametrize("order", [2.0, 2.6, 3.4])
def test_a_slope_outside_the_range_fails(order):
    levels = [product_level(pin, 1e-5, 1e-5, order=order) for pin in (-40, -30)]
    with pytest.raises(BenchError, match="extrapolated"):
        iip3.intercept(levels)


@pytest.mark.parametrize("order", [2.8, 3.2])
def test_a_slope_inside_the_range_passes(order):
    figures, _ = iip3.intercept([product_level(pin, 1e-5, 1e-5, order=order) for pin in (-40, -30)])
    assert figures["slope_im3"] == pytest.approx(order, abs=1e-3)


def test_a_floor_near_the_product_fails():
    # a spur on the empty 5.8 GHz bin 10 dB under the IM3 at the lower level
    low = product_level(-40, 1e-5, 1e-5, extra={58 * iip3.BASE_HZ: 1e-5 * 10 ** (-10 / 20)})
    with pytest.raises(BenchError, match="floor"):
        iip3.intercept([low, product_level(-30, 1e-5, 1e-5)])


def test_one_level_or_close_levels_fail():
    with pytest.raises(BenchError, match="two levels"):
        iip3.intercept([product_level(-30, 1e-5, 1e-5)])
    with pytest.raises(BenchError, match="two levels"):
        iip3.intercept([product_level(-31, 1e-5, 1e-5), product_level(-30, 1e-5, 1e-5)])


# WINDOW

@pytest.mark.parametrize("start, stop, message", [
    (5e-9, 30e-9, "whole number"),  # 2.5 periods
    (5e-9, 25.3e-9, "whole number"),
    (5e-9, 15e-9, "fewer than"),  # 1 period
    (15e-9, 35e-9, "not inside"),  # past the end of the run
])
def test_a_bad_window_fails(start, stop, message):
    time = uneven_time()
    with pytest.raises(BenchError, match=message):
        iip3.phasors(time, source(time, -30), start, stop, (iip3.LOWER,))


def test_a_coarse_run_fails():
    time = uneven_time(step=20e-12)
    with pytest.raises(BenchError, match="too coarse"):
        iip3.phasors(time, source(time, -30), START, STOP, (iip3.LOWER,))


def test_a_strong_tone_stays_off_the_next_bins():
    time = uneven_time()
    read = iip3.phasors(time, tones(time, {F1: 1.0}), START, STOP, (iip3.LOWER - 1, iip3.LOWER, iip3.LOWER + 1))
    assert abs(read[iip3.LOWER]) == pytest.approx(1.0, abs=1e-6)
    assert abs(read[iip3.LOWER - 1]) < 1e-8
    assert abs(read[iip3.LOWER + 1]) < 1e-8


# WAVEFORM FILES

def written_level(path, time, pin_dbm=-30):
    write_wrdata(path, {"time": time, "v(rf_source)": source(time, pin_dbm), "v(rf_out)": 0.1 * source(time, pin_dbm)
                        + tones(time, {IM3_LOWER: 1e-5, IM3_UPPER: 1e-5})})
    return path


def test_a_written_run_is_read(tmp_path):
    step = 2e-12
    level = iip3.read_level(written_level(tmp_path / "level.txt", np.arange(0, 30e-9 + step / 2, step)), START, STOP, step)
    assert level.pin_dbm == pytest.approx(-30, abs=1e-4)
    assert level.im3_dbm[0] == pytest.approx(power_dbm(1e-5, 100), abs=1e-3)


def test_a_cut_step_in_the_window_fails(tmp_path):
    step = 2e-12
    time = np.arange(0, 30e-9 + step / 2, step)
    time = np.sort(np.append(time, 10e-9 + 0.5 * step))
    with pytest.raises(BenchError, match="cut"):
        iip3.read_level(written_level(tmp_path / "level.txt", time), START, STOP, step)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        iip3.read_level(tmp_path / "level.txt", START, STOP, 2e-12)


def test_a_garbled_run_fails():
    with pytest.raises(BenchError, match="text"):
        iip3.read_level(CASES / "iip3_garbled.txt", START, STOP, 2e-12)


def test_a_run_without_the_output_fails(tmp_path):
    time = np.arange(0, 30e-9, 2e-12)
    write_wrdata(tmp_path / "level.txt", {"time": time, "v(rf_source)": source(time, -30)})
    with pytest.raises(BenchError, match="no column v\\(rf_out\\)"):
        iip3.read_level(tmp_path / "level.txt", START, STOP, 2e-12)


def test_a_run_without_tones_fails(tmp_path):
    time = np.arange(0, 30e-9, 2e-12)
    write_wrdata(tmp_path / "level.txt", {"time": time, "v(rf_source)": 0 * time, "v(rf_out)": 0 * time})
    with pytest.raises(BenchError, match="no tone"):
        iip3.read_level(tmp_path / "level.txt", START, STOP, 2e-12)


# DECK AND SCHEMATIC

def test_the_deck_simulates_the_schematic_at_both_levels(tmp_path):
    where = Setting(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    body, start, stop = iip3.deck_body(where, iip3.Settings())
    text = "\n".join(body)
    assert f".include {ROOT / 'circuit/lna_core.spice'}" in body
    assert f".include {ROOT / 'circuit/bypass_switch.spice'}" in body
    assert f".include {ROOT / 'circuit/stack_shunts.spice'}" in body
    assert "cells.spice" not in text
    assert "set num_threads=1" in body
    assert iip3.peak_volts(-40) == pytest.approx(6.3246e-3, rel=1e-4)
    assert f".param tone_peak = {iip3.peak_volts(iip3.LEVELS_DBM[0]):.9e}" in body
    assert f"alterparam tone_peak = {iip3.peak_volts(iip3.LEVELS_DBM[1]):.9e}" in body
    assert (stop - start) * iip3.BASE_HZ == pytest.approx(iip3.Settings().periods)
    assert text.count("\ntran ") == len(iip3.LEVELS_DBM)


def test_the_schematic_matches_itself():
    texts = iip3.schematic_texts()
    assert {"lna_core.spice", "cascode_stage.spice", "input_device.spice", "bias_mirror.spice"} <= set(texts)
    ports, q1_emitters, reference_emitters = iip3.check_core("\n".join(texts.values()))
    assert ports == ("base", "emit", "coll", "vcc", "vss", "vss_rf", "q2_return", "iref", "pd")
    assert q1_emitters > reference_emitters > 0


def test_a_core_without_its_rf_ground_fails():
    texts = iip3.schematic_texts()
    configured = texts["lna_core.spice"].replace("vcc vss vss_rf q2_return iref pd", "vcc vss iref pd", 1)
    assert configured != texts["lna_core.spice"]
    texts["lna_core.spice"] = configured
    with pytest.raises(NetlistError, match="not be this circuit"):
        iip3.check_core("\n".join(texts.values()))


def test_a_core_with_other_emitters_fails():
    texts = iip3.schematic_texts()
    assert "npn13G2 Nx=10\n" in texts["input_device.spice"]
    texts["input_device.spice"] = texts["input_device.spice"].replace("npn13G2 Nx=10\n", "npn13G2 Nx=9\n", 1)
    with pytest.raises(NetlistError, match="not be this circuit"):
        iip3.check_core("\n".join(texts.values()))


# BYPASS

import bypass_iip3  # noqa: E402

BYPASS_LEVELS = bypass_iip3.BYPASS.levels_dbm


def test_the_bypass_bench_holds_byp_high_at_its_own_levels(tmp_path):
    where = Setting(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    body, _, _ = iip3.deck_body(where, bypass_iip3.BYPASS)
    high_gain, _, _ = iip3.deck_body(where, iip3.Settings())
    assert BYPASS_LEVELS == (-20.0, -10.0)
    assert "vbyp byp_drive 0 {vdd}" in body and "vbyp byp_drive 0 0" not in body
    assert "vbyp byp_drive 0 0" in high_gain and "vbyp byp_drive 0 {vdd}" not in high_gain
    assert "vpd pd_drive 0 0" in body
    assert f".param tone_peak = {iip3.peak_volts(-20):.9e}" in body
    assert f"alterparam tone_peak = {iip3.peak_volts(-10):.9e}" in body
    assert "\n".join(body).count("\ntran ") == 2


def faked_run(pin_written, intercept_dbm, decks):
    """An ngspice stand-in that writes each level's run as the cubic with a known intercept would give it."""
    a3 = -A1 * 4 / (3 * 2 * 50 * 1e-3 * 10 ** (intercept_dbm / 10))

    def run(folder, name, body):
        decks.append(body)
        settings = bypass_iip3.BYPASS
        saved = settings.settle - 0.1e-9
        time = saved + settings.step * np.arange(round((settings.periods / iip3.BASE_HZ + 0.2e-9) / settings.step) + 1)
        for index, pin_dbm in enumerate(pin_written):
            drive = source(time, pin_dbm)
            x = drive / 2
            write_wrdata(folder / f"iip3_level{index}.txt", {"time": time, "v(rf_source)": drive, "v(rf_out)": A1 * x + a3 * x ** 3})
        return ""
    return run


def schematic_setting(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(iip3.schematic_texts().values()))
    return Setting(tmp_path, tmp_path / "header.spice", netlist)


def test_the_bypass_bench_reports_its_intercept(tmp_path, monkeypatch, capsys):
    decks = []
    monkeypatch.setattr(iip3, "run", faked_run(BYPASS_LEVELS, 29.0, decks))
    monkeypatch.setattr(bypass_iip3, "setting", lambda: schematic_setting(tmp_path))
    bypass_iip3.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert "vbyp byp_drive 0 {vdd}" in decks[0]
    assert float(printed["iip3_dbm"]) == pytest.approx(29.0, abs=0.05)
    assert float(printed["slope_im3"]) == pytest.approx(3.0, abs=0.01)
    assert float(printed["im3_dbc"]) == pytest.approx(2 * (-10 - 29.0), abs=0.1)
    assert float(printed["floor_margin_db"]) > iip3.FLOOR_MARGIN_DB


def test_the_bypass_bench_refuses_runs_at_other_levels(tmp_path, monkeypatch):
    monkeypatch.setattr(iip3, "run", faked_run(iip3.LEVELS_DBM, 29.0, []))
    with pytest.raises(BenchError, match="delivers"):
        iip3.two_tone(schematic_setting(tmp_path), bypass_iip3.BYPASS)


@pytest.mark.parametrize("order", [2.0, 2.6, 3.4])
def test_a_bypass_slope_outside_the_range_fails(order):
    levels = [product_level(pin, 1e-7, 1e-7, order=order) for pin in BYPASS_LEVELS]
    with pytest.raises(BenchError, match="extrapolated"):
        iip3.intercept(levels)


@pytest.mark.parametrize("below_db, fails", [(10, True), (20, False)])
def test_a_floor_near_the_bypass_product_fails(below_db, fails):
    # a spur on the empty 6.2 GHz bin, below_db under the IM3 at the lower level
    product = 1e-7 * 10 ** (3 * (BYPASS_LEVELS[0] + 40) / 20)
    low = product_level(BYPASS_LEVELS[0], 1e-7, 1e-7, extra={62 * iip3.BASE_HZ: product * 10 ** (-below_db / 20)})
    levels = [low, product_level(BYPASS_LEVELS[1], 1e-7, 1e-7)]
    if fails:
        with pytest.raises(BenchError, match="floor"):
            iip3.intercept(levels)
    else:
        assert iip3.intercept(levels)[0]["floor_margin_db"] == pytest.approx(below_db, abs=0.01)
