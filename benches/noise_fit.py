#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from caelum import device, netlist, noise, spice  # noqa: E402
from spice_run import setting  # noqa: E402

VCE = 0.8  # V
GRID_R = (0.5, 0.7, 1.0, 1.4, 2.0)  # times Rsopt
GRID_X = (-0.8, -0.4, 0.0, 0.4, 0.8)  # times Rsopt, about Xsopt
SCHEMATIC = ROOT / "circuit/input_device.spice"


def input_device(cells):
    """(file that holds input_device, Q1 emitters, reference emitters) for the configured cells.

    The emitters are counted in the core. A flat extracted core has no input_device, so its schematic
    is taken, and it must hold as many emitters as Q1 in the core.
    """
    text = cells.read_text()
    q1_emitters, reference_emitters = netlist.core_emitters(text)
    cell = netlist.INPUT_DEVICE[0]
    if cell not in netlist.Netlist(text).subckts:
        print(f"note: {cell} is taken from {SCHEMATIC.relative_to(ROOT)}, since the bench's netlist does not hold it")
        cells = SCHEMATIC
        text = cells.read_text()
    device_emitters = netlist.emitters_on(netlist.Netlist(text), *netlist.INPUT_DEVICE)
    if device_emitters != q1_emitters:
        raise ValueError(f"{cell} in {cells.name} has {device_emitters} emitters and Q1 in {netlist.CORE} "
                         f"{q1_emitters}, so the device sized here is not the core's")
    return cells, q1_emitters, reference_emitters


def source_grid(zsop):
    """Source impedances around the equations' optimum, one a grid point."""
    return np.array([complex(zsop.real * r, zsop.imag + zsop.real * x)
                     for r in GRID_R for x in GRID_X])


def main():
    signoff = setting()
    folder = spice.RunFolder(signoff.folder, own_init=False)
    header, cells = signoff.header, signoff.netlist
    iref = signoff.parameter("iref")
    temp_c = signoff.parameter("temp")

    # DESIGN BIAS
    device_cells, q1_emitters, reference_emitters = input_device(cells)
    ic = iref * q1_emitters / reference_emitters
    models = [f".include {header}", f".include {device_cells}"]
    dut = ["xdut coll base 0 0 input_device"]
    print(f"input_device: {q1_emitters} emitters against {reference_emitters} "
          f"reference emitters, Ic {ic * 1e3:.4g} mA at Vce {VCE} V")

    # EQUATIONS
    design, = device.characterise(folder, "device", models, dut, [ic], VCE)
    equations = device.point_noise(design, temp_c)
    print(f"equations: rE + rB {design.r_series:.4g} ohm, Rn {equations.rn:.4g} ohm, "
          f"Zsopt {equations.zsop.real:.4g}{equations.zsop.imag:+.4g}j ohm")
    print(f"ngspice's own .sp noise gives NFmin {design.nfmin_ieee_db(temp_c):.4f} dB at 290 K")

    # SOURCE-IMPEDANCE SWEEP
    zs = source_grid(equations.zsop)
    factor = device.source_sweep(folder, "sweep", models, dut, design.bias, zs)
    fmin, rn, ysop, spread = noise.fit_noise_parameters(zs, factor)
    zsop = 1 / ysop
    print(f"fit over {len(zs)} source impedances: Rn {rn:.4g} ohm at 290 K, "
          f"Zsopt {zsop.real:.4g}{zsop.imag:+.4g}j ohm, rms residual {spread:.2g}")

    fmin_eq_db = equations.fmin_db
    fmin_fit_db = 10 * math.log10(fmin)
    print(f"fmin_error_db = {abs(fmin_fit_db - fmin_eq_db):.4f}")
    print(f"fmin_eq_db = {fmin_eq_db:.4f}")
    print(f"fmin_fit_db = {fmin_fit_db:.4f}")
    print(f"rsopt_ohm = {equations.zsop.real:.3f}")
    print(f"rsopt_fit_ohm = {zsop.real:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, RuntimeError) as error:
        print(f"noise_fit failed: {error}", file=sys.stderr)
        sys.exit(1)
