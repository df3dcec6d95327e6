import numpy as np

from measure import (BenchError, available_gain_db, crossing, main, read_columns, report, run_folder,
                     settle_time, tone_phasors)

SOURCE = "v(rf_source)"
OUTPUT = "v(rf_out)"
PD = "v(pd_drive)"
IREF_SOURCE = "i(viref_source)"
IREF_PIN = "i(viref_pin)"
FREQUENCY = 5.8e9

# 29 periods are 5 ns, short against the wake-up and long against the tank.
PERIODS = 29
FINAL_SPAN = 200e-9
TOLERANCE_DB = 0.5
# The final window must hold within 0.005 dB, or the run is too short. A creep of that size in
# 200 ns on a 0.45 us tail leaves about 0.015 dB to come, which moves the wake by about 15 ns.
FINAL_SPREAD_DB = 0.005
# The pin must take the source's current alone, within the node leakage
FEED_TOLERANCE = 1e-3


def measure():
    data = read_columns(run_folder() / "tran.txt", ["time", SOURCE, OUTPUT, PD, IREF_SOURCE, IREF_PIN])
    time = data["time"]

    # IREF FEED
    reference = data[IREF_SOURCE].mean()
    if reference <= 0:
        raise BenchError("no current flows from the iref source")
    excess = data[IREF_PIN] - data[IREF_SOURCE]
    worst = excess[np.argmax(np.abs(excess))]
    if abs(worst) > FEED_TOLERANCE * reference:
        raise BenchError(f"the iref pin takes {worst * 1e6:+.3f} uA beside the source's {reference * 1e6:.3f} uA, "
                         "so the wake is not that of the stated reference")

    fall = crossing(time, data[PD], 0.5 * data[PD].max(), rising=False)
    starts, ends, source = tone_phasors(time, data[SOURCE], FREQUENCY, PERIODS)
    _, _, output = tone_phasors(time, data[OUTPUT], FREQUENCY, PERIODS)
    gain = available_gain_db(output, source)

    final = ends > ends[-1] - FINAL_SPAN
    if starts[final][0] < fall:
        raise BenchError("the run is too short for the final window")
    spread = gain[final].max() - gain[final].min()
    if spread > FINAL_SPREAD_DB:
        raise BenchError(f"the gain still moves by {spread:.4f} dB in the last {FINAL_SPAN * 1e9:.0f} ns")
    settled = gain[final].mean()
    wake = settle_time(ends, gain, fall, TOLERANCE_DB, settled)

    print(f"iref pin {data[IREF_PIN].mean() * 1e6:.3f} uA on average, the source's {reference * 1e6:.3f} uA")
    print(f"pd falls at {fall * 1e6:.4f} us, gain before it {gain[ends < fall].max():.2f} dB at most, "
          f"final window {spread:.4f} dB")
    report({"gain_db": settled, "wake_us": wake * 1e6})


if __name__ == "__main__":
    main(measure)
