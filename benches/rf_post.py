import warnings

import numpy as np

from measure import BenchError, main, read_columns, report, run_folder, value_at, worst_in_band

CARRIER = 5.8e9
BAND = (5.7e9, 5.9e9)
SPAN = (0.1e9, 20e9)
WIDE_SPAN = (0.1e9, 40e9)
SOURCE_OHMS = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0


def read_network(path):
    import skrf

    if not path.is_file():
        raise BenchError(f"{path} is missing, so the S-parameter sweep wrote nothing")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise BenchError(f"{path} is not a readable Touchstone file ({error})") from None
    if network.nports != 2 or len(network.f) < 2 or not np.all(np.isfinite(network.s)):
        raise BenchError(f"{path} is not a finite two-port sweep")
    if network.f[0] > WIDE_SPAN[0] * (1 + 1e-6) or network.f[-1] < WIDE_SPAN[1] * (1 - 1e-6):
        raise BenchError(f"{path} does not span {WIDE_SPAN[0]:g} to {WIDE_SPAN[1]:g} Hz")
    return network


def noise_figure_db(input_noise):
    """IEEE noise figure from the input-referred noise density of the amplifier alone.

    The port resistances are noiseless, so inoise holds the amplifier's noise referred to
    the source voltage, and the source adds 4 k T0 R at 290 K.
    """
    if not input_noise > 0:
        raise BenchError("the input-referred noise is not positive")
    return 10 * np.log10(1 + input_noise**2 / (4 * BOLTZMANN * T0 * SOURCE_OHMS))


def measure():
    folder = run_folder()
    network = read_network(folder / "rf.s2p")
    noise = read_columns(folder / "rf_noise.txt", ["frequency", "inoise_spectrum"], rows=31)

    frequency = network.f
    s21_db = network.s_db[:, 1, 0]
    s11_db = network.s_db[:, 0, 0]
    rollett = network.stability
    determinant = np.abs(np.linalg.det(network.s))

    s11_worst, s11_at = worst_in_band(frequency, s11_db, *BAND, worst=max)
    k_min, k_at = worst_in_band(frequency, rollett, *SPAN, worst=min)
    delta_max, delta_at = worst_in_band(frequency, determinant, *SPAN, worst=max)
    k_min_40, k_40_at = worst_in_band(frequency, rollett, *WIDE_SPAN, worst=min)
    spot = value_at(noise["frequency"], noise["inoise_spectrum"], CARRIER)

    print(f"worst S11 in band at {s11_at / 1e9:.3f} GHz, least k at {k_at / 1e9:.2f} GHz "
          f"({k_40_at / 1e9:.2f} GHz up to 40 GHz), greatest |Delta| at {delta_at / 1e9:.2f} GHz")
    report({
        "s21_db": value_at(frequency, s21_db, CARRIER),
        "s11_max_db": s11_worst,
        "nf_db": noise_figure_db(spot),
        "k_min": k_min,
        "delta_max": delta_max,
        "k_min_40": k_min_40,
    })


if __name__ == "__main__":
    main(measure)
