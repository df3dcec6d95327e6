import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from measure import BenchError, read_columns, time_axis
from spice_run import OPTRAN, ROOT, SpiceError, run, setting
from caelum.netlist import CORE, CORE_Q1, CORE_REFERENCE, Netlist, NetlistError, emitters_on

SCHEMATIC = ROOT / "circuit/lna_core.spice"
# The drawn cells of the IP, which the two-tone deck takes as schematics
DRAWN_CELLS = ("lna_core", "bypass_switch", "stack_shunts")

# f1 and f2 are the 57th and 59th harmonics of 100 MHz, so every product lies on a 100 MHz bin
BASE_HZ = 100e6
LOWER, UPPER = 57, 59
IM3_LOWER, IM3_UPPER = 2 * LOWER - UPPER, 2 * UPPER - LOWER
# From 5.4 to 6.2 GHz every product below order 54 falls on an odd harmonic of the base, so the even
# ones there carry nothing but what is left of the start-up and the simulator's own error.
FLOOR = (54, 56, 58, 60, 62)

Z0 = 50.0
LEVELS_DBM = (-40.0, -30.0)
SLOPE_RANGE = (2.7, 3.3)
FLOOR_MARGIN_DB = 15.0
LEVEL_TOLERANCE_DB = 0.01

# WINDOW
# The Hann window spreads a tone on a bin over that bin and its two neighbours only. A window of two
# base periods or more therefore keeps the 100 MHz products exactly apart, and it damps what is left
# of the start-up far better than a plain window does.
MIN_PERIODS = 2
POINTS = 2048  # resampled points a base period
STEPS_PER_CYCLE = 16  # least raw steps a cycle of the highest bin read


# SIMULATION
# The time step is held fixed. A step that ngspice cuts at some phase of the tones repeats every
# base period and puts its error on the same bins as the IM3, where the empty bins can't see it.
# A reltol of 1e-5 cut steps often enough to move the IM3 by 0.8 dB, and at 1e-3 the Newton error
# moved the IM3 at -40 dBm by 2 dB. vntol stays far below the 4 uV of IM3 that -40 dBm gives.
@dataclass
class Settings:
    step: float = 3e-12
    settle: float = 60e-9
    periods: int = 2
    options: str = "reltol=1e-4 abstol=1e-15 vntol=1e-9"
    levels_dbm: tuple = LEVELS_DBM  # available power of each tone, one run a level
    bypass: bool = False  # byp held high from the operating point on


@dataclass
class Level:
    pin_dbm: float  # available power of each tone
    fundamental_dbm: tuple  # output power at f1 and f2
    im3_dbm: tuple  # output power at 2f1-f2 and 2f2-f1
    floor_dbm: float  # greatest output power on the empty bins


# TONE ARITHMETIC

def peak_volts(pin_dbm):
    """Open-circuit peak voltage of a 50 ohm source that makes pin_dbm available."""
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (pin_dbm / 10))


def dbm(phasor, divisor):
    """Power in dBm of a peak voltage phasor, |V|^2 / divisor."""
    power = abs(phasor) ** 2 / divisor
    return 10 * math.log10(power / 1e-3) if power > 0 else -math.inf


def phasors(time, signal, start, stop, harmonics):
    """Complex peak amplitude of each harmonic of BASE_HZ over [start, stop], such that the tone is Re(A exp(j 2 pi f t)).

    The window must hold a whole number of base periods, at least MIN_PERIODS, and lie inside the
    run. The signal is resampled by a cubic spline on a uniform grid and weighted by a periodic Hann
    window, which passes a tone on a bin at its full amplitude.
    """
    time = time_axis(time)
    signal = np.asarray(signal, dtype=float)
    if signal.shape != time.shape:
        raise BenchError("the signal and the time axis differ in length")
    periods = (stop - start) * BASE_HZ
    whole = round(periods)
    if abs(periods - whole) > 1e-6 * max(whole, 1):
        raise BenchError(f"the window of {1e9 * (stop - start):.6g} ns is not a whole number of {1e9 / BASE_HZ:g} ns periods")
    if whole < MIN_PERIODS:
        raise BenchError(f"the window holds {whole} base periods, fewer than {MIN_PERIODS}")
    slack = 1e-9 * (stop - start)  # the run's last time point carries rounding
    if not time[0] - slack <= start < stop <= time[-1] + slack:
        raise BenchError(f"the window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")

    inside = np.flatnonzero((time >= start) & (time <= stop))
    if len(inside) < 4:
        raise BenchError(f"the run holds {len(inside)} time points in the window, too few to resample")
    around = slice(max(inside[0] - 1, 0), inside[-1] + 2)
    highest = max(harmonics) * BASE_HZ
    if np.max(np.diff(time[around])) > 1 / (STEPS_PER_CYCLE * highest):
        raise BenchError(f"the run steps by up to {1e12 * np.max(np.diff(time[around])):.3g} ps in the window, "
                         f"too coarse for {highest / 1e9:g} GHz")

    count = whole * POINTS
    grid = start + (stop - start) * np.arange(count) / count
    samples = CubicSpline(time[around], signal[around])(grid)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    result = {}
    for harmonic in harmonics:
        carrier = np.exp(-2j * np.pi * harmonic * BASE_HZ * grid)
        result[harmonic] = 2 * np.sum(samples * window * carrier) / np.sum(window)
    return result


