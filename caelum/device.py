from dataclasses import dataclass

import numpy as np

from caelum import noise
from caelum.spice import OPTRAN

DESIGN_FREQUENCY = 5.8e9  # Hz
LOW_BAND = (0.1e9, 1e9)  # Hz, where Re{Z11 - Z12} and Re{Z12} are averaged
LOW_POINTS = 10
HIGH_BAND = (10e9, 20e9)  # Hz, where Re(1/Y11) is fitted for rE + rB
HIGH_POINTS = 11
PORT_Z0 = 1.0  # ohm, see port_deck

# DC servo on the base source, run from Python
SERVO_START = 0.70  # V
SERVO_PROBE = 0.03  # V, second point of the secant
SERVO_STEP = 0.08  # V, largest move a pass
SERVO_TOLERANCE = 1e-7  # on ln(Ic)
SERVO_PASSES = 40
SMALLEST_CURRENT = 1e-18  # A, floor for the logarithm

# Tolerances are tight because every deck must land on the servo's Ic and Z = inv(Y)
# amplifies error. The extra gmin steps are there because the self-heating HBT at
# 85 C failed the default operating-point search at some biases.
OPTIONS = [".option reltol=1e-6 vntol=1e-9 abstol=1e-15 gminsteps=100"]
CONTROL = ["", ".control", OPTRAN, "set wr_singlescale", "set wr_vecnames", "option numdgt=15"]


@dataclass(frozen=True)
class Bias:
    ic: float
    ib: float
    vbe: float
    vce: float


@dataclass(frozen=True)
class BiasPoint:
    bias: Bias
    freq_low: np.ndarray
    z11_low: np.ndarray
    z12_low: np.ndarray
    freq_high: np.ndarray
    y11_high: np.ndarray
    y: np.ndarray  # 2 x 2 at freq
    freq: float
    nfmin_db: float  # ngspice's own NFmin, referred to the circuit temperature

    @property
    def ic(self):
        return self.bias.ic

    @property
    def ib(self):
        return self.bias.ib

    @property
    def rb(self):
        return noise.base_resistance(self.freq_low, self.z11_low, self.z12_low, LOW_BAND)

    @property
    def r_series(self):
        """rE + rB for the noise equations."""
        return noise.series_resistance(self.freq_high, self.y11_high, HIGH_BAND)

    @property
    def re_z12(self):
        return float(np.mean(self.z12_low.real))

    @property
    def h21(self):
        return self.y[1, 0] / self.y[0, 0]

    @property
    def ft(self):
        """fT from |h21| f at freq."""
        return abs(self.h21) * self.freq

    def nfmin_ieee_db(self, temp_c):
        return 10 * np.log10(noise.ieee_factor(10 ** (self.nfmin_db / 10), temp_c))


def port_deck(title, model_lines, device_lines):
    """The device, with nodes coll and base and a grounded emitter, between two port sources.

    The port sources carry the DC bias as well. A port source keeps its z0 in
    series at DC, so its value is the servo's node voltage plus z0 times the
    current. Nothing else touches the ports, so Z = inv(Y) is the device's own.
    Y does not depend on z0, and 1 ohm in place of 50 ohm keeps the collector
    source near Vce. At 75 mA through 50 ohm the operating point took over a
    minute to converge.
    """
    return [
        title,
        *model_lines,
        "",
        "* DEVICE",
        *device_lines,
        "",
        "* PORTS",
        f"v1 base 0 dc 0 ac 1 portnum 1 z0 {PORT_Z0:g}",
        f"v2 coll 0 dc 0 ac 1 portnum 2 z0 {PORT_Z0:g}",
        *OPTIONS,
    ]


def bias_deck(title, model_lines, device_lines):
    """The device between ideal DC sources, for the operating point alone."""
    return [
        title,
        *model_lines,
        "",
        "* DEVICE",
        *device_lines,
        "",
        "* BIAS",
        "vbase base 0 dc 0",
        "vcollector coll 0 dc 0",
        *OPTIONS,
    ]


