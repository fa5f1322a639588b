import os

import numpy as np

from haavi.envelope import envelope, settle_time, tone_gain_db
from haavi.rawfile import read_raw
from haavi.settling import crossings

TONE = 24e9
SETTLED = 20e-9

run_dir = os.environ.get("SIGNOFF_DIR", ".")
plot = read_raw(os.path.join(run_dir, "wake.raw"))[-1]
time = plot["time"].real
vdd = float(os.environ["SIGNOFF_VDD"])


# the wake edge is the last rising edge of en
en = plot["v(en)"].real
rising = crossings(time, en, 0.5 * en.max(), True)
if not rising:
    raise SystemExit("en never rises")
edge = rising[-1]

window = time >= edge - 1e-9
t_env, out = envelope(time[window], plot["v(rfout)"].real[window], TONE)
print(f"wake_ns = {1e9 * settle_time(t_env, out, edge, tol_db=1.0, settled_window=SETTLED):.2f}")

t_src, src = envelope(time[window], plot["v(src)"].real[window], TONE)
tail = t_env >= t_env[-1] - SETTLED
available = 0.5 * src[t_src >= t_src[-1] - SETTLED].mean()
print(f"gain_db = {float(tone_gain_db(out[tail].mean(), available)):.3f}")

# lines at the end of the quick-charge pulse against their final value
falling = [t for t in crossings(time, plot["v(xdut.qc)"].real, 0.5 * vdd, False) if t > edge]
if not falling:
    raise SystemExit("no quick-charge pulse after the wake edge")
print(f"qc_pulse_ns = {1e9 * (falling[0] - edge):.2f}")
at_end = np.searchsorted(time, falling[0])
for line in ("vb1", "vb2"):
    trace = plot[f"v(xdut.{line})"].real
    print(f"{line}_error_mv = {1e3 * abs(trace[at_end] - trace[-1]):.3f}")
