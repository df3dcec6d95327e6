import numpy as np

from measure import (BenchError, available_gain_db, crossing, greatest, main, mean_over, read_columns, report,
                     run_folder, settle_time, settled_mean, tone_phasors)

SOURCE = "v(rf_source)"
OUTPUT = "v(rf_out)"
BYP = "v(byp_drive)"
PD = "v(pd_drive)"
GATES = {"S1 gate": "v(xdut.xbypass.g1)", "S2 gate": "v(xdut.xbypass.g2)"}
STACK = "l.xdut.xout.xlc.l1#branch"
FREQUENCY = 5.8e9

# 29 periods are 5 ns, short against the mode changes and long against the tank.
PERIODS = 29
FINAL_SPAN = 200e-9
TOLERANCE_DB = 0.5
# Each final window must hold within a fifth of the tolerance, or the run is too short.
FINAL_SPREAD_DB = 0.1
# With pd high the path is open, and a level this far under the bypass level is isolation, which
# need not hold still. At ss_hot it crept from -37 to -53 dB over 0.5 us.
ISOLATION_DB = 30.0
ISOLATED_STATE = "bypass with pd high"
# The stack carries current above a tenth of its settled high-gain value.
CARRYING = 0.1
CURRENT_SPREAD = 0.01
# A series gate at this level has begun to close the path.
CLOSING_GATE_V = 0.3

# The sequence's edges, and the state that each edge leads into
EDGES = [("byp rises", BYP, True), ("pd rises in bypass", PD, True), ("pd falls in bypass", PD, False),
         ("byp falls", BYP, False)]
STATES = ["high gain", "bypass", "bypass with pd high", "bypass after pd falls", "high gain after bypass"]


def drive_edges(time, drive, name):
    """Every 50 % crossing of a drive's high level, as (time, rising), in order."""
    high = drive.max()
    if high <= 0:
        raise BenchError(f"{name} never rises above 0 V")
    level = 0.5 * high
    above = drive > level
    edges, after = [], -np.inf
    for index in np.flatnonzero(above[1:] != above[:-1]):
        rising = bool(above[index + 1])
        after = crossing(time, drive, level, rising, after=after)
        edges.append((after, rising))
    return edges


def sequence_edges(data):
    """The edge times of the sequence, refusing any other order of byp and pd edges."""
    time = data["time"]
    found = [(when, BYP, rising) for when, rising in drive_edges(time, data[BYP], "byp")]
    found += [(when, PD, rising) for when, rising in drive_edges(time, data[PD], "pd")]
    found.sort()
    if [(drive, rising) for _, drive, rising in found] != [(drive, rising) for _, drive, rising in EDGES]:
        order = ", ".join(f"{drive} {'rises' if rising else 'falls'}" for _, drive, rising in found)
        raise BenchError(f"the run's edges are not the mode sequence ({order or 'none'})")
    return [when for when, _, _ in found]


def settled_level(starts, ends, gain, start, stop, state, ceiling=None):
    """Mean gain over the last FINAL_SPAN of a state, which must hold within FINAL_SPREAD_DB.

    A state given a ceiling may move more, as long as its whole final window stays below it.
    """
    final = (ends <= stop) & (ends > stop - FINAL_SPAN)
    if not np.any(final) or starts[final][0] < start:
        raise BenchError(f"the run is too short for the final window of {state}")
    spread = gain[final].max() - gain[final].min()
    if spread > FINAL_SPREAD_DB:
        if ceiling is None or gain[final].max() > ceiling:
            raise BenchError(f"the gain still moves by {spread:.3f} dB at the end of {state}")
        print(f"{state}: moves by {spread:.3f} dB in its final window, all of it under {ceiling:.2f} dB")
    return gain[final].mean(), starts[final][0]


def stack_share(time, current, starts, ends, reference):
    """The stack's mean current over each tone window, as a share of reference, at every sample."""
    means = np.array([mean_over(time, current, start, end) for start, end in zip(starts, ends)])
    return np.interp(time, 0.5 * (starts + ends), means) / reference


def closing_share(time, gates, share, edge, stop, name):
    """The stack's share when the first series gate rises through CLOSING_GATE_V between edge and stop."""
    rises = []
    for gate in gates.values():
        try:
            rises.append(crossing(time, gate, CLOSING_GATE_V, rising=True, after=edge))
        except BenchError:
            continue
    rises = [when for when in rises if when < stop]
    if not rises:
        raise BenchError(f"no series gate rises through {CLOSING_GATE_V} V after {name}")
    first = min(rises)
    return float(np.interp(first, time, share)), first


