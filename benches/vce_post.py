import numpy as np

from measure import BenchError, crossing, greatest, main, read_columns, report, run_folder

EMIT = "v(xdut.emit)"
MID = "v(xdut.xcore.mid)"
COLL = "v(xdut.coll)"
REF = "v(iref)"
REF_EMIT = "v(xdut.xcore.re)"
HELPER_DRAIN = "v(xdut.xcore.hd)"
HELPER_SOURCE = "v(xdut.xcore.hs)"
PD = "v(pd_drive)"
SUPPLY = "i(vamm)"
NODES = [EMIT, MID, COLL, REF, REF_EMIT, HELPER_DRAIN, HELPER_SOURCE, PD]


def collector_emitter(nodes):
    return {
        "Q1 (mid - emit)": nodes[MID] - nodes[EMIT],
        "Q2 (coll - mid)": nodes[COLL] - nodes[MID],
        "reference HBT (iref - re)": nodes[REF] - nodes[REF_EMIT],
    }


def helper_terminals(nodes):
    # The helper is an NMOS with drain hd, gate iref and source hs. Its bulk is an isolated
    # p-well tied to hs, so Vgb, Vdb and Vsb equal Vgs, Vds and 0. The start-up clamp, the other
    # sg13_lv device, sits from iref to hs in the same well, so the helper's Vgs covers it too.
    return {
        "helper Vds (hd - hs)": np.abs(nodes[HELPER_DRAIN] - nodes[HELPER_SOURCE]),
        "helper Vgs (iref - hs)": np.abs(nodes[REF] - nodes[HELPER_SOURCE]),
        "helper Vgd (iref - hd)": np.abs(nodes[REF] - nodes[HELPER_DRAIN]),
    }


def pd_edges(run):
    """The rise and then the fall of pd in a transient, from 50 % crossings of its high level."""
    high = run[PD].max()
    if high <= 0:
        raise BenchError("pd never rises above 0 V in a transient")
    rise = crossing(run["time"], run[PD], 0.5 * high, rising=True)
    fall = crossing(run["time"], run[PD], 0.5 * high, rising=False, after=rise)
    if np.any(run[PD][run["time"] > fall] > 0.5 * high):
        raise BenchError("pd rises again after it falls")
    return [(rise, "rises"), (fall, "falls")]


def describe(place, edges, case):
    """Where a worst case falls, as a time and its distance from the last pd edge before it."""
    if isinstance(place, str):
        return place
    if not edges:
        return f"at {place * 1e6:.4f} us {case}"
    before = [(place - time, name) for time, name in edges if time <= place]
    if not before:
        return f"at {place * 1e6:.4f} us {case}, before any pd edge"
    delay, name = min(before)
    since = f"{delay * 1e9:.1f} ns" if delay < 1e-6 else f"{delay * 1e6:.2f} us"
    return f"at {place * 1e6:.4f} us {case}, {since} after pd {name}"


def measure():
    folder = run_folder()
    sequence = read_columns(folder / "vce_tran.txt", ["time", *NODES, SUPPLY])
    ramp = read_columns(folder / "vce_ramp.txt", ["time", *NODES, SUPPLY])
    tone = read_columns(folder / "vce_tone.txt", ["time", *NODES])
    operating = read_columns(folder / "vce_op.txt", NODES, rows=1)

    if operating[PD][0] < 0.5 * sequence[PD].max():
        raise BenchError("the operating point is not in power-down")
    edges = {"in the pd sequence": pd_edges(sequence), "in the supply ramp": pd_edges(ramp)}
    ramp_edges = edges["in the supply ramp"]
    if ramp[PD][0] > 0.5 * ramp[PD].max():
        raise BenchError("pd in the supply ramp does not ramp up with the supply")
    if tone[PD].max() > 0.1 * sequence[PD].max():
        raise BenchError("pd is not low in the run with the tone")
    edges["with the -25 dBm tone"] = []
    wake = {"in the pd sequence": edges["in the pd sequence"][1][0], "in the supply ramp": ramp_edges[1][0]}
    label = "in the power-down operating point"

    # every run for the greatest voltages
    runs = {"in the pd sequence": sequence, "in the supply ramp": ramp, "with the -25 dBm tone": tone}
    results = {}
    for figure, waveforms in (("vce_max_v", collector_emitter), ("vlv_max_v", helper_terminals)):
        candidates = {}
        for case, run in runs.items():
            for name, values in waveforms(run).items():
                candidates[f"{name} {case}"] = (run["time"], values)
        for name, values in waveforms(operating).items():
            candidates[f"{name} power-down"] = (label, values)
        value, name, place = greatest(candidates)
        device, case = next((name.removesuffix(f" {case}"), case) for case in [*runs, "power-down"] if name.endswith(case))
        print(f"worst of {figure}: {value:.4f} V on {device} {describe(place, edges.get(case, []), case)}")
        results[figure] = value

    # Power-down alone: the operating point, and the ramp until pd falls
    candidates = {name: (label, values) for name, values in collector_emitter(operating).items()}
    asleep = ramp["time"] < wake["in the supply ramp"]
    for name, values in collector_emitter(ramp).items():
        candidates[f"{name} in the supply ramp"] = (ramp["time"][asleep], values[asleep])
    value, name, _ = greatest(candidates)
    print(f"worst of vce_pd_v: {value:.4f} V on {name}")
    results["vce_pd_v"] = value

    # Greatest supply current after pd falls, the wake-up overshoot of the stack
    results["wake_peak_ma"] = 1e3 * max(float(run[SUPPLY][run["time"] >= wake[case]].max())
                                        for case, run in (("in the pd sequence", sequence), ("in the supply ramp", ramp)))
    results["vce_tone_v"] = max(float(values.max()) for values in collector_emitter(tone).values())
    results["vce_ramp_v"] = max(float(values.max()) for values in collector_emitter(ramp).values())
    report(results)


if __name__ == "__main__":
    main(measure)
