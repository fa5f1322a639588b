import os

import numpy as np

from haavi.envelope import envelope, settle_time, tone_gain_db
from haavi.rawfile import read_raw
from haavi.runlog import check_operating_points
from haavi.settling import step_edges

TONE = 24e9
SETTLED = 20e-9
GUARD = 1e-9

run_dir = os.environ.get("SIGNOFF_DIR", ".")
check_operating_points(run_dir)
plot = read_raw(os.path.join(run_dir, "step_tone.raw"))[-1]
time = plot["time"].real

rise, fall = step_edges(time, plot["v(gstep)"].real)
t_env, out = envelope(time, plot["v(rfout)"].real, TONE)
t_src, src = envelope(time, plot["v(src)"].real, TONE)
if not np.array_equal(t_env, t_src):
    raise ValueError("the output and source envelopes lie on different grids")

# time to 1 db of the amplitude settled at the end of each window, and the gain there
times, gains = {}, {}
for edge, start, end, state in (("rise", rise, fall - GUARD, "low"), ("fall", fall, t_env[-1], "high")):
    inside = t_env <= end
    times[edge] = settle_time(t_env[inside], out[inside], start, tol_db=1.0, settled_window=SETTLED)
    tail = inside & (t_env >= end - SETTLED)
    gains[state] = float(tone_gain_db(out[tail].mean(), 0.5 * src[tail].mean()))

print(f"step_rise_ns = {1e9 * times['rise']:.2f}")
print(f"step_fall_ns = {1e9 * times['fall']:.2f}")
print(f"step_ns = {1e9 * max(times.values()):.2f}")
print(f"gain_low_db = {gains['low']:.3f}")
print(f"gain_high_db = {gains['high']:.3f}")
print(f"gain_step_db = {gains['high'] - gains['low']:.3f}")
