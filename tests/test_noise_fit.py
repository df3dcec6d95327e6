import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from caelum import netlist, noise

BENCH = Path(__file__).resolve().parents[1] / "benches" / "noise_fit.py"


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("noise_fit_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


NETLIST = """\
* cells
.subckt input_device c b e gnd
xq1 c b e gnd npn13G2 Nx=10
xq2 c b e gnd npn13G2 nx = 10 $ second cell
xq3 c b e gnd
+ npn13G2 Nx=3
.ends input_device

.subckt bias_mirror vcc_sw ref base gnd
xqref1 ref ref er1 gnd npn13G2 Nx=1
xqref2 ref ref er2 gnd npn13G2 Nx=1
xqhelper vcc_sw ref base gnd npn13G2 Nx=4
rf ref base 5k
.ends bias_mirror
"""


# FIT OF THE SOURCE-IMPEDANCE GRID

KNOWN = {"fmin": 1.0812, "rn": 11.3, "ysop": complex(0.0142, -0.0167)}


def known_grid(bench):
    zs = bench.source_grid(1 / KNOWN["ysop"])
    return zs, noise.noise_factor(1 / zs, KNOWN["fmin"], KNOWN["rn"], KNOWN["ysop"])


def test_fit_recovers_known_parameters(bench):
    zs, factor = known_grid(bench)
    fmin, rn, ysop, spread = noise.fit_noise_parameters(zs, factor)
    assert fmin == pytest.approx(KNOWN["fmin"], rel=1e-6)
    assert rn == pytest.approx(KNOWN["rn"], rel=1e-6)
    assert ysop.real == pytest.approx(KNOWN["ysop"].real, rel=1e-6)
    assert ysop.imag == pytest.approx(KNOWN["ysop"].imag, rel=1e-6)
    assert spread < 1e-9


def test_fit_tells_apart_a_mirrored_optimum(bench):
    zs, _ = known_grid(bench)
    mirrored = noise.noise_factor(1 / zs, KNOWN["fmin"], KNOWN["rn"], KNOWN["ysop"].conjugate())
    _, _, ysop, _ = noise.fit_noise_parameters(zs, mirrored)
    assert ysop.imag == pytest.approx(-KNOWN["ysop"].imag, rel=1e-6)


def test_fit_tells_apart_a_doubled_rn(bench):
    zs, _ = known_grid(bench)
    doubled = noise.noise_factor(1 / zs, KNOWN["fmin"], 2 * KNOWN["rn"], KNOWN["ysop"])
    fmin, rn, _, _ = noise.fit_noise_parameters(zs, doubled)
    assert rn == pytest.approx(2 * KNOWN["rn"], rel=1e-6)
    assert fmin == pytest.approx(KNOWN["fmin"], rel=1e-6)


def test_grid_sits_around_the_optimum(bench):
    zsop = complex(50.0, 44.0)
    zs = bench.source_grid(zsop)
    assert len(zs) == len(bench.GRID_R) * len(bench.GRID_X)
    assert zsop in zs
    assert zs.real.min() == pytest.approx(25.0)
    assert zs.real.max() == pytest.approx(100.0)
    assert zs.imag.min() < zsop.imag < zs.imag.max()


def test_fit_rejects_too_few_points():
    zs = np.array([50 + 10j, 60 + 10j, 70 + 10j])
    with pytest.raises(ValueError, match="five"):
        noise.fit_noise_parameters(zs, np.full(3, 1.2))


def test_fit_rejects_nan(bench):
    zs, factor = known_grid(bench)
    factor[4] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        noise.fit_noise_parameters(zs, factor)


def test_fit_rejects_a_factor_below_one(bench):
    zs, factor = known_grid(bench)
    factor[0] = 0.9
    with pytest.raises(ValueError, match="below 1"):
        noise.fit_noise_parameters(zs, factor)


# EMITTER COUNTS FROM THE NETLIST

def test_emitter_counts():
    assert netlist.emitter_counts(NETLIST) == (23, 2)


def test_missing_input_device_fails():
    text = NETLIST.replace("input_device", "input_stage")
    with pytest.raises(ValueError, match="no .subckt input_device"):
        netlist.emitter_counts(text)


def test_missing_reference_instances_fails():
    text = NETLIST.replace("xqref", "xqr")
    with pytest.raises(ValueError, match="xqref"):
        netlist.emitter_counts(text)


def test_missing_mirror_fails():
    text = NETLIST.split(".subckt bias_mirror")[0]
    with pytest.raises(ValueError, match="no .subckt bias_mirror"):
        netlist.emitter_counts(text)


def test_zero_emitters_fail():
    text = NETLIST.replace("Nx=3", "Nx=0")
    with pytest.raises(ValueError, match="whole number"):
        netlist.emitter_counts(text)


def test_multiplier_fails():
    text = NETLIST.replace("xq1 c b e gnd npn13G2 Nx=10", "xq1 c b e gnd npn13G2 Nx=10 m=4")
    with pytest.raises(ValueError, match="m="):
        netlist.emitter_counts(text)


def test_unterminated_subcircuit_fails():
    text = NETLIST.replace(".ends input_device", "")
    with pytest.raises(ValueError, match="no .ends"):
        netlist.emitter_counts(text)


def test_wire_loads_are_not_counted():
    text = NETLIST.replace("xq3 c b e gnd", "xwire b gnd cparasitic c=12f\nxq3 c b e gnd")
    assert netlist.emitter_counts(text) == (23, 2)


def test_reference_of_another_model_fails():
    text = NETLIST.replace("xqref2 ref ref er2 gnd npn13G2", "xqref2 ref ref er2 gnd pnpMPA")
    with pytest.raises(ValueError, match="expected npn13g2"):
        netlist.emitter_counts(text)


def test_unreadable_nx_fails():
    text = NETLIST.replace("Nx=3", "Nx={cells}")
    with pytest.raises(ValueError, match="not a number"):
        netlist.emitter_counts(text)
