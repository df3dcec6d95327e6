import sys
from pathlib import Path

from measure import BenchError, crossing, main, read_columns, report, run_folder, settled_mean

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from caelum.netlist import core_emitters  # noqa: E402

SUPPLY = "i(vamm)"
IREF_SOURCE = "i(viref)"
IREF_SHUNT = "@riref[i]"
IREF_PIN = "v(iref)"
TANK = "l.xdut.xout.xlc.l1#branch"
PD = "v(pd_drive)"
BIAS_NODES = {"base": "v(xdut.base)", "emit": "v(xdut.emit)", "mid": "v(xdut.xcore.mid)",
              "coll": "v(xdut.coll)", "vb2": "v(xdut.xcore.vb2)", "hs": "v(xdut.xcore.hs)"}

# The normal window ends just before pd rises, and the power-down window closes the run.
NORMAL_SPAN = 2e-6
POWER_DOWN_SPAN = 8e-6
GUARD = 20e-9
SETTLED = 0.01


def measure():
    data = read_columns(run_folder() / "idd.txt",
                        ["time", SUPPLY, IREF_SOURCE, IREF_SHUNT, IREF_PIN, TANK, PD, *BIAS_NODES.values()])
    time = data["time"]

    rise = crossing(time, data[PD], 0.5 * data[PD].max(), rising=True)
    normal = (rise - GUARD - NORMAL_SPAN, rise - GUARD)
    power_down = (time[-1] - POWER_DOWN_SPAN, time[-1])
    if normal[0] < time[0] or power_down[0] < rise:
        raise BenchError("the run is too short for both averaging windows")

    supply = settled_mean(time, data[SUPPLY], *normal, SETTLED)
    standby = settled_mean(time, data[SUPPLY], *power_down, SETTLED)
    reference = settled_mean(time, data[IREF_SOURCE] + data[IREF_SHUNT], *normal, SETTLED)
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
    report({
        "idd_ma": supply * 1e3,
        "ipd_ua": standby * 1e6,
        "iref_ua": reference * 1e6,
        "viref_v": reference_pin,
        "mirror_ratio": stack / (emitter_ratio * reference),
    })


if __name__ == "__main__":
    main(measure)
