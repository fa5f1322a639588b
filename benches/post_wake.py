import os

import numpy as np

from haavi.envelope import envelope, settle_time, tone_gain_db
from haavi.rawfile import read_raw
from haavi.settling import quick_charge_end, wake_edge

TONE = 24e9
SETTLED = 20e-9

run_dir = os.environ.get("SIGNOFF_DIR", ".")
plot = read_raw(os.path.join(run_dir, "wake.raw"))[-1]
time = plot["time"].real
vdd = float(os.environ["SIGNOFF_VDD"])


# the wake edge is the last rising edge of en
edge = wake_edge(time, plot["v(en)"].real)

window = time >= edge - 1e-9
t_env, out = envelope(time[window], plot["v(rfout)"].real[window], TONE)
print(f"wake_ns = {1e9 * settle_time(t_env, out, edge, tol_db=1.0, settled_window=SETTLED):.2f}")

t_src, src = envelope(time[window], plot["v(src)"].real[window], TONE)
tail = t_env >= t_env[-1] - SETTLED
available = 0.5 * src[t_src >= t_src[-1] - SETTLED].mean()
print(f"gain_db = {float(tone_gain_db(out[tail].mean(), available)):.3f}")

# lines at the end of the quick-charge pulse against their final value
pulse_end = quick_charge_end(time, plot["v(xdut.xt.qc)"].real, vdd, edge)
print(f"qc_pulse_ns = {1e9 * (pulse_end - edge):.2f}")
at_end = np.searchsorted(time, pulse_end)
for line in ("vb1", "vb2"):
    trace = plot[f"v(xdut.xt.{line})"].real
    print(f"{line}_error_mv = {1e3 * abs(trace[at_end] - trace[-1]):.3f}")
