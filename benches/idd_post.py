import sys
from pathlib import Path

import numpy as np

from measure import BenchError, crossing, main, mean_over, read_columns, report, run_folder, settled_mean

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from caelum.netlist import core_emitters  # noqa: E402

SUPPLY = "i(vamm)"
IREF = "i(viref_pin)"
IREF_PIN = "v(iref)"
TANK = "l.xdut.xout.xlc.l1#branch"
PD = "v(pd_drive)"
BYP = "v(byp_drive)"
BIAS_NODES = {"base": "v(xdut.base)", "emit": "v(xdut.emit)", "mid": "v(xdut.xcore.mid)",
              "coll": "v(xdut.coll)", "vb2": "v(xdut.xcore.vb2)", "hs": "v(xdut.xcore.hs)"}

# Each window ends GUARD before the edge that ends its state, and the bypass window closes the run.
NORMAL_SPAN = 2e-6
STANDBY_SPAN = 8e-6
GUARD = 20e-9
SETTLED = 0.01


def held_window(time, levels, window, name):
    """Refuse a window in which a drive is not at the level the state needs throughout.

    levels maps a label to (signal, threshold, high), where high says whether the signal
    must stay above the threshold or below it.
    """
    if window[0] < time[0] or window[1] > time[-1]:
        raise BenchError(f"the run is too short for the {name} window")
    inside = (time >= window[0]) & (time <= window[1])
    for label, (signal, threshold, high) in levels.items():
        held = signal[inside] > threshold if high else signal[inside] < threshold
        if not np.all(held):
            raise BenchError(f"{label} is not {'high' if high else 'low'} throughout the {name} window")
    return window


def measure():
    data = read_columns(run_folder() / "idd.txt",
                        ["time", SUPPLY, IREF, IREF_PIN, TANK, PD, BYP, *BIAS_NODES.values()])
    time = data["time"]

    # EDGES
    drive_level = 0.5 * data[PD].max()
    reference_level = 0.5 * data[IREF].max()
    pd_rise = crossing(time, data[PD], drive_level, rising=True)
    pd_fall = crossing(time, data[PD], drive_level, rising=False, after=pd_rise)
    byp_rise = crossing(time, data[BYP], drive_level, rising=True)
    iref_on = crossing(time, data[IREF], reference_level, rising=True, after=byp_rise)

    # WINDOWS
    def state(pd, byp, iref):
        return {"pd": (data[PD], drive_level, pd), "byp": (data[BYP], drive_level, byp),
                "iref": (data[IREF], reference_level, iref)}

    normal = held_window(time, state(False, False, True), (pd_rise - GUARD - NORMAL_SPAN, pd_rise - GUARD),
                         "normal")
    standby = held_window(time, state(True, False, False), (byp_rise - GUARD - STANDBY_SPAN, byp_rise - GUARD),
                          "power-down with byp low")
    standby_byp = held_window(time, state(True, True, False), (iref_on - GUARD - STANDBY_SPAN, iref_on - GUARD),
                              "power-down with byp high")
    bypass = held_window(time, state(False, True, True), (time[-1] - STANDBY_SPAN, time[-1]), "bypass")
    if standby[0] < pd_rise or standby_byp[0] < byp_rise or bypass[0] < pd_fall:
        raise BenchError("a stack-off window starts before the edge that enters its state")

    # OPERATION
    supply = settled_mean(time, data[SUPPLY], *normal, SETTLED)
    reference = settled_mean(time, data[IREF], *normal, SETTLED)
    reference_pin = settled_mean(time, data[IREF_PIN], *normal, SETTLED)
    stack = settled_mean(time, data[TANK], *normal, SETTLED)
    cells = run_folder() / "cells.spice"
    if not cells.is_file():
        raise BenchError(f"{cells} not found, so the emitter ratio is unknown")
    try:
        q1, reference_emitters = core_emitters(cells.read_text())
    except ValueError as error:
        raise BenchError(str(error)) from error
    emitter_ratio = q1 / reference_emitters
    if reference <= 0:
        raise BenchError("no current flows into the iref pin in normal operation")

    print(f"stack current (Lc) {stack * 1e3:.4f} mA, emitter ratio {q1}/{reference_emitters}")
    bias = {name: settled_mean(time, data[node], *normal, SETTLED) for name, node in BIAS_NODES.items()}
    print(f"bias in operation: Q1 Vbe {bias['base'] - bias['emit']:.3f} V, "
          f"Q1 Vce {bias['mid'] - bias['emit']:.3f} V, Q2 Vce {bias['coll'] - bias['mid']:.3f} V, "
          f"vb2 {bias['vb2']:.3f} V, helper source {bias['hs']:.3f} V")

    # STACK OFF
    standby_current = {byp: settled_mean(time, data[SUPPLY], *window, SETTLED)
                       for byp, window in (("low", standby), ("high", standby_byp))}
    worst = max(standby_current, key=standby_current.get)
    print(f"power-down supply current {standby_current['low'] * 1e6:.4f} uA with byp low, "
          f"{standby_current['high'] * 1e6:.4f} uA with byp high, worst with byp {worst}")
    bypass_supply = settled_mean(time, data[SUPPLY], *bypass, SETTLED)
    print(f"bypass: stack current (Lc) {mean_over(time, data[TANK], *bypass) * 1e6:.4f} uA, "
          f"iref pin {mean_over(time, data[IREF_PIN], *bypass):.3f} V")

    report({
        "idd_ma": supply * 1e3,
        "ipd_ua": standby_current[worst] * 1e6,
        "byp_idd_ua": bypass_supply * 1e6,
        "iref_ua": reference * 1e6,
        "viref_v": reference_pin,
        "mirror_ratio": stack / (emitter_ratio * reference),
    })


if __name__ == "__main__":
    main(measure)
