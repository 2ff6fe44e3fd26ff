# ---------------------------------------------------------------------------
# hd3_post.py : HD3 of the first transconductor and its floors
# ---------------------------------------------------------------------------
import argparse
import os
import sys

from measure.hd3 import boxcar_means, hd3_dbc
from measure.record import RecordError, read_columns

PERIODS = 4
TONE_HZ = 1e3
DAC_HZ = 128e3
POINTS_PER_DAC_PERIOD = 8
START_S = 0.5e-3


def dac_period_means(time, values):
    """One mean per DAC period over exactly PERIODS tone periods."""
    step = 1.0 / (DAC_HZ * POINTS_PER_DAC_PERIOD)
    groups = int(round(PERIODS * DAC_HZ / TONE_HZ))
    return boxcar_means(time, values, START_S, step, POINTS_PER_DAC_PERIOD, groups)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()

    time, cancelled, folding, linear, plain, _ = read_columns(os.path.join(arguments.folder, "hd3.dat"), 6)
    hd3 = hd3_dbc(dac_period_means(time, cancelled), PERIODS)
    plain_hd3 = hd3_dbc(dac_period_means(time, plain), PERIODS)
    print(f"hd3_dbc = {hd3:.3f}")
    print(f"plain_hd3_dbc = {plain_hd3:.3f}")
    print(f"benefit_db = {plain_hd3 - hd3:.3f}")
    print(f"floor_linear_dbc = {hd3_dbc(dac_period_means(time, linear), PERIODS):.3f}")
    print(f"floor_fold_dbc = {hd3_dbc(dac_period_means(time, folding), PERIODS):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ValueError) as error:
        sys.exit(f"hd3_post: {error}")
