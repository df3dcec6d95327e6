import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


class BenchError(Exception):
    """A bench output that can't be measured. The post script prints it and exits non-zero."""


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def report(figures):
    """Print each figure as 'name = number', the only lines of the form that a post writes."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a finite number")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run a post script's measure(), and turn a BenchError into a message and exit code 1."""
    try:
        measure()
    except BenchError as error:
        print(f"post script failed: {error}", file=sys.stderr)
        sys.exit(1)


# WRDATA FILES

def read_columns(path, names, rows=2):
    """The named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first header word is the scale and names the first column. Every column must be
    finite, and a file with fewer than rows rows is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing, so the simulation wrote no data")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    header, body = lines[0], lines[1:]
    if len(body) < rows:
        raise BenchError(f"{path} has {len(body)} rows of data, fewer than {rows}")
    if any(len(row) != len(header) for row in body):
        raise BenchError(f"{path} has rows whose length differs from its header")
    try:
        table = np.array(body, dtype=float)
    except ValueError:
        raise BenchError(f"{path} holds text where numbers should be") from None
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds values that are not finite")
    columns = {}
    for name in names:
        if name not in header:
            raise BenchError(f"{path} has no column {name}")
        columns[name] = table[:, header.index(name)]
    return columns


def time_axis(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise BenchError("the time axis is not strictly increasing")
    return time


# EDGES

def crossing(time, signal, level, rising, after=-math.inf):
    """Time of the first crossing of level in the given direction after a time, by linear interpolation."""
    time = time_axis(time)
    signal = np.asarray(signal, dtype=float)
    above = signal > level
    turns = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    for index in turns:
        if time[index + 1] > after:
            fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
            return time[index] + fraction * (time[index + 1] - time[index])
    raise BenchError(f"the signal never {'rises' if rising else 'falls'} through {level:g}")


# AVERAGES

def mean_over(time, signal, start, stop):
    """Time-weighted mean of a sampled signal over [start, stop], taken on its linear interpolation."""
    time = time_axis(time)
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"the window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return np.trapezoid(values, points) / (stop - start)


def settled_mean(time, signal, start, stop, tolerance, floor=0.0):
    """Mean over a window whose two halves agree within a fraction tolerance of the mean.

    floor is an absolute allowance that holds where it is the larger, for a level near zero.
    """
    middle = 0.5 * (start + stop)
    first = mean_over(time, signal, start, middle)
    second = mean_over(time, signal, middle, stop)
    mean = 0.5 * (first + second)
    if abs(second - first) > max(tolerance * abs(mean), floor):
        raise BenchError(f"the signal is still moving from {start:g} to {stop:g} s "
                         f"({first:.4g} in the first half, {second:.4g} in the second)")
    return mean


# TONES

def tone_phasors(time, signal, frequency, periods, start=None, points=64):
    """Complex amplitude of a tone in consecutive windows of whole periods.

    The signal is resampled by a cubic spline on a uniform grid of points per period,
    so that neither an uneven time step nor a chord between samples biases the
    projection. Returns the window start times, end times and phasors, such that the
    tone is Re(phasor exp(j 2 pi f t)).
    """
    time = time_axis(time)
    span = periods / frequency
    first = time[0] if start is None else start
    count = int(math.floor((time[-1] - first) / span + 1e-9))
    if first < time[0] or count < 1:
        raise BenchError(f"the run holds no whole window of {periods} periods")
    grid = first + np.arange(count * periods * points) / (frequency * points)
    samples = CubicSpline(time, np.asarray(signal, dtype=float))(grid).reshape(count, periods * points)
    carrier = np.exp(-2j * np.pi * frequency * grid).reshape(count, periods * points)
    phasors = 2 * np.mean(samples * carrier, axis=1)
    starts = first + span * np.arange(count)
    return starts, starts + span, phasors


def period_mean(time, signal, frequency, periods, stop=None, points=64):
    """Mean of a signal over whole periods of a tone that end at stop, the run's end by default.

    The signal is resampled by a cubic spline on a uniform grid, as in tone_phasors, so that a
    tone far larger than the mean cancels and leaves the mean alone.
    """
    time = time_axis(time)
    last = time[-1] if stop is None else stop
    first = last - periods / frequency
    if first < time[0] or last > time[-1]:
        raise BenchError(f"the run holds no {periods} whole periods ending at {last:g} s")
    grid = first + (np.arange(periods * points) + 0.5) / (frequency * points)
    return float(np.mean(CubicSpline(time, np.asarray(signal, dtype=float))(grid)))


def available_gain_db(output, source):
    """Power into a load of the source's own resistance over the source's available power.

    Both are phasors of voltage, the output across the load and the source as its open-circuit
    voltage, so the ratio is (|output|^2 / 2R) / (|source|^2 / 8R).
    """
    output = np.asarray(output)
    source = np.asarray(source)
    if np.any(np.abs(source) == 0):
        raise BenchError("the source tone is missing")
    return 20 * np.log10(2 * np.abs(output) / np.abs(source))


def settle_time(ends, values, event, tolerance, final):
    """Time from an event until every window after it stays within tolerance of final.

    Windows are given by their end times. The answer is the end of the last window after
    the event that lies outside the band, less the event time, and 0 when there is none.
    The last window must lie inside the band, or the run ended before it settled.
    """
    ends = np.asarray(ends, dtype=float)
    values = np.asarray(values, dtype=float)
    after = ends > event
    if not np.any(after):
        raise BenchError("no window ends after the event")
    outside = np.flatnonzero(after & (np.abs(values - final) > tolerance))
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(values) - 1:
        raise BenchError("the last window is still outside the band, so the run ended before it settled")
    return ends[outside[-1]] - event


# WORST CASES

def worst_in_band(frequency, values, low, high, worst=max):
    """The worst value (max or min) over low <= f <= high, and the frequency where it falls."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    margin = 1e-9 * max(abs(low), abs(high))
    inside = np.flatnonzero((frequency >= low - margin) & (frequency <= high + margin))
    if len(inside) == 0:
        raise BenchError(f"no point lies from {low:g} to {high:g} Hz")
    pick = np.argmax if worst is max else np.argmin
    index = inside[pick(values[inside])]
    return values[index], frequency[index]


def value_at(frequency, values, target):
    """The value at a swept point, which must lie within a part in 1e6 of target."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise BenchError(f"the sweep has no point at {target:g} Hz")
    return np.asarray(values)[index]


def greatest(waveforms):
    """The greatest value over several named waveforms, with the waveform and the place it falls.

    waveforms maps a name to (places, values), where places is an array of times or a
    label for a single value. Returns (value, name, place).
    """
    best = None
    for name, (places, values) in waveforms.items():
        values = np.atleast_1d(np.asarray(values, dtype=float))
        if len(values) == 0 or not np.all(np.isfinite(values)):
            raise BenchError(f"{name} has no finite values")
        index = int(np.argmax(values))
        place = places if isinstance(places, str) else np.asarray(places)[index]
        if best is None or values[index] > best[0]:
            best = (values[index], name, place)
    if best is None:
        raise BenchError("there is nothing to compare")
    return best
