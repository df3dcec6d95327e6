import numpy as np

from measure import BenchError, crossing, greatest, main, period_mean, read_columns, report, run_folder

BASE = "v(xdut.base)"
EMIT = "v(xdut.emit)"
MID = "v(xdut.xcore.mid)"
COLL = "v(xdut.coll)"
REF = "v(iref)"
REF_EMIT = "v(xdut.xcore.re)"
HELPER_DRAIN = "v(xdut.xcore.hd)"
HELPER_SOURCE = "v(xdut.xcore.hs)"
PATH_IN = "v(xdut.xbypass.n1)"
GATE_1 = "v(xdut.xbypass.g1)"
PATH_MID = "v(xdut.xbypass.mid)"
GATE_2 = "v(xdut.xbypass.g2)"
PATH_OUT = "v(xdut.xbypass.n2)"
GATE_3 = "v(xdut.xbypass.g3)"
GATE_4 = "v(xdut.xshunt.g4)"
SHUNT_B4 = "v(xdut.xshunt.b4)"
SHUNT_X = "v(xdut.xshunt.x)"
GATE_6 = "v(xdut.xshunt.g6)"
SWN = "v(xdut.swn)"
VSS = "v(vss)"
VSS_RF = "v(vss_rf)"
PD = "v(pd_drive)"
BYP = "v(byp_drive)"
SUPPLY = "i(vamm)"
TANK = "l.xdut.xout.xlc.l1#branch"
NODES = [BASE, EMIT, MID, COLL, REF, REF_EMIT, HELPER_DRAIN, HELPER_SOURCE, PATH_IN, GATE_1, PATH_MID, GATE_2,
         PATH_OUT, GATE_3, GATE_4, SHUNT_B4, SHUNT_X, GATE_6, SWN, VSS, VSS_RF, PD, BYP, SUPPLY, TANK]

# sg13_lv devices of bypass_switch and stack_shunts by drain, gate and source, with names as in the cells.
# Every bulk is vss, and the shunts return on vss_rf.
# The gate pull-downs are sg13_hv, because a closed series gate follows the RF.
SWITCHES = {
    "S1": ((PATH_IN, "n1"), (GATE_1, "g1"), (PATH_MID, "mid")),
    "S2": ((PATH_MID, "mid"), (GATE_2, "g2"), (PATH_OUT, "n2")),
    "S3": ((PATH_MID, "mid"), (GATE_3, "g3"), (VSS_RF, "vss_rf")),
    "S4": ((SHUNT_B4, "b4"), (GATE_4, "g4"), (VSS_RF, "vss_rf")),
    "S6": ((SHUNT_X, "x"), (GATE_6, "g6"), (VSS_RF, "vss_rf")),
}

FREQUENCY = 5.8e9
# 58 periods are the last 10 ns of the 30 ns tone
STACK_PERIODS = 58
LOW = 0.1  # fraction of the supply below which a drive is low
HIGH = 0.5  # and above which it is high

SEQUENCE = "in the pd sequence"
RAMP = "in the supply ramp"
TONE = "with the -25 dBm tone"
BYPASS_TONE = "with the 0 dBm tone in bypass"
POWER_DOWN_TONE = "with the 0 dBm tone in power-down"
BYPASS_PD_TONE = "with the 0 dBm tone across pd edges in bypass"
BYPASS_SEQUENCE = "in the byp sequence"
POWER_DOWN = "in the power-down operating point"
POWER_DOWN_BYPASS = "in the power-down operating point with byp high"
BYPASS = "in the bypass operating point"


def collector_emitter(nodes):
    return {
        "Q1 (mid - emit)": nodes[MID] - nodes[EMIT],
        "Q2 (coll - mid)": nodes[COLL] - nodes[MID],
        "reference HBT (iref - re)": nodes[REF] - nodes[REF_EMIT],
    }


