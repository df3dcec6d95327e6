#!/usr/bin/env python3
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from iip3 import DRAWN_CELLS, two_tone
from measure import BenchError, read_columns, value_at
from rf_post import noise_figure_db
from spice_run import ROOT, SpiceError, deck_lines, netlist_texts, printed, run, setting
from caelum.netlist import Netlist
from caelum.spice import read_wrdata

CARRIER = 5.8e9
BAND = (5.7e9, 5.9e9)
BAND_POINTS = 21
COMPARED = {"m100": -100e6, "0": 0.0, "p100": 100e6}  # model gain names and their offsets
FIT_TOLERANCE_DB = 0.05
MODEL = ROOT / "model" / "caelum_lna.sv"
SHIPPED = ROOT / "model" / "params"  # the files the radio team simulates with, one a corner
CHARACTERISER = ROOT / "benches" / "model_char.sv"
PORTS = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")


# FITTED S21

def fit_s21(frequency, s21):
    """s21, fz and fp of S21(df) = s21 (1 + j df/fz) / (1 + j df/fp) about the carrier, by linear least squares.

    Multiplying out the denominator makes the fit linear in s21, s21/fz and 1/fp (Levy's method).
    Offsets are taken in GHz to keep the columns of like size.
    """
    offset = (np.asarray(frequency, dtype=float) - CARRIER) / 1e9
    s21 = np.asarray(s21, dtype=complex)
    if offset.shape != s21.shape or offset.size < 4:
        raise BenchError("the S21 fit needs at least four frequencies, each with one S21")
    if not np.all(np.isfinite(s21)) or not np.all(np.isfinite(offset)):
        raise BenchError("the S21 to fit holds values that are not finite")
    columns = np.column_stack([np.ones_like(s21), 1j * offset, -1j * offset * s21])
    (gain, gain_over_zero, inverse_pole), *_ = np.linalg.lstsq(columns, s21, rcond=None)
    if gain == 0 or gain_over_zero == 0 or inverse_pole == 0:
        raise BenchError("the S21 fit has no zero or no pole, so it can't be written as the model's response")
    zero, pole = 1e9 * gain / gain_over_zero, 1e9 / inverse_pole
    if not pole.real > 0:
        raise BenchError(f"the fitted pole {pole:.4g} Hz is unstable, so the model would not settle")
    return complex(gain), complex(zero), complex(pole)


def fitted(frequency, gain, zero, pole):
    offset = np.asarray(frequency, dtype=float) - CARRIER
    return gain * (1 + 1j * offset / zero) / (1 + 1j * offset / pole)


def db(value):
    return 20 * np.log10(np.abs(value))


def worst_error_db(model, circuit):
    """(offset name, greatest abs difference in dB) between two dicts of complex gains by offset name."""
    if set(model) != set(circuit) or not model:
        raise BenchError("the model's and the circuit's gains are not at the same frequencies")
    gains = [*model.values(), *circuit.values()]
    if not all(np.isfinite(gain) and gain != 0 for gain in gains):
        raise BenchError("a gain of the model or the circuit is zero or not finite")
    errors = {name: abs(float(db(model[name]) - db(circuit[name]))) for name in model}
    name = max(errors, key=errors.get)
    return name, errors[name]


# BLOCK SIMULATIONS

def check_extracted(netlist_text, cells=DRAWN_CELLS):
    """Refuse a configured netlist that lacks one of the drawn cells that the rf bench simulates from its extraction.

    netlist_texts() would take a missing cell from its schematic, and the model would then be
    characterised on a circuit other than the one that the s21 row judges.
    """
    missing = [cell for cell in cells if cell not in Netlist(netlist_text).subckts]
    if missing:
        raise BenchError(f"the bench's netlist does not hold {', '.join(missing)}; list every drawn cell in the "
                         f"model bench's cell key, so that the model is characterised on the extracted IP")


