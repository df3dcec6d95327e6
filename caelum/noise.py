import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23  # J/K
CHARGE = 1.602176634e-19  # C
KELVIN = 273.15
T_REFERENCE = 290.0  # K, source temperature of the IEEE noise figure


@dataclass(frozen=True)
class NoiseParameters:
    rn: float  # ohm, referred to the device temperature
    ysop: complex  # S
    fmin: float  # linear, referred to the device temperature
    temp_c: float

    @property
    def gsop(self):
        return self.ysop.real

    @property
    def bsop(self):
        return self.ysop.imag

    @property
    def zsop(self):
        return 1 / self.ysop

    @property
    def fmin_ieee(self):
        return ieee_factor(self.fmin, self.temp_c)

    @property
    def fmin_db(self):
        """Fmin in dB with the source at 290 K."""
        return 10 * math.log10(self.fmin_ieee)


@dataclass(frozen=True)
class Device:
    y11: complex
    y21: complex
    ic: float
    ib: float
    r_series: float
    temp_c: float


# INPUT CHECKS

def require_finite(name, value):
    if not np.all(np.isfinite(value)):
        raise ValueError(f"{name} is not finite: {value}")


def require_positive(name, value):
    require_finite(name, value)
    if not value > 0:
        raise ValueError(f"{name} must be positive, got {value}")


def require_vector(name, value, length=None):
    array = np.asarray(value)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if length is not None and array.shape[0] != length:
        raise ValueError(f"{name} has {array.shape[0]} points, expected {length}")
    require_finite(name, array)
    return array


def require_scalar(name, value):
    array = np.asarray(value)
    if array.ndim != 0:
        raise ValueError(f"{name} must be a single value, got shape {array.shape}")
    require_finite(name, array)
    return array.item()


# EQUATIONS

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def ieee_factor(f_device, temp_c):
    """Refers a noise factor taken against a source at the device temperature to 290 K."""
    return 1 + (f_device - 1) * (temp_c + KELVIN) / T_REFERENCE


def correlation_terms(y11, y21, ic, ib, r_series, temp_c):
    """C11, C22 and C12 of the input-referred noise sources, normalised by 4kT."""
    y11 = complex(require_scalar("y11", y11))
    y21 = complex(require_scalar("y21", y21))
    ic = require_scalar("ic", ic)
    ib = require_scalar("ib", ib)
    r_series = require_scalar("r_series", r_series)
    temp_c = require_scalar("temp_c", temp_c)
    require_positive("ic", ic)
    require_positive("ib", ib)
    require_positive("|y21|", abs(y21))
    if r_series < 0:
        raise ValueError(f"r_series must not be negative, got {r_series}")
    if temp_c + KELVIN <= 0:
        raise ValueError(f"temp_c is below absolute zero: {temp_c}")

    vt = thermal_voltage(temp_c)
    y21_sq = abs(y21) ** 2
    c11 = ic / (2 * vt * y21_sq) + r_series
    c22 = (ib * y21_sq + ic * abs(y11) ** 2) / (2 * vt * y21_sq)
    c12 = ic * y11.conjugate() / (2 * vt * y21_sq)
    return c11, c22, c12


def noise_parameters(y11, y21, ic, ib, r_series, temp_c):
    """Rn, Ysop and Fmin by equations (7) to (9) of Voinigescu et al., Section II."""
    c11, c22, c12 = correlation_terms(y11, y21, ic, ib, r_series, temp_c)
    rn = c11
    radicand = c22 / c11 - (c12.imag / c11) ** 2
    if radicand <= 0:
        raise ValueError(f"no real Gsop: C22/C11 - (Im C12/C11)^2 = {radicand}")
    gsop = math.sqrt(radicand)
    bsop = c12.imag / c11
    fmin = 1 + 2 * (c12.real + c11 * gsop)
    return NoiseParameters(rn=rn, ysop=complex(gsop, bsop), fmin=fmin, temp_c=temp_c)


def device_noise(device):
    return noise_parameters(device.y11, device.y21, device.ic, device.ib,
                            device.r_series, device.temp_c)


# SERIES RESISTANCE FROM Y11

def series_resistance(freq, y11, band=(10e9, 20e9)):
    """rE + rB as the intercept of Re(1/Y11) against 1/f^2 over the band, collector shorted.

    Well above f_beta, h11 = 1/Y11 tends to rB + rE plus g_pi / (w C_in)^2, and the
    last term falls as 1/f^2. This stands in for Re{Z11 - Z12} of Section III, which on
    the kit's npn13G2 carries a collector-substrate term that no band removes.
    """
    freq = require_vector("freq", freq)
    y11 = require_vector("y11", y11, len(freq))
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"the series-resistance fit needs three frequencies or more "
                         f"between {band[0]:g} and {band[1]:g} Hz")
    if np.any(y11[inside] == 0):
        raise ValueError("Y11 is zero inside the band")
    _, intercept = np.polyfit(1 / freq[inside] ** 2, (1 / y11[inside]).real, 1)
    if intercept <= 0:
        raise ValueError(f"the series-resistance fit gave {intercept:g} ohm")
    return float(intercept)


