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
# The reference run starts at the operating point with pd low, so its gain is the settled gain once
# the tank has filled: its last 100 ns must hold within 0.005 dB.
REFERENCE_SPAN = 100e-9
REFERENCE_SPREAD_DB = 0.005
# The window starts no earlier than this into the reference run, where the tank has filled
FILL_SPAN = 25e-9
# The wake run's final window must come within a fifth of the tolerance of the reference, or the
# run ended too early, or the operating point is not the state that the wake-up settles to.
AGREEMENT_DB = 0.1
# pd at most this high is low
PD_LOW_V = 0.1
# The pin must take the source's current alone, within the node leakage
FEED_TOLERANCE = 1e-3
COLUMNS = ["time", SOURCE, OUTPUT, PD, IREF_SOURCE, IREF_PIN]


def gain_windows(data):
    """The tone's available gain in windows of PERIODS periods, with the windows' start and end times."""
    starts, ends, source = tone_phasors(data["time"], data[SOURCE], FREQUENCY, PERIODS)
    _, _, output = tone_phasors(data["time"], data[OUTPUT], FREQUENCY, PERIODS)
    return starts, ends, available_gain_db(output, source)


def check_feed(data):
    """The iref pin must take the source's current alone."""
    reference = data[IREF_SOURCE].mean()
    if reference <= 0:
        raise BenchError("no current flows from the iref source")
    excess = data[IREF_PIN] - data[IREF_SOURCE]
    worst = excess[np.argmax(np.abs(excess))]
    if abs(worst) > FEED_TOLERANCE * reference:
        raise BenchError(f"the iref pin takes {worst * 1e6:+.3f} uA beside the source's {reference * 1e6:.3f} uA, "
                         "so the wake is not that of the stated reference")
    return reference


def settled_reference():
    """The gain at the operating point with pd low, from the last REFERENCE_SPAN of the reference run."""
    data = read_columns(run_folder() / "tran_awake.txt", COLUMNS)
    if data[PD].max() > PD_LOW_V:
        raise BenchError(f"pd rises to {data[PD].max():.3f} V in the reference run, which must hold it low")
    starts, ends, gain = gain_windows(data)
    window = ends > ends[-1] - REFERENCE_SPAN
    if starts[window][0] < data["time"][0] + FILL_SPAN:
        raise BenchError("the reference run is too short for its window")
    spread = gain[window].max() - gain[window].min()
    if spread > REFERENCE_SPREAD_DB:
        raise BenchError(f"the reference gain still moves by {spread:.4f} dB in its last {REFERENCE_SPAN * 1e9:.0f} ns")
    return gain[window].mean()


def measure():
    data = read_columns(run_folder() / "tran.txt", COLUMNS)
    time = data["time"]
    reference_current = check_feed(data)
    reference = settled_reference()

    fall = crossing(time, data[PD], 0.5 * data[PD].max(), rising=False)
    starts, ends, gain = gain_windows(data)
    final = ends > ends[-1] - FINAL_SPAN
    if starts[final][0] < fall:
        raise BenchError("the run is too short for the final window")
    settled = gain[final].mean()
    if abs(settled - reference) > AGREEMENT_DB:
        raise BenchError(f"the final window's gain {settled:.3f} dB is {settled - reference:+.3f} dB from the "
                         f"reference {reference:.3f} dB")
    wake = settle_time(ends, gain, fall, TOLERANCE_DB, reference)

    print(f"iref pin {data[IREF_PIN].mean() * 1e6:.3f} uA on average, the source's {reference_current * 1e6:.3f} uA")
    print(f"pd falls at {fall * 1e6:.4f} us, gain before it {gain[ends < fall].max():.2f} dB at most, "
          f"final window {settled:.3f} dB, reference {reference:.3f} dB")
    report({"gain_db": settled, "wake_us": wake * 1e6})


if __name__ == "__main__":
    main(measure)