def measure():
    data = read_columns(run_folder() / "mode.txt", ["time", SOURCE, OUTPUT, BYP, PD, STACK, *GATES.values()])
    time = data["time"]

    edges = sequence_edges(data)
    bounds = [time[0], *edges, time[-1]]
    starts, ends, source = tone_phasors(time, data[SOURCE], FREQUENCY, PERIODS)
    _, _, output = tone_phasors(time, data[OUTPUT], FREQUENCY, PERIODS)
    gain = available_gain_db(output, source)

    # SETTLED LEVELS
    levels, final_starts = [], []
    for state, start, stop in zip(STATES, bounds[:-1], bounds[1:]):
        ceiling = levels[1] - ISOLATION_DB if state == ISOLATED_STATE else None
        level, final_start = settled_level(starts, ends, gain, start, stop, state, ceiling)
        levels.append(level)
        final_starts.append(final_start)
        print(f"{state}: settled gain {level:.3f} dB")

    # EDGES
    # Each change spans the final window of the state before it to the end of the state after it,
    # so that the peak is never below either settled level.
    change, overshoot = [], []
    for index, ((name, _, _), edge) in enumerate(zip(EDGES, edges)):
        after = (ends > edge) & (ends <= bounds[index + 2])
        span = (starts >= final_starts[index]) & (ends <= bounds[index + 2])
        if STATES[index + 1] == ISOLATED_STATE:
            # the time to fall under the isolation ceiling, which the whole final window is under
            ceiling = levels[1] - ISOLATION_DB
            settle = settle_time(ends[after], gain[after], edge, ceiling - levels[index + 1], levels[index + 1])
        else:
            settle = settle_time(ends[after], gain[after], edge, TOLERANCE_DB, levels[index + 1])
        peak = gain[span].max()
        change.append(settle)
        overshoot.append(peak - max(levels[index], levels[index + 1]))
        print(f"{name} at {edge * 1e6:.4f} us: {levels[index]:.2f} to {levels[index + 1]:.2f} dB, "
              f"within {TOLERANCE_DB} dB after {settle * 1e6:.4f} us, peak {peak:.2f} dB "
              f"({overshoot[-1]:+.3f} dB over the larger level)")
    byp_edges = [index for index, (_, drive, _) in enumerate(EDGES) if drive == BYP]
    pd_edges = [index for index, (_, drive, _) in enumerate(EDGES) if drive == PD]

    # SERIES GATES WHILE THE STACK CARRIES CURRENT
    current = data[STACK]
    reference = settled_mean(time, current, final_starts[0], edges[0], CURRENT_SPREAD)
    if reference <= 0:
        raise BenchError(f"the stack carries no current in high gain ({reference * 1e3:.4g} mA)")
    share = stack_share(time, current, starts, ends, reference)
    carrying = share > CARRYING
    gate_max, gate, place = greatest({name: (time[carrying], data[column][carrying])
                                      for name, column in GATES.items()})
    last = max((index for index, edge in enumerate(edges) if edge <= place), default=None)
    since = "before any edge" if last is None else f"{(place - edges[last]) * 1e9:.1f} ns after {EDGES[last][0]}"
    print(f"stack current in high gain {reference * 1e3:.3f} mA; greatest series gate while it carries more "
          f"than {CARRYING:.0%}: {gate_max:.4f} V on the {gate} at {place * 1e6:.4f} us, {since}")
    overall, gate, place = greatest({name: (time, data[column]) for name, column in GATES.items()})
    print(f"greatest series gate over the run: {overall:.4f} V on the {gate} at {place * 1e6:.4f} us")

    # ORDER OF THE PATH AND THE STACK
    # Each time the path closes, after byp rises and after pd falls in bypass
    gates = {name: data[column] for name, column in GATES.items()}
    order = []
    for index in (0, 2):
        value, first = closing_share(time, gates, share, edges[index], bounds[index + 2], EDGES[index][0])
        order.append(value)
        print(f"after {EDGES[index][0]}: a series gate rises through {CLOSING_GATE_V} V "
              f"{(first - edges[index]) * 1e9:.1f} ns later, with the stack at {value:.2%} of its current")

    report({
        "byp_change_us": max(change[index] for index in byp_edges) * 1e6,
        "byp_overshoot_db": max(overshoot[index] for index in byp_edges),
        "gain_db": levels[0],
        "byp_gain_db": levels[1],
        "series_gate_max_v": gate_max,
        "byp_order_pct": 100 * max(order),
        "pd_gain_db": levels[2],
        "pd_edge_overshoot_db": max(overshoot[index] for index in pd_edges),
        "pd_edge_change_us": max(change[index] for index in pd_edges) * 1e6,
    })


if __name__ == "__main__":
    main(measure)
