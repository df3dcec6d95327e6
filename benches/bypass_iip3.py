import sys

from iip3 import Settings, two_tone
from measure import BenchError, report
from spice_run import SpiceError, setting
from caelum.netlist import NetlistError

# The switch path is linear enough that at the high-gain levels its IM3 sits on the simulator's
# floor (near -180 dBm), so the tones are raised to -20 and -10 dBm. Above about -5 dBm the fifth
# order lifts the IM3 slope past 3.
BYPASS = Settings(levels_dbm=(-20.0, -10.0), bypass=True)


def main():
    report(two_tone(setting(), BYPASS))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, NetlistError, ValueError, OSError) as error:
        print(f"bypass bench failed: {error}", file=sys.stderr)
        sys.exit(1)