def level_powers(time, source, output, start, stop):
    """Level of one two-tone run from the source's open-circuit voltage and the voltage on the 50 ohm load."""
    drive = phasors(time, source, start, stop, (LOWER, UPPER))
    tones = [dbm(drive[harmonic], 8 * Z0) for harmonic in (LOWER, UPPER)]
    if not all(math.isfinite(tone) for tone in tones):
        raise BenchError("the source holds no tone at f1 or f2")
    if abs(tones[0] - tones[1]) > LEVEL_TOLERANCE_DB:
        raise BenchError(f"the source tones differ, {tones[0]:.3f} and {tones[1]:.3f} dBm")

    read = phasors(time, output, start, stop, (IM3_LOWER, LOWER, UPPER, IM3_UPPER) + FLOOR)
    powers = {harmonic: dbm(value, 2 * Z0) for harmonic, value in read.items()}
    for harmonic in (IM3_LOWER, LOWER, UPPER, IM3_UPPER):
        if not math.isfinite(powers[harmonic]):
            raise BenchError(f"the output holds nothing at {harmonic * BASE_HZ / 1e9:g} GHz")
    return Level(pin_dbm=float(np.mean(tones)),
                 fundamental_dbm=(powers[LOWER], powers[UPPER]),
                 im3_dbm=(powers[IM3_LOWER], powers[IM3_UPPER]),
                 floor_dbm=max(powers[harmonic] for harmonic in FLOOR))


def intercept(levels):
    """IIP3, IM3 slope and IM3 in dBc of the worse side, from the lowest and the highest level.

    Each IM3 product is taken against its neighbouring tone (2f1-f2 against f1, 2f2-f1 against f2),
    as a spectrum analyser reads it, and the side with the lower IIP3 at the highest level is kept.
    """
    levels = sorted(levels, key=lambda level: level.pin_dbm)
    if len(levels) < 2 or levels[-1].pin_dbm - levels[0].pin_dbm < 3:
        raise BenchError("the intercept needs two levels at least 3 dB apart")
    low, high = levels[0], levels[-1]

    sides = {}
    for index, name in enumerate(("lower", "upper")):
        iip3 = high.pin_dbm + (high.fundamental_dbm[index] - high.im3_dbm[index]) / 2
        slope = (high.im3_dbm[index] - low.im3_dbm[index]) / (high.pin_dbm - low.pin_dbm)
        sides[name] = (iip3, slope, high.im3_dbm[index] - high.fundamental_dbm[index])
    side = min(sides, key=lambda name: sides[name][0])
    iip3, slope, im3_dbc = sides[side]

    # the floor is held against the smaller IM3 of every level, the lowest level being the binding one
    margin = min(min(level.im3_dbm) - level.floor_dbm for level in levels)
    if margin < FLOOR_MARGIN_DB:
        raise BenchError(f"the numerical floor is only {margin:.1f} dB below the IM3, less than {FLOOR_MARGIN_DB:g} dB, "
                         f"so the IM3 can't be read")
    if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
        raise BenchError(f"the {side} IM3 rises by {slope:.3f} dB a dB of input between {low.pin_dbm:.1f} and "
                         f"{high.pin_dbm:.1f} dBm, outside {SLOPE_RANGE[0]} to {SLOPE_RANGE[1]}, so the IIP3 can't be extrapolated")
    return {"iip3_dbm": iip3, "slope_im3": slope, "im3_dbc": im3_dbc, "floor_margin_db": margin}, side


def cut_steps(time, start, stop, step):
    """Number of time steps inside [start, stop] that are shorter than the fixed step."""
    time = time_axis(time)
    inside = time[(time >= start) & (time <= stop)]
    return int(np.sum(np.diff(inside) < 0.99 * step))


def read_level(path, start, stop, step):
    """Level of the run that ngspice wrote to path, which must hold the fixed step throughout the window."""
    columns = read_columns(path, ["time", "v(rf_source)", "v(rf_out)"])
    cuts = cut_steps(columns["time"], start, stop, step)
    if cuts:
        raise BenchError(f"ngspice cut the {1e12 * step:g} ps step {cuts} times inside the window of {path.name}, "
                         f"so the IM3 carries the error of uneven steps")
    return level_powers(columns["time"], columns["v(rf_source)"], columns["v(rf_out)"], start, stop)


# SCHEMATIC AGAINST THE CONFIGURED CORE