def helper_terminals(nodes):
    # The helper is an NMOS with drain hd, gate iref and source hs. Its bulk is an isolated
    # p-well tied to hs, so Vgb, Vdb and Vsb equal Vgs, Vds and 0. The start-up clamp, the core's
    # other sg13_lv device, sits from iref to hs in the same well, so the helper's Vgs covers it too.
    return {
        "helper Vds (hd - hs)": np.abs(nodes[HELPER_DRAIN] - nodes[HELPER_SOURCE]),
        "helper Vgs (iref - hs)": np.abs(nodes[REF] - nodes[HELPER_SOURCE]),
        "helper Vgd (iref - hd)": np.abs(nodes[REF] - nodes[HELPER_DRAIN]),
    }


def switch_terminals(nodes):
    voltages = {}
    for device, ((drain, d), (gate, g), (source, s)) in SWITCHES.items():
        voltages[f"bypass {device} Vds ({d} - {s})"] = np.abs(nodes[drain] - nodes[source])
        voltages[f"bypass {device} Vgs ({g} - {s})"] = np.abs(nodes[gate] - nodes[source])
        voltages[f"bypass {device} Vgd ({g} - {d})"] = np.abs(nodes[gate] - nodes[drain])
    return voltages


def switch_bulk(nodes):
    # Printed only. The vlv row judges Vds, Vgs and Vgd, and a closed switch's gate follows the RF
    # on its channel, so Vgb can exceed Vgs.
    voltages = {}
    for device, terminals in SWITCHES.items():
        for (node, name), terminal in zip(terminals, "dgs"):
            if node != VSS:
                voltages[f"bypass {device} V{terminal}b ({name} - vss)"] = np.abs(nodes[node] - nodes[VSS])
    return voltages


def lv_terminals(nodes):
    return {**helper_terminals(nodes), **switch_terminals(nodes)}


def drive_edges(run, column, name):
    """The rise and then the fall of a drive in a transient, from 50 % crossings of its high level."""
    high = run[column].max()
    if high <= 0:
        raise BenchError(f"{name} never rises above 0 V in a transient")
    rise = crossing(run["time"], run[column], 0.5 * high, rising=True)
    fall = crossing(run["time"], run[column], 0.5 * high, rising=False, after=rise)
    if np.any(run[column][run["time"] > fall] > 0.5 * high):
        raise BenchError(f"{name} rises again after it falls")
    return [(rise, f"{name} rises"), (fall, f"{name} falls")]


def require(run, case, supply, pd, byp):
    """Refuse a run whose pd or byp is not held at the level its case needs, True for high."""
    for name, column, high in (("pd", PD, pd), ("byp", BYP, byp)):
        if high is None:
            continue
        if high and run[column].min() < HIGH * supply:
            raise BenchError(f"{name} is not held high {case}")
        if not high and run[column].max() > LOW * supply:
            raise BenchError(f"{name} is not held low {case}")


def describe(place, edges, case):
    """Where a worst case falls, as a time and its distance from the last edge before it."""
    if isinstance(place, str):
        return place
    if not edges:
        return f"at {place * 1e6:.4f} us {case}"
    before = [(place - time, name) for time, name in edges if time <= place]
    if not before:
        return f"at {place * 1e6:.4f} us {case}, before {edges[0][1]}"
    delay, name = min(before)
    since = f"{delay * 1e9:.1f} ns" if delay < 1e-6 else f"{delay * 1e6:.2f} us"
    return f"at {place * 1e6:.4f} us {case}, {since} after {name}"


def worst(waveforms, runs, points, edges, figure):
    """The greatest of waveforms over every run and operating point, printed with where it falls."""
    candidates, origin = {}, {}
    for case, run in runs.items():
        for device, values in waveforms(run).items():
            candidates[f"{device} {case}"] = (run["time"], values)
            origin[f"{device} {case}"] = (device, case)
    for case, point in points.items():
        for device, values in waveforms(point).items():
            candidates[f"{device} {case}"] = (case, values)
            origin[f"{device} {case}"] = (device, case)
    value, name, place = greatest(candidates)
    device, case = origin[name]
    print(f"worst of {figure}: {value:.4f} V on {device} {describe(place, edges.get(case, []), case)}")
    return value


