import io
import subprocess
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from haavi.envelope import envelope, settle_time, tone_gain_db
from haavi.noise import nf_db, noise_factor_from_input
from haavi.rawfile import read_raw
from haavi.settling import crossings, step_edges
from haavi.twoport import db20, rollett, sparams_from_raw

RUNS = Path("build/plots")
OUT = Path("doc/plots")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
WAKE_CORNERS = ["tt", "ss_hot"]
STEP_CORNERS = ["ss_cold", "ss_hot"]
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange",
          "ff_hot": "tab:red", "ff_cold": "tab:green"}
BAND = (23.0, 25.0)
TONE = 24e9
SETTLED = 20e-9
DPI = 90

COMMIT = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                        capture_output=True, text=True, check=True).stdout.strip()


def run_file(bench, corner, name):
    path = RUNS / bench / "spec" / bench / corner / name
    if not path.is_file():
        raise SystemExit(f"{path} is missing, run `make plots`")
    return path


def footnote(figure, bench):
    values = RUNS / bench / "spec" / "values.csv"
    stamp = datetime.fromtimestamp(values.stat().st_mtime, timezone.utc)
    figure.text(0.01, 0.005,
                f"make plots: signoff sim signoff/haavi.toml {bench}, {RUNS / bench}, "
                f"commit {COMMIT}, {stamp:%Y-%m-%d %H:%M} UTC",
                fontsize=6.5, color="0.35", va="bottom")


def save(figure, name):
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / name
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # a 256-color palette keeps each picture well under 100 kB, and the octree method keeps
    # the colors of thin limit lines that median cut merges into grey
    image = Image.open(buffer).convert("RGB")
    image.quantize(256, method=Image.Quantize.FASTOCTREE).save(path, optimize=True)
    print(f"{path}: {path.stat().st_size / 1024:.1f} kB")


def sparams(corner, bench="sparam"):
    return sparams_from_raw(read_raw(run_file(bench, corner, "sparam.raw"))[-1])


def plot_sparams(bench, state, name):
    figure, axes = plt.subplots(3, 1, figsize=(7, 7.4), sharex=True)
    for corner in CORNERS:
        freq, s = sparams(corner, bench)
        ghz = freq / 1e9
        for axis, (row, column) in zip(axes, [(1, 0), (0, 0), (1, 1)]):
            axis.plot(ghz, db20(s[:, row, column]), color=COLORS[corner], lw=1.1, label=corner)

    for axis, label in zip(axes, ["|S21| (dB)", "|S11| (dB)", "|S22| (dB)"]):
        axis.axvspan(*BAND, color="0.85", zorder=0)
        axis.set_ylabel(label)
        axis.grid(True, lw=0.4, color="0.8")
    if bench == "sparam":
        axes[0].plot([24], [13], "v", color="tab:purple", ms=7, label="limit 13 dB at 24 GHz")
    axes[1].hlines(-9, *BAND, color="tab:purple", lw=2, label="limit -9 dB, 23 to 25 GHz")
    axes[2].hlines(-10, *BAND, color="tab:purple", lw=2, label="limit -10 dB, 23 to 25 GHz")
    axes[0].legend(fontsize=7, ncol=3, loc="lower center")
    for axis in axes[1:]:
        axis.legend(fontsize=7, loc="lower right", handles=axis.get_legend_handles_labels()[0][-1:])
    axes[2].set_xlabel("frequency (GHz), 23 to 25 GHz band shaded")
    axes[2].set_xlim(1, 60)
    axes[0].set_title(f"Haavi S-parameters at the five corners, {state} state, extracted macro")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    footnote(figure, bench)
    save(figure, name)


def plot_stability():
    figure, (k_axis, delta_axis) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True)
    for corner in CORNERS:
        freq, s = sparams(corner)
        k, delta = rollett(s)
        k_axis.semilogy(freq / 1e9, k, color=COLORS[corner], lw=1.1, label=corner)
        delta_axis.plot(freq / 1e9, delta, color=COLORS[corner], lw=1.1, label=corner)

    for axis in (k_axis, delta_axis):
        axis.axhline(1, color="tab:purple", lw=1.5, ls="--")
        axis.grid(True, which="both", lw=0.4, color="0.85")
    k_axis.set_ylabel("Rollett K (must exceed 1)")
    delta_axis.set_ylabel("|delta| (must stay below 1)")
    delta_axis.set_ylim(0, 1.1)
    delta_axis.set_xlabel("frequency (GHz)")
    delta_axis.set_xlim(1, 60)
    k_axis.legend(fontsize=7, ncol=5, loc="upper right")
    k_axis.set_title("Haavi stability at the five corners, extracted macro")
    figure.tight_layout(rect=(0, 0.025, 1, 1))
    footnote(figure, "sparam")
    save(figure, "stability.png")