def schematic_texts(path=SCHEMATIC):
    """The texts of a schematic file and of every file that it includes, by file name."""
    texts, pending = {}, [Path(path)]
    while pending:
        path = pending.pop()
        if path.name in texts:
            continue
        texts[path.name] = path.read_text()
        for line in texts[path.name].splitlines():
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include":
                pending.append(path.parent / words[1].strip("\"'"))
    return texts


def core_signature(netlist):
    """Ports of lna_core and the emitters of Q1 and of the mirror's reference, by terminal."""
    return (tuple(netlist.cell(CORE).ports), emitters_on(netlist, CORE, *CORE_Q1), emitters_on(netlist, CORE, *CORE_REFERENCE))


def check_core(configured_text, schematic=SCHEMATIC):
    """Refuse a schematic whose lna_core differs from the configured one in ports or emitter counts."""
    configured = core_signature(Netlist(configured_text))
    drawn = core_signature(Netlist(schematic_texts(schematic)))
    if configured != drawn:
        raise NetlistError(f"{CORE} has ports {', '.join(configured[0])}, {configured[1]} Q1 and {configured[2]} reference emitters "
                           f"in the configured netlist but {', '.join(drawn[0])}, {drawn[1]} and {drawn[2]} in {schematic.name}, "
                           f"so the schematic's IIP3 would not be this circuit's")
    return configured


# DECK

def deck_body(where, settings):
    stop = settings.settle + settings.periods / BASE_HZ
    # The run is saved from a little before the window and ends a little after it, so that the
    # spline has points either side and the short steps into the final breakpoint stay outside.
    saved = max(settings.settle - 0.1e-9, 0)
    end = stop + 0.1e-9
    body = [f".include {where.header}",
            *(f".include {ROOT / 'circuit' / cell}.spice" for cell in DRAWN_CELLS),
            f".include {ROOT / 'circuit/caelum_lna.spice'}",
            f".include {ROOT / 'benches/board.spice'}",
            "",
            "* SUPPLY AND BIAS",
            "vsup vdd_board 0 {vdd}",
            "isrc vdd_board iref {iref}",
            "vpd pd_drive 0 0", f"vbyp byp_drive 0 {'{vdd}' if settings.bypass else 0}",
            "",
            "* TWO TONES AND LOAD",
            f".param tone_peak = {peak_volts(settings.levels_dbm[0]):.9e}",
            f"vtone_lower rf_source tone_mid sin(0 {{tone_peak}} {LOWER * BASE_HZ:.9g})",
            f"vtone_upper tone_mid 0 sin(0 {{tone_peak}} {UPPER * BASE_HZ:.9g})",
            "rsource rf_source rf_in 50",
            "rload rf_out 0 50",
            "",
            *([f".option {settings.options}"] if settings.options else []),
            ".control",
            "set num_threads=1",
            OPTRAN,
            "set wr_singlescale",
            "set wr_vecnames",
            "save v(rf_source) v(rf_out)"]
    for index, level in enumerate(settings.levels_dbm):
        if index:
            body += [f"alterparam tone_peak = {peak_volts(level):.9e}", "reset"]
        body += [f"tran {settings.step:.6g} {end:.9g} {saved:.9g} {settings.step:.6g}",
                 f"wrdata iip3_level{index}.txt v(rf_source) v(rf_out)", "destroy all"]
    return body + [".endc"], settings.settle, stop


def two_tone(where, settings=None):
    """IIP3 figures of the schematic amplifier at the corner of where, a Setting of spice_run.setting()."""
    settings = settings or Settings()
    _, q1_emitters, reference_emitters = check_core(where.netlist.read_text())
    print(f"note: the two-tone deck simulates the schematics of {', '.join(DRAWN_CELLS)} from circuit/, not "
          f"$SIGNOFF_NETLIST, which is read only "
          f"to check that its {CORE} has the same ports and emitters ({q1_emitters} in Q1, {reference_emitters} in the reference)")
    body, start, stop = deck_body(where, settings)
    run(where.folder, "iip3_two_tone", body)

    levels = []
    for index, level in enumerate(settings.levels_dbm):
        measured = read_level(where.folder / f"iip3_level{index}.txt", start, stop, settings.step)
        if abs(measured.pin_dbm - level) > LEVEL_TOLERANCE_DB:
            raise BenchError(f"the source delivers {measured.pin_dbm:.3f} dBm a tone where {level:g} dBm was set")
        levels.append(measured)
        print(f"{level:g} dBm a tone: f1 {measured.fundamental_dbm[0]:.3f} dBm, f2 {measured.fundamental_dbm[1]:.3f} dBm, "
              f"2f1-f2 {measured.im3_dbm[0]:.3f} dBm, 2f2-f1 {measured.im3_dbm[1]:.3f} dBm, floor {measured.floor_dbm:.1f} dBm")
    figures, side = intercept(levels)
    print(f"worse side: {'2f1-f2' if side == 'lower' else '2f2-f1'}")
    return figures


# BENCH

def main():
    figures = two_tone(setting())
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a finite number")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, NetlistError, ValueError, OSError) as error:
        print(f"iip3 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