def block_run(where, texts, pd):
    """S-parameters, the supply current and, in operation, the noise figure, from one deck on the configured netlist."""
    mode = "pd" if pd else "on"
    points = "1 5.8g 5.8g" if pd else f"{BAND_POINTS} {BAND[0]:g} {BAND[1]:g}"
    stimulus = ["vsup vdd_board 0 {vdd}", "isrc vdd_board iref {iref}", f"vpd pd_drive 0 {'{vdd}' if pd else 0}", "vbyp byp_drive 0 0",
                "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50", "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50"]
    control = ["set wr_singlescale", "set wr_vecnames", "op", "let supply_a = i(vamm)", "print supply_a",
               f"sp lin {points}", f"wrdata {mode}_s.txt {' '.join(PORTS)}"]
    if not pd:
        # the port resistances are noiseless in .noise, so rf_post's arithmetic adds the source
        control += ["noise v(rf_out) vport1 lin 1 5.8g 5.8g", "setplot noise1", "wrdata on_noise.txt inoise_spectrum"]
    name = f"model_{mode}"
    log = run(where.folder, name, deck_lines(where, name, texts, stimulus, control))
    supply = printed(log, ["supply_a"])["supply_a"]
    columns = read_wrdata(where.folder / f"{mode}_s.txt")
    frequency = np.real(columns.get("frequency", np.array([])))
    expected = 1 if pd else BAND_POINTS
    if any(port not in columns for port in PORTS) or frequency.size != expected:
        raise BenchError(f"{mode}_s.txt does not hold {', '.join(PORTS)} at {expected} frequencies")
    block = {"frequency": frequency, "supply_a": supply, **{port: np.asarray(columns[port]) for port in PORTS}}
    if not pd:
        noise = read_columns(where.folder / "on_noise.txt", ["frequency", "inoise_spectrum"], rows=1)
        block["nf_db"] = float(noise_figure_db(noise["inoise_spectrum"][0]))
    return block


def at(block, port, frequency):
    return complex(value_at(block["frequency"], block[port], frequency))


# PARAMETER FILE

def parameter_lines(corner, on, off, fit, iip3_dbm):
    gain, zero, pole = fit
    values = {"f0_hz": CARRIER}
    for name, value in (("s21", gain), ("fz", zero), ("fp", pole)):
        values[f"{name}_re"], values[f"{name}_im"] = value.real, value.imag
    for prefix, block in (("", on), ("pd_", off)):
        for port, name in zip(PORTS, ("s11", "s21", "s12", "s22")):
            if prefix or name != "s21":
                value = at(block, port, CARRIER)
                values[f"{prefix}{name}_re"], values[f"{prefix}{name}_im"] = value.real, value.imag
    values.update(nf_db=on["nf_db"], iip3_dbm=iip3_dbm, idd_a=on["supply_a"], ipd_a=off["supply_a"])
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"the model parameter {name} is not finite")
    lines = [f"# caelum-lna model at corner {corner}, written by benches/model.py from the S-parameters, noise and supply",
             "# currents of the IP with its core, bypass path and stack shunts extracted, and the schematic's two-tone IIP3"]
    return lines + [f"{name} = {value:.9g}" for name, value in values.items()]


# MODEL RUN

def model_run(folder, parameters):
    """What the characterisation testbench prints for the model on one parameter file."""
    program = folder / "model_char.vvp"
    compile_line = ["iverilog", "-g2012", "-o", str(program), f'-Pmodel_char.PARAM_FILE="{parameters}"',
                    str(MODEL), str(CHARACTERISER)]
    for command in (compile_line, ["vvp", "-n", str(program)]):
        try:
            result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError:
            raise BenchError(f"{command[0]} is not on the PATH, so the model can't be run") from None
        (folder / f"{Path(command[0]).name}.log").write_text(result.stdout)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} exited with {result.returncode}: {result.stdout.strip()[-400:]}")
    names = [f"gain_{offset}_{part}" for offset in COMPARED for part in ("re", "im")]
    names += ["iip3_dbm", "slope_im3_model", "nf_db", "s21_pd_db", "idd_a", "ipd_a"]
    return printed(result.stdout, names)


