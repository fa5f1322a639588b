import os

import numpy as np

from haavi.envelope import envelope, tone_gain_db
from haavi.rawfile import read_raw

TONE = 24e9
POWERS = (-40, -30, -25, -22, -20, -18, -16)
WINDOW = (3e-9, 6e-9)

run_dir = os.environ.get("SIGNOFF_DIR", ".")

gains = []
for power in POWERS:
    plot = read_raw(os.path.join(run_dir, f"compression{power}.raw"))[-1]
    time = plot["time"].real
    t_out, out = envelope(time, plot["v(rfout)"].real, TONE)
    t_src, src = envelope(time, plot["v(src)"].real, TONE)
    window = (t_out >= WINDOW[0]) & (t_out <= WINDOW[1])
    gain = float(tone_gain_db(out[window].mean(), 0.5 * src[window].mean()))
    gains.append(gain)
    print(f"gain_m{-power}dbm_db = {gain:.3f}")

# input power where the gain has fallen 1 dB below the -40 dBm figure
drop = gains[0] - np.array(gains)
beyond = np.nonzero(drop >= 1.0)[0]
if beyond.size == 0:
    print(f"compression_m{-POWERS[-1]}dbm_db = {drop[-1]:.3f}")
    raise SystemExit("the gain has not fallen by 1 dB over the sweep")
upper = beyond[0]
lower = upper - 1
ip1db = POWERS[lower] + (1.0 - drop[lower]) * (POWERS[upper] - POWERS[lower]) / (drop[upper] - drop[lower])
print(f"ip1db_dbm = {ip1db:.2f}")
