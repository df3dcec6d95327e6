import numpy as np

from measure import BenchError, crossing, greatest, main, read_columns, report, run_folder

EMIT = "v(xdut.emit)"
MID = "v(xdut.xcore.xstage.mid)"
COLL = "v(xdut.coll)"
REF = "v(iref)"
REF_EMIT = "v(xdut.xcore.xmirror.re)"
HELPER_DRAIN = "v(xdut.xcore.xmirror.hd)"
HELPER_SOURCE = "v(xdut.xcore.xmirror.hs)"
PD = "v(pd_drive)"
SUPPLY = "i(vamm)"
NODES = [EMIT, MID, COLL, REF, REF_EMIT, HELPER_DRAIN, HELPER_SOURCE, PD]


def collector_emitter(nodes):
    return {
        "Q1 (mid - emit)": nodes[MID] - nodes[EMIT],
        "Q2 (coll - mid)": nodes[COLL] - nodes[MID],
        "reference HBT (iref - xmirror.re)": nodes[REF] - nodes[REF_EMIT],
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


def describe(place, edges):
    """Where a worst case falls, as a time and its distance from the last pd edge before it."""
    if isinstance(place, str):
        return place
    before = [(place - time, name) for time, name in edges if time <= place]
    if not before:
        return f"at {place * 1e6:.4f} us, in normal operation before pd rises"
    delay, name = min(before)
    since = f"{delay * 1e9:.1f} ns" if delay < 1e-6 else f"{delay * 1e6:.2f} us"
    return f"at {place * 1e6:.4f} us, {since} after pd {name}"


def measure():
    folder = run_folder()
    tran = read_columns(folder / "vce_tran.txt", ["time", *NODES, SUPPLY])
    operating = read_columns(folder / "vce_op.txt", NODES, rows=1)
    time = tran["time"]

    pd_high = tran[PD].max()
    if pd_high <= 0 or operating[PD][0] < 0.5 * pd_high:
        raise BenchError("pd never rises in the transient, or the operating point is not in power-down")
    rise = crossing(time, tran[PD], 0.5 * pd_high, rising=True)
    fall = crossing(time, tran[PD], 0.5 * pd_high, rising=False, after=rise)
    edges = [(rise, "rises"), (fall, "falls")]

    label = "in the power-down operating point"
    results = {}
    for figure, waveforms in (("vce_max_v", collector_emitter), ("vlv_max_v", helper_terminals)):
        candidates = {}
        for name, values in waveforms(tran).items():
            candidates[name] = (time, values)
        for name, values in waveforms(operating).items():
            candidates[f"{name}, power-down"] = (label, values)
        value, name, place = greatest(candidates)
        print(f"worst of {figure}: {value:.4f} V on {name.removesuffix(', power-down')} {describe(place, edges)}")
        results[figure] = value

    # Power-down alone, where the middle nodes have no charge left from operation
    value, name, _ = greatest({name: (label, values) for name, values in collector_emitter(operating).items()})
    print(f"worst of vce_pd_v: {value:.4f} V on {name} in the power-down operating point")
    results["vce_pd_v"] = value

    # Greatest supply current after pd falls, the wake-up overshoot of the stack
    woken = time >= fall
    results["wake_peak_ma"] = float(tran[SUPPLY][woken].max()) * 1e3
    report(results)


if __name__ == "__main__":
    main(measure)
