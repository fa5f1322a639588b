import os

import numpy as np

from haavi.rawfile import read_raw
from haavi.settling import line_settle_time, quick_charge_end, wake_edge

LINES = ("vb1", "vb2")
TOLERANCE = 1e-3

run_dir = os.environ.get("SIGNOFF_DIR", ".")
plot = read_raw(os.path.join(run_dir, "settle.raw"))[-1]
time = plot["time"].real
vdd = float(os.environ["SIGNOFF_VDD"])

edge = wake_edge(time, plot["v(en)"].real)

traces = {line: plot[f"v(xdut.xt.{line})"].real for line in LINES}
settle = max(line_settle_time(time, traces[line], edge, TOLERANCE) for line in LINES)
print(f"settle_ns = {1e9 * settle:.2f}")

# lines at the end of the quick-charge pulse against their final value
pulse_end = quick_charge_end(time, plot["v(xdut.xt.qc)"].real, vdd, edge)
print(f"qc_pulse_ns = {1e9 * (pulse_end - edge):.2f}")
for line in LINES:
    trace = traces[line]
    at_end = np.interp(pulse_end, time, trace)
    print(f"{line}_error_mv = {1e3 * abs(at_end - trace[-1]):.3f}")

# drift over the last 100 ns shows whether the final value is final
tail = time >= time[-1] - 100e-9
for line in LINES:
    trace = traces[line]
    print(f"{line}_tail_drift_mv = {1e3 * np.ptp(trace[tail]):.4f}")