def find_bias(folder, name, model_lines, device_lines, currents, vce=0.8):
    """Vbe that forces each collector current at vce, found by a DC servo run from Python.

    Each pass is one operating point a current with Vbe and Vce held by ideal
    sources, and a secant step on ln(Ic) moves Vbe. A feedback loop inside the
    deck was tried first and failed to converge at ss_hot and on large arrays.
    """
    target = np.array([float(current) for current in currents])
    for current in target:
        noise.require_positive("collector current", current)
    vbe = np.full(len(target), SERVO_START)
    previous = None

    for attempt in range(SERVO_PASSES):
        lines = bias_deck(f"{name} bias, pass {attempt + 1}", model_lines, device_lines) + CONTROL
        outputs = []
        for index in range(len(target)):
            lines += [
                f"alter vbase dc = {vbe[index]:.15g}",
                f"alter vcollector dc = {vce:.15g}",
                "op",
                f"wrdata {name}_bias_{index}.txt i(vbase) i(vcollector)",
                "destroy all",
            ]
            outputs.append(f"{name}_bias_{index}.txt")
        lines += [".endc", ".end"]
        folder.run(f"{name}_bias", lines, outputs)
        found = []
        for index, output in enumerate(outputs):
            table = folder.table(output)
            found.append(Bias(ic=-float(table["i(vcollector)"][0]), ib=-float(table["i(vbase)"][0]),
                              vbe=float(vbe[index]), vce=vce))
        error = np.log(np.maximum([point.ic for point in found], SMALLEST_CURRENT)) - np.log(target)
        if np.all(np.abs(error) < SERVO_TOLERANCE):
            return found

        probe = np.where(error < 0, SERVO_PROBE, -SERVO_PROBE)
        if previous is None:
            step = probe
        else:
            last_vbe, last_error = previous
            with np.errstate(divide="ignore", invalid="ignore"):
                slope = (error - last_error) / (vbe - last_vbe)
            usable = np.isfinite(slope) & (slope > 0)
            step = np.where(usable, -error / np.where(usable, slope, 1.0), probe)
        step = np.clip(step, -SERVO_STEP, SERVO_STEP)
        step = np.where(np.abs(error) < SERVO_TOLERANCE, 0.0, step)
        previous = (vbe.copy(), error)
        vbe = vbe + step
    raise RuntimeError(f"{name}: the DC servo missed Ic after {SERVO_PASSES} passes, "
                       f"worst ln error {np.max(np.abs(error)):.3g}")


def characterise(folder, name, model_lines, device_lines, currents, vce=0.8,
                 freq=DESIGN_FREQUENCY):
    """Y-parameters at freq, low-band Z-parameters and DC currents at each collector current."""
    biases = find_bias(folder, name, model_lines, device_lines, currents, vce)

    lines = port_deck(f"{name} two-port", model_lines, device_lines) + CONTROL
    outputs = []
    for index, bias in enumerate(biases):
        lines += [
            f"alter v1 dc = {bias.vbe + PORT_Z0 * bias.ib:.15g}",
            f"alter v2 dc = {bias.vce + PORT_Z0 * bias.ic:.15g}",
            "op",
            f"wrdata {name}_dc_{index}.txt i(v2)",
            f"sp lin {LOW_POINTS} {LOW_BAND[0]:g} {LOW_BAND[1]:g}",
            f"wrdata {name}_low_{index}.txt Y_1_1 Y_1_2 Y_2_1 Y_2_2",
            f"sp lin {HIGH_POINTS} {HIGH_BAND[0]:g} {HIGH_BAND[1]:g}",
            f"wrdata {name}_high_{index}.txt Y_1_1",
            f"sp lin 1 {freq:g} {freq:g} 1",
            f"wrdata {name}_rf_{index}.txt Y_1_1 Y_1_2 Y_2_1 Y_2_2 NFmin",
            "destroy all",
        ]
        outputs += [f"{name}_{kind}_{index}.txt" for kind in ("dc", "low", "high", "rf")]
    lines += [".endc", ".end"]
    folder.run(f"{name}_ports", lines, outputs)

    points = []
    for index, bias in enumerate(biases):
        ic = -float(folder.table(f"{name}_dc_{index}.txt")["i(v2)"][0])
        if abs(ic - bias.ic) > 1e-6 * bias.ic:
            raise RuntimeError(f"{name}: Ic moved from {bias.ic:.9g} A to {ic:.9g} A "
                               f"between the bias and the two-port runs")
        low_table = folder.table(f"{name}_low_{index}.txt")
        high_table = folder.table(f"{name}_high_{index}.txt")
        rf_table = folder.table(f"{name}_rf_{index}.txt")
        z_low = np.linalg.inv(_matrices(low_table))
        points.append(BiasPoint(
            bias=bias,
            freq_low=np.real(low_table["frequency"]),
            z11_low=z_low[:, 0, 0],
            z12_low=z_low[:, 0, 1],
            freq_high=np.real(high_table["frequency"]),
            y11_high=np.asarray(high_table["Y_1_1"], dtype=complex),
            y=_matrices(rf_table)[0],
            freq=freq,
            nfmin_db=float(np.real(rf_table["NFmin"][0])),
        ))
    return points