def shipped_error_db(folder, corner, circuit_gain, shipped=SHIPPED):
    """(model S21, abs dB error against circuit_gain) at 5.8 GHz, with the committed parameter file of the corner."""
    parameters = Path(shipped) / f"{corner}.params"
    if not parameters.is_file():
        raise BenchError(f"{parameters} not found, so the model as shipped can't be run at {corner}")
    folder = Path(folder) / "shipped"
    folder.mkdir(exist_ok=True)
    figures = model_run(folder, parameters)
    gain = complex(figures["gain_0_re"], figures["gain_0_im"])
    return gain, worst_error_db({"0": gain}, {"0": circuit_gain})[1]


# BENCH

def main():
    where = setting()
    check_extracted(where.netlist.read_text())
    texts = netlist_texts(where)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not corner:
        raise BenchError("SIGNOFF_CORNER is not set; run this bench through signoff")

    on = block_run(where, texts, pd=False)
    off = block_run(where, texts, pd=True)
    linearity = two_tone(where)

    fit = fit_s21(on["frequency"], on["s_2_1"])
    misfit = float(np.max(np.abs(db(fitted(on["frequency"], *fit)) - db(on["s_2_1"]))))
    if misfit > FIT_TOLERANCE_DB:
        raise BenchError(f"the fitted S21 is {misfit:.3f} dB from the circuit's, more than {FIT_TOLERANCE_DB} dB")
    parameters = where.folder / "caelum_lna.params"
    parameters.write_text("\n".join(parameter_lines(corner, on, off, fit, linearity["iip3_dbm"])) + "\n")

    model = model_run(where.folder, parameters)
    model_gain = {name: complex(model[f"gain_{name}_re"], model[f"gain_{name}_im"]) for name in COMPARED}
    circuit_gain = {name: at(on, "s_2_1", CARRIER + offset) for name, offset in COMPARED.items()}
    worst_at, error = worst_error_db(model_gain, circuit_gain)
    shipped_gain, shipped_error = shipped_error_db(where.folder, corner, circuit_gain["0"])

    print(f"circuit: {1e3 * on['supply_a']:.4g} mA on, {1e6 * off['supply_a']:.4g} uA in power-down "
          f"(extracted {', '.join(DRAWN_CELLS)})")
    print(f"fit: pole {fit[2].real / 1e9:.4g}{fit[2].imag / 1e9:+.4g}j GHz, zero {fit[1].real / 1e9:.4g}{fit[1].imag / 1e9:+.4g}j GHz, "
          f"within {misfit:.4f} dB from 5.7 to 5.9 GHz; the model's greatest error is at offset {worst_at}")
    print(f"s21_error_db = {error:.4f}")
    print(f"s21_db = {db(model_gain['0']):.4f}")
    print(f"iip3_dbm = {model['iip3_dbm']:.3f}")
    print(f"nf_db = {model['nf_db']:.4f}")
    print(f"slope_im3 = {linearity['slope_im3']:.4f}")
    print(f"s21_extracted_db = {db(circuit_gain['0']):.4f}")
    print(f"shipped_s21_db = {db(shipped_gain):.4f}")
    print(f"shipped_s21_error_db = {shipped_error:.4f}")
    print(f"nf_extracted_db = {on['nf_db']:.4f}")
    print(f"iip3_schematic_dbm = {linearity['iip3_dbm']:.3f}")
    print(f"s21_pd_db = {model['s21_pd_db']:.3f}")
    print(f"idd_ma = {1e3 * model['idd_a']:.4f}")
    print(f"ipd_ua = {1e6 * model['ipd_a']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
