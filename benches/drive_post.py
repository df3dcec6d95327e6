import numpy as np

from measure import BenchError, greatest, main, mean_over, read_columns, report, run_folder, settled_mean

PD = "v(pd_drive)"
BYP = "v(byp_drive)"
SUPPLY = "v(vcc)"
OUTPUTS = {"pd_int": "v(pd_int)", "sw": "v(sw)", "swn": "v(swn)", "bsh": "v(bsh)", "csh": "v(csh)"}
SWITCH_DRIVES = ("sw", "swn", "bsh")

# TRUTH TABLE
# the name of each state of (pd, byp) and the outputs that are high in it; the others are low
STATES = {
    (False, False): ("high gain", {"swn"}),
    (False, True): ("bypass", {"pd_int", "sw", "bsh", "csh"}),
    (True, False): ("power-down with byp low", {"pd_int", "swn", "bsh"}),
    (True, True): ("power-down with byp high", {"pd_int", "swn", "bsh", "csh"}),
}

LOW = 0.1  # fraction of the supply below which an output is low
HIGH = 0.5  # and above which it is high, as for the drives
SHORTEST = 2e-6  # every delay has run out by then at every corner, the output mute after 1.6 us
SPAN = 0.4e-6  # the settled level is the mean over the last SPAN of a state
GUARD = 20e-9  # before the edge that ends it
SETTLED = 0.002  # the two halves of SPAN agree within this fraction of the level
SETTLED_V = 2e-3  # or within this, near 0 V


def stretches(time, pd, byp):
    """(start, stop, pd, byp) of each part of the run in which neither drive changes."""
    code = 2 * pd.astype(int) + byp.astype(int)
    bounds = np.concatenate(([0], np.flatnonzero(np.diff(code)) + 1, [len(time) - 1]))
    return [(time[first], time[last], bool(pd[first]), bool(byp[first]))
            for first, last in zip(bounds[:-1], bounds[1:])]


def measure():
    data = read_columns(run_folder() / "drive.txt", ["time", PD, BYP, SUPPLY, *OUTPUTS.values()])
    time = data["time"]
    supply = mean_over(time, data[SUPPLY], time[0], time[-1])
    if supply <= 0:
        raise BenchError("the supply is not above 0 V")

    # STATES
    levels = {}
    for start, stop, pd, byp in stretches(time, data[PD] > HIGH * supply, data[BYP] > HIGH * supply):
        name, high = STATES[(pd, byp)]
        if stop - start < SHORTEST:
            raise BenchError(f"{name} lasts {(stop - start) * 1e6:.3f} us, under the {SHORTEST * 1e6:g} us "
                             "that every delay needs")
        window = (stop - GUARD - SPAN, stop - GUARD)
        found = {}
        for output, column in OUTPUTS.items():
            try:
                level = settled_mean(time, data[column], *window, SETTLED, SETTLED_V)
            except BenchError as error:
                raise BenchError(f"{output} has not settled at the end of {name}: {error}") from None
            if LOW * supply <= level <= HIGH * supply:
                raise BenchError(f"{output} ends {name} at {level:.3f} V, neither low nor high")
            if (level > HIGH * supply) != (output in high):
                raise BenchError(f"{output} ends {name} {'low' if output in high else 'high'} at {level:.3f} V, "
                                 f"where the truth table has it {'high' if output in high else 'low'}")
            found[output] = level
        levels[name] = found
        print(f"{name}: " + ", ".join(f"{output} {level:.4f} V" for output, level in found.items()))

    missing = [name for name, _ in STATES.values() if name not in levels]
    if missing:
        raise BenchError(f"the run never holds {', '.join(missing)}")

    # SWITCH DRIVE LEVEL
    names = list(levels)
    value, drive, state = greatest({drive: (names, [levels[name][drive] for name in names])
                                    for drive in SWITCH_DRIVES})
    print(f"greatest switch drive: {drive} in {state}, supply {supply:.3f} V")
    report({"drive_max_v": value})


if __name__ == "__main__":
    main(measure)
