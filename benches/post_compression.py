import os
import sys

import numpy as np

from haavi.compression import input_compression_point
from haavi.envelope import envelope, tone_gain_db
from haavi.rawfile import read_raw

TONE = 24e9
POWERS = (-40, -30, -27, -25, -22, -20, -18, -16, -14, -12, -10)
POWERS_LOW = (-40, -24, -20, -17, -14, -12, -10, -8, -6, -4)
# the short sweeps of the sign-off rows, each bracketing its 1 db point at ss_cold
SWEEPS = {"high": POWERS, "low": POWERS_LOW, "cold": (-40, -27, -25, -23), "cold_low": (-40, -19, -17, -15)}
WINDOW = (3e-9, 6e-9)


def sweep(run_dir, powers=POWERS) -> tuple[list[float], list[float]]:
    """Tone gain and 24 GHz amplitude at ld2, the output of stage 2 before the dc block, at each power."""
    gains, peaks = [], []
    for power in powers:
        plot = read_raw(os.path.join(run_dir, f"compression{power}.raw"))[-1]
        time = plot["time"].real
        t_out, out = envelope(time, plot["v(rfout)"].real, TONE)
        t_src, src = envelope(time, plot["v(src)"].real, TONE)
        t_ld2, ld2 = envelope(time, plot["v(xdut.ld2)"].real, TONE)
        window = (t_out >= WINDOW[0]) & (t_out <= WINDOW[1])
        gains.append(float(tone_gain_db(out[window].mean(), 0.5 * src[window].mean())))
        peaks.append(float(ld2[(t_ld2 >= WINDOW[0]) & (t_ld2 <= WINDOW[1])].mean()))
    return gains, peaks


if __name__ == "__main__":
    if len(sys.argv) > 2 or sys.argv[1:2] and sys.argv[1] not in SWEEPS:
        sys.exit(f"usage: post_compression.py [{'|'.join(SWEEPS)}]")
    powers = SWEEPS[sys.argv[1] if len(sys.argv) > 1 else "high"]
    measured, peaks = sweep(os.environ.get("SIGNOFF_DIR", "."), powers)
    for power, gain in zip(powers, measured):
        print(f"gain_m{-power}dbm_db = {gain:.3f}")

    # input power where the gain has fallen 1 dB below the -40 dBm figure
    print(f"compression_m{-powers[-1]}dbm_db = {measured[0] - measured[-1]:.3f}")
    p1db = input_compression_point(powers, measured)
    print(f"ip1db_dbm = {p1db:.2f}")
    print(f"ld2_peak_at_p1db_v = {np.interp(p1db, powers, peaks):.3f}")
