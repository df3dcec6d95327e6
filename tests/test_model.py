import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
MODEL = ROOT / "model/caelum_lna.sv"
TESTBENCH = ROOT / "tests/model/caelum_lna_tb.sv"
CHARACTERISATION = ROOT / "benches/model_char.sv"
KNOWN = CASES / "model_known.params"

BOLTZMANN = 1.380649e-23
T0 = 290.0


def tool(name):
    path = shutil.which(name)
    assert path is not None, f"{name} is not on the PATH"
    return path


def simulate(tmp_path, top, sources, param_file):
    image = tmp_path / f"{top}.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", top, f'-P{top}.PARAM_FILE="{param_file}"', "-o", str(image),
         *[str(source) for source in sources]],
        capture_output=True, text=True, check=False,
    )
    assert compiled.returncode == 0, compiled.stderr
    return subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=tmp_path,
                          check=False)


def read_params(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, value = line.split("=")
            values[key.strip()] = float(value)
    return values


def fitted_s21(values, offset):
    s21 = complex(values["s21_re"], values["s21_im"])
    fz = complex(values["fz_re"], values["fz_im"])
    fp = complex(values["fp_re"], values["fp_im"])
    return s21 * (1 + 1j * offset / fz) / (1 + 1j * offset / fp)


# SELF-CHECKING TESTBENCH

def test_testbench_passes_on_known_values(tmp_path):
    result = simulate(tmp_path, "caelum_lna_tb", [MODEL, TESTBENCH], KNOWN)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS caelum_lna_tb" in result.stdout


@pytest.mark.parametrize("case, message", [
    ("model_garbled_text.params", " line 27: value of nf_db is not a single number: 'two'"),
    ("model_garbled_junk.params", " line 28: value of iip3_dbm is not a single number: '-5.0 dBm'"),
    ("model_garbled_dots.params", " line 6: value of fz_re is not a single number: '3.0.0e9'"),
    ("model_garbled_missing.params", ": key fp_im is missing"),
    ("model_garbled_unknown.params", " line 28: unknown key 'gain_db'"),
    ("model_garbled_repeated.params", " line 6: key s21_re repeated, first set on line 4"),
    ("model_garbled_infinite.params", " line 29: value of idd_a is not finite"),
    ("model_range_pole.params", " line 8: fp_re must be above 0 for a stable pole"),
])
def test_model_refuses_a_bad_parameter_file(tmp_path, case, message):
    result = simulate(tmp_path, "caelum_lna_tb", [MODEL, TESTBENCH], CASES / case)
    assert result.returncode != 0
    assert f"caelum_lna: {CASES / case}{message}" in result.stdout
    assert "PASS" not in result.stdout


def test_model_refuses_a_missing_file(tmp_path):
    missing = tmp_path / "none.params"
    result = simulate(tmp_path, "caelum_lna_tb", [MODEL, TESTBENCH], missing)
    assert result.returncode != 0
    assert f"caelum_lna: cannot open parameter file '{missing}'" in result.stdout
    assert "PASS" not in result.stdout


def test_testbench_catches_a_flipped_cubic_term(tmp_path):
    (tmp_path / "model").mkdir()
    shutil.copy(MODEL, tmp_path / "model" / MODEL.name)
    patched = subprocess.run(
        [tool("patch"), "-p1", "-d", str(tmp_path), "-i", str(ROOT / "tests/faults/model_cubic_sign.patch")],
        capture_output=True, text=True, check=False,
    )
    assert patched.returncode == 0, patched.stdout + patched.stderr
    result = simulate(tmp_path, "caelum_lna_tb", [tmp_path / "model" / MODEL.name, TESTBENCH], KNOWN)
    assert result.returncode != 0
    assert "caelum_lna_tb: " in result.stdout
    assert "PASS" not in result.stdout


# CHARACTERISATION BENCH

def test_characterisation_bench_on_known_values(tmp_path):
    result = simulate(tmp_path, "model_char", [MODEL, CHARACTERISATION], KNOWN)
    assert result.returncode == 0, result.stdout + result.stderr

    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"unexpected line: {line}"
        assert match[1] not in figures
        figures[match[1]] = float(match[2])
    assert set(figures) == {
        "gain_m100_re", "gain_m100_im", "gain_0_re", "gain_0_im", "gain_p100_re", "gain_p100_im",
        "im3_low_dbc", "im3_high_dbc", "iip3_dbm", "slope_im3_model", "nf_db", "s21_pd_db", "idd_a", "ipd_a",
    }

    values = read_params(KNOWN)
    for name, offset in [("m100", -100e6), ("0", 0.0), ("p100", 100e6)]:
        gain = complex(figures[f"gain_{name}_re"], figures[f"gain_{name}_im"])
        expected = fitted_s21(values, offset)
        assert 20 * math.log10(abs(gain / expected)) == pytest.approx(0.0, abs=0.01)
        assert math.degrees(cmath.phase(gain / expected)) == pytest.approx(0.0, abs=0.3)

    assert figures["nf_db"] == pytest.approx(values["nf_db"], abs=0.1)
    assert figures["iip3_dbm"] == pytest.approx(values["iip3_dbm"], abs=0.2)
    assert figures["slope_im3_model"] == pytest.approx(3.0, abs=0.1)
    for side in ("low", "high"):
        assert figures[f"im3_{side}_dbc"] == pytest.approx(2 * (-30.0 - values["iip3_dbm"]), abs=0.4)
    pd_s21 = complex(values["pd_s21_re"], values["pd_s21_im"])
    assert figures["s21_pd_db"] == pytest.approx(20 * math.log10(abs(pd_s21)), abs=1e-6)
    assert figures["idd_a"] == pytest.approx(values["idd_a"], rel=1e-9)
    assert figures["ipd_a"] == pytest.approx(values["ipd_a"], rel=1e-9)
