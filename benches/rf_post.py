import warnings

import numpy as np

from measure import BenchError, main, read_columns, report, run_folder, value_at, worst_in_band

CARRIER = 5.8e9
BAND = (5.7e9, 5.9e9)
SPAN = (0.1e9, 20e9)
WIDE_SPAN = (0.1e9, 40e9)
WLAN = (5.15e9, 5.925e9)
SOURCE_OHMS = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0


def read_network(path, span=WIDE_SPAN):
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
    if network.f[0] > span[0] * (1 + 1e-6) or network.f[-1] < span[1] * (1 - 1e-6):
        raise BenchError(f"{path} does not span {span[0]:g} to {span[1]:g} Hz")
    return network


def noise_figure_db(input_noise):
    """IEEE noise figure from the input-referred noise density of the amplifier alone.

    The port resistances are noiseless, so inoise holds the amplifier's noise referred to
    the source voltage, and the source adds 4 k T0 R at 290 K.
    """
    if not input_noise > 0:
        raise BenchError("the input-referred noise is not positive")
    return 10 * np.log10(1 + input_noise**2 / (4 * BOLTZMANN * T0 * SOURCE_OHMS))


def mode_figures(network, prefix):
    """S-parameter figures of one mode, each named with the mode's prefix."""
    frequency = network.f
    s11_db, s21_db = network.s_db[:, 0, 0], network.s_db[:, 1, 0]
    s12_db, s22_db = network.s_db[:, 0, 1], network.s_db[:, 1, 1]
    rollett = network.stability
    determinant = np.abs(np.linalg.det(network.s))
    figures, places = {}, {}
    figures["s21_db"] = value_at(frequency, s21_db, CARRIER)
    figures["s11_max_db"], places["S11"] = worst_in_band(frequency, s11_db, *BAND, worst=max)
    figures["s22_max_db"], places["S22"] = worst_in_band(frequency, s22_db, *BAND, worst=max)
    figures["s12_max_db"], places["S12"] = worst_in_band(frequency, s12_db, *BAND, worst=max)
    figures["k_min"], places["k"] = worst_in_band(frequency, rollett, *SPAN, worst=min)
    figures["delta_max"], places["|Delta|"] = worst_in_band(frequency, determinant, *SPAN, worst=max)
    figures["k_min_40"], places["k to 40 GHz"] = worst_in_band(frequency, rollett, *WIDE_SPAN, worst=min)
    figures["wlan_s21_min_db"], places["S21 (WLAN)"] = worst_in_band(frequency, s21_db, *WLAN, worst=min)
    figures["wlan_s11_max_db"], places["S11 (WLAN)"] = worst_in_band(frequency, s11_db, *WLAN, worst=max)
    figures["wlan_s22_max_db"], places["S22 (WLAN)"] = worst_in_band(frequency, s22_db, *WLAN, worst=max)
    mode = "bypass" if prefix else "high gain"
    print(f"{mode}: " + ", ".join(f"{name} worst at {at / 1e9:.3f} GHz" for name, at in places.items()))
    return {prefix + name: value for name, value in figures.items()}


def open_path_s12_db(network):
    """Greatest S12 of the open bypass path alone, from 0.1 to 20 GHz."""
    s12_db, at = worst_in_band(network.f, network.s_db[:, 0, 1], *SPAN, worst=max)
    print(f"open path alone: greatest S12 to 20 GHz at {at / 1e9:.2f} GHz")
    return s12_db


def measure():
    folder = run_folder()
    high = read_network(folder / "rf.s2p")
    bypass = read_network(folder / "rf_bypass.s2p")
    noise = read_columns(folder / "rf_noise.txt", ["frequency", "inoise_spectrum"], rows=31)

    figures = mode_figures(high, "")
    figures.update(mode_figures(bypass, "byp_"))
    figures["byp_step_db"] = figures["s21_db"] - figures["byp_s21_db"]
    figures["nf_db"] = noise_figure_db(value_at(noise["frequency"], noise["inoise_spectrum"], CARRIER))
    report(figures)


if __name__ == "__main__":
    main(measure)
