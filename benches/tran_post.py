from measure import (BenchError, available_gain_db, crossing, main, read_columns, report, run_folder,
                     settle_time, tone_phasors)

SOURCE = "v(rf_source)"
OUTPUT = "v(rf_out)"
PD = "v(pd_drive)"
FREQUENCY = 5.8e9

# 29 periods are 5 ns, short against the wake-up and long against the tank.
PERIODS = 29
FINAL_SPAN = 200e-9
TOLERANCE_DB = 0.5
# The final window must hold within a fifth of the tolerance, or the run is too short.
FINAL_SPREAD_DB = 0.1


def measure():
    data = read_columns(run_folder() / "tran.txt", ["time", SOURCE, OUTPUT, PD])
    time = data["time"]

    fall = crossing(time, data[PD], 0.5 * data[PD].max(), rising=False)
    starts, ends, source = tone_phasors(time, data[SOURCE], FREQUENCY, PERIODS)
    _, _, output = tone_phasors(time, data[OUTPUT], FREQUENCY, PERIODS)
    gain = available_gain_db(output, source)

    final = ends > ends[-1] - FINAL_SPAN
    if starts[final][0] < fall:
        raise BenchError("the run is too short for the final window")
    spread = gain[final].max() - gain[final].min()
    if spread > FINAL_SPREAD_DB:
        raise BenchError(f"the gain still moves by {spread:.3f} dB in the last {FINAL_SPAN * 1e9:.0f} ns")
    settled = gain[final].mean()
    wake = settle_time(ends, gain, fall, TOLERANCE_DB, settled)

    print(f"pd falls at {fall * 1e6:.4f} us, gain before it {gain[ends < fall].max():.2f} dB at most")
    report({"gain_db": settled, "wake_us": wake * 1e6})


if __name__ == "__main__":
    main(measure)
