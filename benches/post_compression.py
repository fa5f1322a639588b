import os
import sys

from haavi.compression import input_compression_point
from haavi.envelope import envelope, tone_gain_db
from haavi.rawfile import read_raw

TONE = 24e9
POWERS = (-40, -30, -25, -22, -20, -18, -16, -14, -12, -10)
POWERS_LOW = (-40, -24, -20, -17, -14, -12, -10, -8, -6, -4)
WINDOW = (3e-9, 6e-9)


def gains(run_dir, powers=POWERS) -> list[float]:
    result = []
    for power in powers:
        plot = read_raw(os.path.join(run_dir, f"compression{power}.raw"))[-1]
        time = plot["time"].real
        t_out, out = envelope(time, plot["v(rfout)"].real, TONE)
        t_src, src = envelope(time, plot["v(src)"].real, TONE)
        window = (t_out >= WINDOW[0]) & (t_out <= WINDOW[1])
        result.append(float(tone_gain_db(out[window].mean(), 0.5 * src[window].mean())))
    return result


if __name__ == "__main__":
    powers = POWERS_LOW if sys.argv[1:] == ["low"] else POWERS
    measured = gains(os.environ.get("SIGNOFF_DIR", "."), powers)
    for power, gain in zip(powers, measured):
        print(f"gain_m{-power}dbm_db = {gain:.3f}")

    # input power where the gain has fallen 1 dB below the -40 dBm figure
    print(f"compression_m{-powers[-1]}dbm_db = {measured[0] - measured[-1]:.3f}")
    print(f"ip1db_dbm = {input_compression_point(powers, measured):.2f}")
