import math
import sys

import numpy as np

from netlist_edit import NetlistError, Terminal, split_net
from spice_run import SpiceError, deck_lines, netlist_texts, run, setting, whole

SWEEP = "ac dec 40 1e3 10e9"

# The loop is broken where the helper and the start-up clamp drive hs, at their sources and bulks in
# the isolated p-well. Both follow iref, so a break at the helper gates alone would leave the clamp's
# path closed, and a break at the reference would cut into Cm's local loop.
FOLLOWER_OUTPUTS = Terminal("lna_core", "sg13_lv_nmos", (0, 2, 3), "hs", together=True)


class LoopError(ValueError):
    pass


# LOOP GAIN AND MARGIN

def loop_gain(return_v, forward_v, probe_i):
    """Loop gain by Middlebrook's double injection.

    The first run drives the series source (plus on the forward side), and gives the voltages at both sides
    of the break. The second drives a shunt current of 1 A into the return side, and gives the series source's
    branch current, which ngspice counts positive into its plus terminal.
    """
    return_v, forward_v, probe_i = (np.asarray(value, dtype=complex) for value in (return_v, forward_v, probe_i))
    voltage_ratio = -return_v / forward_v
    forward_current = -probe_i
    current_ratio = (1 - forward_current) / forward_current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """(phase margin in degrees, unity-gain frequency) of a negative-feedback loop gain sampled on rising frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise LoopError("frequency and loop gain must be equal one-dimensional arrays of two points or more")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise LoopError("the loop gain holds a point that is not finite or is exactly 0")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequencies must be positive and rising")

    level = np.log(np.abs(gain))
    above = level >= 0
    if not above[0]:
        raise LoopError(f"the loop gain is {20 * level[0] / math.log(10):.1f} dB at {frequency[0]:.3g} Hz, so it never falls through unity")
    if above[-1]:
        raise LoopError(f"the loop gain is still {20 * level[-1] / math.log(10):.1f} dB at {frequency[-1]:.3g} Hz, so it does not cross unity in the sweep")
    edges = np.flatnonzero(above[:-1] != above[1:])
    if len(edges) > 1:
        places = ", ".join(f"{frequency[edge]:.3g} Hz" for edge in edges)
        raise LoopError(f"the loop gain crosses unity {len(edges)} times (near {places})")

    # unwrap from a start within half a turn of 0, since the loop must be negative feedback
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    if abs(phase[0]) > math.pi / 2:
        raise LoopError(f"the loop gain starts at {math.degrees(phase[0]):.0f} deg, so the loop is positive feedback")

    edge = edges[0]
    part = level[edge] / (level[edge] - level[edge + 1])
    log_f = np.log(frequency[edge:edge + 2])
    unity_hz = math.exp(log_f[0] + part * (log_f[1] - log_f[0]))
    crossing = phase[edge] + part * (phase[edge + 1] - phase[edge])
    return 180 + math.degrees(crossing), unity_hz


def read_columns(path, columns):
    """wrdata output as an array, one row a frequency, or SpiceError if it is short or garbled."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError(f"can't read {path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < 2:
        raise SpiceError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, not {columns} columns")
    return data


# BENCH

def main():
    where = setting()
    texts = netlist_texts(where)
    extra = ["vloop_probe {net} {new_net} dc 0 ac {{loop_v}}", "iloop_probe 0 {new_net} dc 0 ac {{loop_i}}"]
    copy, split = split_net(texts, FOLLOWER_OUTPUTS, "hs_followers", extra)
    netlist = whole(copy)
    forward, returned = netlist.node(split.subckt, split.net), netlist.node(split.subckt, split.new_net)
    probe = netlist.element(split.subckt, "vloop_probe")

    stimulus = ["vsup vdd_board 0 {vdd}", "isrc vdd_board iref {iref}", "vpd pd_drive 0 0", "vbyp byp_drive 0 0",
                "rin rf_in 0 50", "rout rf_out 0 50", ".param loop_v=1 loop_i=0"]
    control = ["set wr_singlescale", SWEEP, f"wrdata loop_voltage.txt v({returned}) v({forward})",
               "alterparam loop_v=0", "alterparam loop_i=1", "reset",
               SWEEP, f"wrdata loop_current.txt i({probe})"]
    for name in ("loop_voltage.txt", "loop_current.txt"):
        (where.folder / name).unlink(missing_ok=True)
    run(where.folder, "loop", deck_lines(where, "loop", copy, stimulus, control))

    voltage = read_columns(where.folder / "loop_voltage.txt", 5)
    current = read_columns(where.folder / "loop_current.txt", 3)
    if len(voltage) != len(current) or not np.array_equal(voltage[:, 0], current[:, 0]):
        raise SpiceError("the two injection runs do not share one frequency grid")
    frequency = voltage[:, 0]
    gain = loop_gain(voltage[:, 1] + 1j * voltage[:, 2], voltage[:, 3] + 1j * voltage[:, 4], current[:, 1] + 1j * current[:, 2])

    margin, unity_hz = phase_margin(frequency, gain)
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"unity_hz = {unity_hz:.4e}")
    print(f"loop broken at the hs terminals of {', '.join(split.devices)} in {split.subckt}: "
          f"{20 * math.log10(abs(gain[0])):.1f} dB at {frequency[0]:.3g} Hz")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, SpiceError, LoopError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
