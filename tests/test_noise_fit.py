import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from caelum import netlist, noise

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "noise_fit.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))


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
xqref1 ref rb er1 gnd npn13G2 Nx=1
xqref2 ref rb er2 gnd npn13G2 Nx=1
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


# EMITTER COUNTS OF THE SCHEMATIC CELLS

def test_emitter_counts():
    assert netlist.emitter_counts(NETLIST) == (23, 2)


def test_missing_input_device_fails():
    text = NETLIST.replace("input_device", "input_stage")
    with pytest.raises(ValueError, match="no .subckt input_device"):
        netlist.emitter_counts(text)


def test_missing_reference_instances_fails():
    text = NETLIST.replace("ref rb er", "ref ref er")
    with pytest.raises(ValueError, match="collector on ref and its base on rb"):
        netlist.emitter_counts(text)


def test_reference_is_found_by_terminal_not_by_name():
    text = NETLIST.replace("xqref", "xqr")
    assert netlist.emitter_counts(text) == (23, 2)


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


def test_reference_of_another_model_is_not_counted():
    text = NETLIST.replace("xqref2 ref rb er2 gnd npn13G2", "xqref2 ref rb er2 gnd pnpMPA")
    assert netlist.emitter_counts(text) == (23, 1)


def test_unreadable_nx_fails():
    text = NETLIST.replace("Nx=3", "Nx={cells}")
    with pytest.raises(ValueError, match="not a number"):
        netlist.emitter_counts(text)


def test_sizing_reads_a_subcircuit_and_an_instance():
    body = netlist.subcircuit(NETLIST, "input_device")
    assert body[1] == "xq2 c b e gnd npn13g2 nx = 10"
    assert body[2] == "xq3 c b e gnd npn13g2 nx=3"
    assert netlist.instance(body[1]) == ("xq2", "npn13g2", {"nx": "10"})
    with pytest.raises(ValueError, match="defined twice"):
        netlist.subcircuit(NETLIST + NETLIST.split("* cells")[1], "input_device")


# EMITTER COUNTS OF THE CORE

SCHEMATIC = (CASES / "core_schematic.spice").read_text()
EXTRACTED = (CASES / "core_extracted.spice").read_text()


@pytest.mark.parametrize("text", [SCHEMATIC, EXTRACTED])
def test_core_emitters_by_terminal(text):
    # Q1 is 10 + 10 + 4 emitters and the reference 1 + 1; the extraction's four dummies count for neither
    assert netlist.core_emitters(text) == (24, 2)


@pytest.mark.parametrize("text, old, new, message", [
    (SCHEMATIC, "xq2 c b e0 vss npn13G2 Nx=10", "xq2 c b e0 vss npn13G2 Nx=10 m=2", "xq2 carries m="),
    (EXTRACTED, "X9 mid base xstage_xq1_e0 vss npn13g2 nx=10", "X9 mid base xstage_xq1_e0 vss npn13g2 nx=10 m=2", "x9 carries m="),
    (SCHEMATIC, "xqref2 ref rb re vss npn13G2 Nx=1", "xqref2 ref rb re vss npn13G2 Nx=1 m=2", "xqref2 carries m="),
    (EXTRACTED, "X5 iref xmirror_rb re vss npn13g2 nx=1", "X5 iref xmirror_rb re vss npn13g2 m=2 nx=1", "x5 carries m="),
    (SCHEMATIC, "xq1 mid base emit vss input_device", "xq1 mid nb emit vss input_device", "collector on mid and its base on base"),
    (EXTRACTED, "mid base xstage", "mid nb xstage", "collector on mid and its base on base"),
    (SCHEMATIC, "ref rb re", "ref ref re", "collector on iref and its base on xmirror_rb"),
    (EXTRACTED, "iref xmirror_rb re", "iref net_3 re", "collector on iref and its base on xmirror_rb"),
    (EXTRACTED, "lna_core", "flat_core", "no .subckt lna_core"),
])
def test_core_emitters_fail(text, old, new, message):
    assert old in text
    with pytest.raises(ValueError, match=message):
        netlist.core_emitters(text.replace(old, new))


# INPUT DEVICE OF THE BENCH

def test_input_device_of_a_schematic_core(bench, capsys):
    cells = CASES / "core_schematic.spice"
    assert bench.input_device(cells) == (cells, 24, 2)
    assert "note" not in capsys.readouterr().out


def test_input_device_of_a_flat_core_comes_from_its_schematic(bench, capsys, monkeypatch):
    monkeypatch.setattr(bench, "SCHEMATIC", CASES / "core_schematic.spice")
    assert bench.input_device(CASES / "core_extracted.spice") == (CASES / "core_schematic.spice", 24, 2)
    assert "note: input_device is taken from tests/cases/core_schematic.spice" in capsys.readouterr().out


def test_input_device_unlike_the_core_fails(bench, monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "SCHEMATIC", CASES / "core_schematic.spice")
    cells = tmp_path / "cells.spice"
    cells.write_text(EXTRACTED.replace("X17 mid base xstage_xq1_e0 vss npn13g2 nx=4", ""))
    with pytest.raises(ValueError, match="24 emitters and Q1 in lna_core 20"):
        bench.input_device(cells)