def plot_noise():
    figure, axis = plt.subplots(figsize=(7, 4.2))
    for corner in CORNERS:
        plots = read_raw(run_file("noise", corner, "noise.raw"))
        plot = next(p for p in plots if "inoise_spectrum" in p.variables)
        freq = plot["frequency"].real

        # the source resistor is noiseless in the deck, so its 290 k share is added here
        nf = nf_db(noise_factor_from_input(plot["inoise_spectrum"].real, 50.0, 0.0))
        axis.plot(freq / 1e9, nf, "o-", color=COLORS[corner], lw=1.1, ms=4, label=corner)

    axis.axhline(6.0, color="tab:purple", lw=1.5, ls="--", label="limit 6 dB")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_ylim(0, 7)
    axis.grid(True, lw=0.4, color="0.85")
    axis.legend(fontsize=7, ncol=3, loc="lower right")
    axis.set_title("Haavi noise figure at the five corners, extracted macro")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, "noise")
    save(figure, "nf.png")


def plot_wake():
    figure, (axis, zoom) = plt.subplots(2, 1, figsize=(7, 6), sharex=True,
                                        gridspec_kw={"height_ratios": [3, 2]})
    for corner in WAKE_CORNERS:
        plot = read_raw(run_file("wake", corner, "wake.raw"))[-1]
        time = plot["time"].real
        en = plot["v(en)"].real
        edge = crossings(time, en, 0.5 * en.max(), True)[-1]

        window = time >= edge - 1e-9
        t_env, out = envelope(time[window], plot["v(rfout)"].real[window], TONE)
        settled = out[t_env >= t_env[-1] - SETTLED].mean()
        wake_ns = 1e9 * settle_time(t_env, out, edge, tol_db=1.0, settled_window=SETTLED)
        level = db20(np.maximum(out, 1e-6 * settled) / settled)
        for panel in (axis, zoom):
            panel.plot(1e9 * (t_env - edge), level, color=COLORS[corner], lw=1.1,
                       label=f"{corner}, within 1 dB after {wake_ns:.1f} ns")
            panel.axvline(wake_ns, color=COLORS[corner], lw=0.8, ls=":")

    for panel in (axis, zoom):
        panel.axhspan(-1, 1, color="0.85", zorder=0, label="1 dB window")
        panel.axvline(200, color="tab:purple", lw=1.5, ls="--", label="limit 200 ns")
        panel.grid(True, lw=0.4, color="0.85")
    axis.set_ylim(-40, 5)
    zoom.set_ylim(-3, 3)
    zoom.set_xlim(-2, 232)
    axis.set_ylabel("envelope (dB)")
    zoom.set_ylabel("envelope (dB), near settled")
    zoom.set_xlabel("time from en rising (ns)")
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title("Haavi wake-up, 24 GHz output envelope against its settled value\n"
                   "-40 dBm tone, extracted macro", fontsize=11)
    figure.tight_layout(rect=(0, 0.025, 1, 1))
    footnote(figure, "wake")
    save(figure, "wake.png")


def plot_step():
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in STEP_CORNERS:
        plot = read_raw(run_file("step_tone", corner, "step_tone.raw"))[-1]
        time = plot["time"].real
        rise, fall = step_edges(time, plot["v(gstep)"].real)
        t_env, out = envelope(time, plot["v(rfout)"].real, TONE)
        _, source = envelope(time, plot["v(src)"].real, TONE)
        axis.plot(1e9 * (t_env - rise), tone_gain_db(out, 0.5 * source), color=COLORS[corner], lw=1.1,
                  label=corner)

    axis.axvline(0, color="0.4", lw=0.8, ls=":")
    axis.grid(True, lw=0.4, color="0.85")
    axis.set_xlabel(f"time from gstep rising (ns); gstep falls at {1e9 * (fall - rise):.0f} ns")
    axis.set_ylabel("24 GHz gain (dB)")
    axis.legend(fontsize=8, loc="upper right")
    axis.set_title("Haavi gain step, 24 GHz output against the available -40 dBm tone\n"
                   "extracted macro", fontsize=11)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, "step_tone")
    save(figure, "step.png")


plot_sparams("sparam", "high-gain", "sparams.png")
plot_sparams("sparam_low", "low-gain", "sparams_low.png")
plot_stability()
plot_noise()
plot_wake()
plot_step()
