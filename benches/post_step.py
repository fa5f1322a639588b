import os
import sys

import numpy as np

from haavi.rawfile import read_raw
from haavi.runlog import check_operating_points
from haavi.settling import step_edges, window_settle_time

NODES = {
    "b1": "xdut.xt.xc_xs1_b1",
    "b2": "xdut.xt.xc_xs1_b2",
    "vb1": "xdut.xt.vb1",
    "vb2": "xdut.xt.vb2",
    "vcas": "xdut.xt.vcas",
}
TOLERANCE = 1e-3
GUARD = 1e-9
TAIL = 20e-9

run_dir = os.environ.get("SIGNOFF_DIR", ".")
check_operating_points(run_dir)
plot = read_raw(os.path.join(run_dir, "step.raw"))[-1]
time = plot["time"].real
vdd = float(os.environ["SIGNOFF_VDD"])

rise, fall = step_edges(time, plot["v(gstep)"].real)
windows = {"rise": (rise, fall - GUARD), "fall": (fall, time[-1])}
traces = {node: plot[f"v({net})"].real for node, net in NODES.items()}


def at(name, moment):
    return float(np.interp(moment, time, plot[name].real))


# each window must end in its own gain state
gf_low, gs_low = at("v(xdut.xt.gf)", windows["rise"][1]), at("v(xdut.xt.gs)", windows["rise"][1])
gf_high, gs_high = at("v(xdut.xt.gf)", windows["fall"][1]), at("v(xdut.xt.gs)", windows["fall"][1])
vcas_low = at("v(xdut.xt.vcas)", windows["rise"][1])
off_high = at("v(xdut.xt.goff)", windows["fall"][1])
if not (gf_low < 0.1 * vdd and abs(gs_low - vcas_low) < 0.1):
    sys.exit(f"no low-gain state after gstep rose (gf {gf_low:.3f} V, gs {gs_low:.3f} V, vcas {vcas_low:.3f} V)")
if not (gf_high > 0.9 * vdd and abs(gs_high - off_high) < 0.1):
    sys.exit(f"no high-gain state after gstep fell (gf {gf_high:.3f} V, gs {gs_high:.3f} V, goff {off_high:.3f} V)")

# time to 1 mv of the value at the end of each window
worst = {}
for edge, (start, end) in windows.items():
    times = {node: window_settle_time(time, trace, start, end, TOLERANCE)
             for node, trace in traces.items()}
    worst[edge] = max(times.values())
    for node, value in times.items():
        print(f"step_{edge}_{node}_ns = {1e9 * value:.2f}")
    print(f"step_{edge}_ns = {1e9 * worst[edge]:.2f}")
print(f"step_ns = {1e9 * max(worst.values()):.2f}")

# shift of each node with the step, and its drift before the edge and at the end of each window
for node, trace in traces.items():
    before = float(np.interp(rise, time, trace))
    print(f"{node}_shift_mv = {1e3 * (float(np.interp(windows['rise'][1], time, trace)) - before):.3f}")

# greatest departure of vcas from its value at each edge, within that edge's window
movement = {}
for edge, (start, end) in windows.items():
    inside = (time >= start) & (time <= end)
    movement[edge] = float(np.max(np.abs(traces["vcas"][inside] - np.interp(start, time, traces["vcas"]))))
    print(f"vcas_move_{edge}_mv = {1e3 * movement[edge]:.2f}")
print(f"vcas_move_mv = {1e3 * max(movement.values()):.2f}")

settled = time < rise - GUARD
print(f"start_drift_mv = {1e3 * max(np.ptp(trace[settled]) for trace in traces.values()):.4f}")
for edge, (start, end) in windows.items():
    tail = (time >= end - TAIL) & (time <= end)
    print(f"{edge}_tail_drift_mv = {1e3 * max(np.ptp(trace[tail]) for trace in traces.values()):.4f}")