def measure():
    folder = run_folder()
    sequence = read_columns(folder / "vce_tran.txt", ["time", *NODES])
    ramp = read_columns(folder / "vce_ramp.txt", ["time", *NODES])
    tone = read_columns(folder / "vce_tone.txt", ["time", *NODES])
    bypass_tone = read_columns(folder / "vce_byp_tone.txt", ["time", *NODES])
    bypass_sequence = read_columns(folder / "vce_byp_tran.txt", ["time", *NODES])
    power_down_tone = read_columns(folder / "vce_pd_tone.txt", ["time", *NODES])
    bypass_pd_tone = read_columns(folder / "vce_byp_pd_tone.txt", ["time", *NODES])
    points = {
        POWER_DOWN: read_columns(folder / "vce_op.txt", NODES, rows=1),
        POWER_DOWN_BYPASS: read_columns(folder / "vce_op_byp.txt", NODES, rows=1),
        BYPASS: read_columns(folder / "vce_byp_op.txt", NODES, rows=1),
    }

    # MODES
    supply = sequence[PD].max()
    edges = {SEQUENCE: drive_edges(sequence, PD, "pd"), RAMP: drive_edges(ramp, PD, "pd"),
             BYPASS_SEQUENCE: drive_edges(bypass_sequence, BYP, "byp"),
             BYPASS_PD_TONE: drive_edges(bypass_pd_tone, PD, "pd")}
    if ramp[PD][0] > 0.5 * ramp[PD].max():
        raise BenchError("pd in the supply ramp does not ramp up with the supply")
    require(sequence, SEQUENCE, supply, None, False)
    require(ramp, RAMP, supply, None, False)
    require(tone, TONE, supply, False, False)
    require(bypass_tone, BYPASS_TONE, supply, False, True)
    require(bypass_sequence, BYPASS_SEQUENCE, supply, False, None)
    require(power_down_tone, POWER_DOWN_TONE, supply, True, False)
    require(bypass_pd_tone, BYPASS_PD_TONE, supply, None, True)
    require(points[POWER_DOWN], POWER_DOWN, supply, True, False)
    require(points[POWER_DOWN_BYPASS], POWER_DOWN_BYPASS, supply, True, True)
    require(points[BYPASS], BYPASS, supply, False, True)
    wake = {SEQUENCE: edges[SEQUENCE][1][0], RAMP: edges[RAMP][1][0]}

    # every run for the greatest voltages
    runs = {SEQUENCE: sequence, RAMP: ramp, TONE: tone, BYPASS_TONE: bypass_tone, BYPASS_SEQUENCE: bypass_sequence,
            POWER_DOWN_TONE: power_down_tone, BYPASS_PD_TONE: bypass_pd_tone}
    results = {
        "vce_max_v": worst(collector_emitter, runs, points, edges, "vce_max_v"),
        "vlv_max_v": worst(lv_terminals, runs, points, edges, "vlv_max_v"),
    }
    worst(switch_bulk, runs, points, edges, "bulk voltages of the bypass switches, no row")

    # stack off, in the operating points, the ramp until pd falls and the tones in bypass and power-down
    candidates = {f"{name} {case}": (case, values)
                  for case, point in points.items() for name, values in collector_emitter(point).items()}
    asleep = ramp["time"] < wake[RAMP]
    for name, values in collector_emitter(ramp).items():
        candidates[f"{name} {RAMP}"] = (ramp["time"][asleep], values[asleep])
    for case, run in ((BYPASS_TONE, bypass_tone), (POWER_DOWN_TONE, power_down_tone), (BYPASS_PD_TONE, bypass_pd_tone)):
        for name, values in collector_emitter(run).items():
            candidates[f"{name} {case}"] = (run["time"], values)
    value, name, _ = greatest(candidates)
    print(f"worst of vce_pd_v: {value:.4f} V on {name}")
    results["vce_pd_v"] = value

    # Greatest supply current after pd or byp falls, the wake-up overshoot of the stack
    byp_fall = edges[BYPASS_SEQUENCE][1][0]
    peaks = {case: 1e3 * float(run[SUPPLY][run["time"] >= fall].max())
             for case, run, fall in ((SEQUENCE, sequence, wake[SEQUENCE]), (RAMP, ramp, wake[RAMP]),
                                     (BYPASS_SEQUENCE, bypass_sequence, byp_fall))}
    worst_case = max(peaks, key=peaks.get)
    print(f"worst of wake_peak_ma: {peaks[worst_case]:.4f} mA {worst_case}")
    results["wake_peak_ma"] = peaks[worst_case]
    results["vce_tone_v"] = max(float(values.max()) for values in collector_emitter(tone).values())
    results["vce_ramp_v"] = max(float(values.max()) for values in collector_emitter(ramp).values())

    # BYPASS
    results["byp_wake_peak_ma"] = peaks[BYPASS_SEQUENCE]
    base_emitter = bypass_tone[BASE] - bypass_tone[EMIT]
    print(f"Q1 Vbe {BYPASS_TONE}: {base_emitter.min():.4f} to {base_emitter.max():.4f} V")
    results["byp_vbe_peak_v"] = float(base_emitter.max())
    span = STACK_PERIODS / FREQUENCY
    stack = period_mean(bypass_tone["time"], bypass_tone[TANK], FREQUENCY, STACK_PERIODS)
    earlier = period_mean(bypass_tone["time"], bypass_tone[TANK], FREQUENCY, STACK_PERIODS,
                          stop=bypass_tone["time"][-1] - span)
    print(f"stack current (Lc) in bypass: {points[BYPASS][TANK][0] * 1e6:.4f} uA at the operating point, "
          f"{stack * 1e6:.4f} uA over the last {STACK_PERIODS} periods of the 0 dBm tone "
          f"and {earlier * 1e6:.4f} uA over the {STACK_PERIODS} before")
    results["byp_stack_ua"] = stack * 1e6
    results["byp_vce_tone_v"] = max(float(values.max()) for values in collector_emitter(bypass_tone).values())

    # POWER-DOWN AND PD EDGES IN BYPASS
    base_emitter = power_down_tone[BASE] - power_down_tone[EMIT]
    print(f"Q1 Vbe {POWER_DOWN_TONE}: {base_emitter.min():.4f} to {base_emitter.max():.4f} V")
    results["pd_vbe_peak_v"] = float(base_emitter.max())
    results["pd_stack_ua"] = 1e6 * period_mean(power_down_tone["time"], power_down_tone[TANK], FREQUENCY,
                                               STACK_PERIODS)
    results["pd_tone_supply_ua"] = 1e6 * period_mean(power_down_tone["time"], power_down_tone[SUPPLY], FREQUENCY,
                                                     STACK_PERIODS)
    print(f"{POWER_DOWN_TONE}: stack current (Lc) {results['pd_stack_ua']:.4f} uA and supply current "
          f"{results['pd_tone_supply_ua']:.4f} uA over the last {STACK_PERIODS} periods")
    base_emitter = bypass_pd_tone[BASE] - bypass_pd_tone[EMIT]
    place = bypass_pd_tone["time"][np.argmax(base_emitter)]
    print(f"Q1 Vbe {BYPASS_PD_TONE}: peak {base_emitter.max():.4f} V "
          f"{describe(place, edges[BYPASS_PD_TONE], BYPASS_PD_TONE)}")
    results["byp_pd_vbe_peak_v"] = float(base_emitter.max())
    report(results)


if __name__ == "__main__":
    main(measure)