def _matrices(table):
    """A stack of 2 x 2 Y matrices, one a frequency."""
    return np.stack([np.stack([table["Y_1_1"], table["Y_1_2"]], axis=-1),
                     np.stack([table["Y_2_1"], table["Y_2_2"]], axis=-1)], axis=-2)


def emitter_resistance(points):
    return noise.emitter_resistance([point.ic for point in points],
                                    [point.re_z12 for point in points])


def point_noise(point, temp_c):
    return noise.noise_parameters(point.y[0, 0], point.y[1, 0], point.ic, point.ib,
                                  point.r_series, temp_c)


def source_sweep(folder, name, model_lines, device_lines, bias, zs, freq=DESIGN_FREQUENCY):
    """Noise factor with the source at 290 K for each source impedance in zs, from .noise.

    The source resistor is noiseless and the factor is 1 + inoise^2 / (4 k 290 Rs),
    so the result follows the IEEE definition whatever the circuit temperature.
    Xs is a fixed series L and a variable series C, which also blocks the DC.
    The base and collector sit at the servo's node voltages through chokes of
    1 H, which load the two-port by less than 1e-10 S at 5.8 GHz.
    """
    zs = noise.require_vector("zs", np.asarray(zs, dtype=complex))
    if np.any(zs.real <= 0):
        raise ValueError("every source impedance needs a positive real part")
    omega = 2 * np.pi * freq
    series_l = (zs.imag.max() + zs.real.max()) / omega
    series_c = 1 / (omega * (omega * series_l - zs.imag))

    lines = [
        f"{name} source-impedance sweep",
        *model_lines,
        "",
        "* DEVICE",
        *device_lines,
        "",
        "* BIAS",
        f"vbase drive 0 dc {bias.vbe:.15g}",
        "lbase drive base 1",
        f"vcollector supply 0 dc {bias.vce:.15g}",
        "lcollector supply coll 1",
        "",
        "* SOURCE AND LOAD",
        "vsource source 0 dc 0 ac 1",
        f"rsource source series {zs.real[0]:.12g} noisy=0",
        f"lsource series tuned {series_l:.12g}",
        f"csource tuned base {series_c[0]:.12g}",
        "cload coll out 100p",
        "rload out 0 50 noisy=0",
        *OPTIONS,
        *CONTROL,
        "op",
        f"wrdata {name}_dc.txt i(vcollector)",
    ]
    outputs = [f"{name}_dc.txt"]
    for index, (resistance, capacitance) in enumerate(zip(zs.real, series_c)):
        lines += [
            f"alter rsource = {resistance:.12g}",
            f"alter csource = {capacitance:.12g}",
            f"noise v(out) vsource lin 1 {freq:g} {freq:g}",
            f"wrdata {name}_noise_{index}.txt inoise_spectrum",
            "destroy all",
        ]
        outputs.append(f"{name}_noise_{index}.txt")
    lines += [".endc", ".end"]
    folder.run(f"{name}_noise", lines, outputs)

    ic = -float(folder.table(f"{name}_dc.txt")["i(vcollector)"][0])
    if abs(ic - bias.ic) > 1e-5 * bias.ic:
        raise RuntimeError(f"{name}: the noise deck runs at Ic = {ic:.9g} A, "
                           f"not the servo's {bias.ic:.9g} A")
    density = np.array([folder.table(output)["inoise_spectrum"][0].real for output in outputs[1:]])
    return 1 + density ** 2 / (4 * noise.BOLTZMANN * noise.T_REFERENCE * zs.real)
