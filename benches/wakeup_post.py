# ---------------------------------------------------------------------------
# wakeup_post.py : window means of the wake-up bitstreams
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

from measure.record import RecordError, read_columns, worst
from measure.settle import bits_after_release, density_error_pct, settle_error_pct, wrong_decisions

FIRST_WINDOW_S = 100e-6
WINDOW_BITS = 128
CLOCK_PERIOD_S = 3.90625e-6
HALF_SCALE = {"pos": 0.5, "neg": -0.5}


def common_mode_ripple(time, common_mode):
    """Largest peak-to-peak of the common mode within one clock period."""
    period = np.floor((time - time[0]) / CLOCK_PERIOD_S).astype(int)
    whole = period < period[-1]
    if not whole.any():
        raise ValueError("no whole clock period after the first window")
    spans = [np.ptp(common_mode[period == index]) for index in np.unique(period[whole])]
    return max(spans)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    settle, density, swing1, swing2, headroom, peak, ripple, wrong = {}, {}, [], [], [], [], [], 0
    for name, share in HALF_SCALE.items():
        columns = read_columns(os.path.join(folder, f"wakeup_{name}.dat"), 10)
        time, clock, power_down, bitstream, int1, int2, load_p, load_n, int1_p, int1_n = columns
        bits, edges, release = bits_after_release(time, clock, power_down, bitstream, vdd, FIRST_WINDOW_S, 2 * WINDOW_BITS)
        settle[name] = settle_error_pct(bits, 0, WINDOW_BITS)
        density[name] = density_error_pct(bits, 0, 2 * WINDOW_BITS, share)
        awake = time >= release + FIRST_WINDOW_S
        swing1.append(np.abs(int1[awake]).max())
        swing2.append(np.abs(int2[awake]).max())
        headroom.append(min(load_p[awake].min(), load_n[awake].min()))
        released = time >= release
        peak.append(max(int1_p[released].max(), int1_n[released].max()))
        ripple.append(common_mode_ripple(time[awake], (int1_p[awake] + int1_n[awake]) / 2))
        wrong += wrong_decisions(time, int2, edges, bits)
        print(f"settle_{name}_pct = {settle[name]:.4f}")
        print(f"density_{name}_pct = {density[name]:.4f}")
        print(f"mean_{name} = {bits.mean():.5f}")

    print(f"settle_error_pct = {worst(settle.values()):.4f}")
    print(f"density_error_pct = {worst(density.values()):.4f}")
    print(f"int1_swing_v = {max(swing1):.4f}")
    print(f"int2_swing_v = {max(swing2):.4f}")
    print(f"int1_load_vds_v = {min(headroom):.4f}")
    print(f"int1_peak_v = {max(peak):.4f}")
    print(f"int1_peak_margin_v = {vdd - max(peak):.4f}")
    print(f"int1_cm_ripple_mv = {1e3 * max(ripple):.2f}")
    print(f"wrong_decisions = {wrong}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, KeyError, ValueError) as error:
        sys.exit(f"wakeup_post: {error}")
