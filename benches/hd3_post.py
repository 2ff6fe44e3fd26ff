# ---------------------------------------------------------------------------
# hd3_post.py : HD3 of the first transconductor and its floors
# ---------------------------------------------------------------------------
import argparse
import os
import sys

from measure.hd3 import boxcar_means, hd3_dbc
from measure.record import RecordError, read_columns

TONE_HZ = 1e3
DAC_HZ = 128e3
POINTS_PER_DAC_PERIOD = 8
STEP_S = 1.0 / (DAC_HZ * POINTS_PER_DAC_PERIOD)


def whole_periods(time):
    """Tone periods in a record that must hold a whole number of them."""
    span = (time[-1] - time[0] + STEP_S) * TONE_HZ
    periods = int(round(span))
    if periods < 1 or abs(span - periods) > 0.01:
        raise RecordError(f"the record holds {span:.3f} tone periods, not a whole number")
    return periods


def dac_period_means(time, values, periods):
    """One mean per DAC period over exactly `periods` tone periods."""
    groups = int(round(periods * DAC_HZ / TONE_HZ))
    return boxcar_means(time, values, time[0], STEP_S, POINTS_PER_DAC_PERIOD, groups)


def hd3_of(time, values, periods):
    return hd3_dbc(dac_period_means(time, values, periods), periods)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--floors", action="store_true", help="read the floor bench's record")
    arguments = parser.parse_args()

    if arguments.floors:
        time, folding, linear = read_columns(os.path.join(arguments.folder, "hd3_floor.dat"), 3)
        periods = whole_periods(time)
        print(f"floor_fold_dbc = {hd3_of(time, folding, periods):.3f}")
        print(f"floor_linear_dbc = {hd3_of(time, linear, periods):.3f}")
        return

    time, cancelled, plain, _ = read_columns(os.path.join(arguments.folder, "hd3.dat"), 4)
    periods = whole_periods(time)
    hd3 = hd3_of(time, cancelled, periods)
    plain_hd3 = hd3_of(time, plain, periods)
    print(f"hd3_dbc = {hd3:.3f}")
    print(f"plain_hd3_dbc = {plain_hd3:.3f}")
    print(f"benefit_db = {plain_hd3 - hd3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ValueError) as error:
        sys.exit(f"hd3_post: {error}")