# RESISTANCES FROM Z-PARAMETERS (SECTION III)

def base_resistance(freq, z11, z12, band=(0.1e9, 1e9)):
    """rB as Re{Z11 - Z12} averaged over the band (Section III)."""
    freq = require_vector("freq", freq)
    z11 = require_vector("z11", z11, len(freq))
    z12 = require_vector("z12", z12, len(freq))
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if not inside.any():
        raise ValueError(f"no frequency between {band[0]:g} and {band[1]:g} Hz")
    return float(np.mean((z11 - z12).real[inside]))


def emitter_resistance(ic, re_z12):
    """rE as the intercept of Re{Z12} against 1/Ic (Section III)."""
    ic = require_vector("ic", ic)
    re_z12 = require_vector("re_z12", re_z12, len(ic))
    if len(ic) < 2:
        raise ValueError("rE needs Re{Z12} at two collector currents or more")
    if np.any(ic <= 0):
        raise ValueError(f"collector currents must be positive, got {ic}")
    if len(np.unique(ic)) < 2:
        raise ValueError("rE needs two different collector currents")
    _, intercept = np.polyfit(1 / ic, np.real(re_z12), 1)
    return float(intercept)


# DEVICE FILES

def read_device(path):
    """A device's Y11, Y21, DC currents, rE + rB and temperature from a TOML file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"device file {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"device file {path} is not TOML: {error}") from error
    device = data.get("device")
    if device is None:
        raise ValueError(f"device file {path} has no [device] table")

    def number(key):
        if key not in device:
            raise ValueError(f"device file {path} has no {key}")
        value = device[key]
        if isinstance(value, list):
            if len(value) != 2 or not all(isinstance(part, (int, float)) for part in value):
                raise ValueError(f"{key} in {path} must be [real, imaginary], got {value}")
            value = complex(value[0], value[1])
        elif not isinstance(value, (int, float)):
            raise ValueError(f"{key} in {path} is not a number: {value!r}")
        require_finite(key, value)
        return value

    return Device(
        y11=complex(number("y11")),
        y21=complex(number("y21")),
        ic=float(number("ic")),
        ib=float(number("ib")),
        r_series=float(number("r_series")),
        temp_c=float(number("temp_c")),
    )


# SOURCE-IMPEDANCE FIT

def noise_factor(ys, fmin, rn, ysop):
    """F = Fmin + (Rn / Gs) |Ys - Ysop|^2."""
    ys = np.asarray(ys, dtype=complex)
    return fmin + rn / ys.real * np.abs(ys - ysop) ** 2


def fit_noise_parameters(zs, factor):
    """Fmin, Rn and Ysop fitted to noise factors measured at source impedances zs.

    The linear form F Gs = A Gs + B |Ys|^2 + C Bs + D, with B = Rn,
    C = -2 Rn Bsop and D = Rn |Ysop|^2, seeds a least-squares fit on the four
    noise parameters themselves.
    """
    zs = require_vector("zs", zs)
    factor = require_vector("factor", factor, len(zs))
    if len(zs) < 5:
        raise ValueError(f"the fit needs five source impedances or more, got {len(zs)}")
    if np.any(zs.real <= 0):
        raise ValueError("every source impedance needs a positive real part")
    if np.any(factor < 1):
        raise ValueError(f"a noise factor below 1 can't be fitted: {factor.min()}")
    ys = 1 / zs
    gs, bs = ys.real, ys.imag

    design = np.column_stack([gs, np.abs(ys) ** 2, bs, np.ones_like(gs)])
    (a, b, c, d), *_ = np.linalg.lstsq(design, factor * gs, rcond=None)
    if b <= 0:
        raise ValueError(f"the grid gives no positive Rn (linear fit {b:g} ohm)")
    bsop = -c / (2 * b)
    gsop = math.sqrt(max(d / b - bsop ** 2, 1e-12 * d / b))
    start = np.array([a + 2 * b * gsop, b, gsop, bsop])

    def residual(x):
        return noise_factor(ys, x[0], x[1], complex(x[2], x[3])) - factor

    scale = np.abs(start) + 1e-12
    result = least_squares(residual, start, x_scale=scale, xtol=1e-14, ftol=1e-14,
                           gtol=1e-14, max_nfev=1000)
    if not result.success:
        raise ValueError(f"the noise-parameter fit did not converge: {result.message}")
    fmin, rn, gsop, bsop = result.x
    if rn <= 0 or gsop <= 0:
        raise ValueError(f"the fit gave Rn {rn:g} ohm and Gsop {gsop:g} S, which are unphysical")
    spread = float(np.sqrt(np.mean(result.fun ** 2)))
    return fmin, rn, complex(gsop, bsop), spread
