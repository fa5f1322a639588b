import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from haavi.compression import input_compression_point
from post_compression import POWERS, POWERS_LOW, sweep

WRITER = "make compression"
MODEL_COMMAND = ("signoff sim signoff/haavi.toml model model_low --corner tt,ss_cold,ss_hot --samples 0 "
                 "--out build/records/model")


@dataclass
class State:
    name: str
    title: str
    bench: str
    powers: tuple[int, ...]
    model_row: str
    model_figure: str


STATES = (
    State("high", "high-gain state", "compression", POWERS, "ip1db", "model.ip1db_dbm"),
    State("low", "low-gain state", "compression_low", POWERS_LOW, "ip1db_low", "model_low.ip1db_dbm"),
)


def model_p1db(values: Path, state: State, corner: str) -> float:
    missing = (f"the model's input P1dB in the {state.title} at {corner} (row {state.model_row}, "
               f"figure {state.model_figure}) is missing from {values}")
    if not values.is_file():
        raise SystemExit(f"{missing}, which does not exist; `{MODEL_COMMAND}` writes it")
    with open(values, newline="") as stream:
        rows = [row for row in csv.DictReader(stream)
                if row.get("row") == state.model_row and row.get("where") == corner]
    if len(rows) != 1:
        raise SystemExit(f"{missing}, which holds {len(rows)} {state.model_row} rows at {corner}")
    try:
        return float(rows[0]["value"])
    except (TypeError, ValueError):
        raise SystemExit(f"{missing}, whose {state.model_row} row holds {rows[0]['value']!r}") from None


def measure(out: Path, state: State, corners: list[str]) -> dict[str, tuple[list[float], float, float]]:
    result = {}
    for corner in corners:
        folder = out / "spec" / state.bench / corner
        try:
            measured, peaks = sweep(folder, state.powers)
            p1db = input_compression_point(state.powers, measured)
            peak = float(np.interp(p1db, state.powers, peaks))
            result[corner] = measured, p1db, peak
        except (OSError, ValueError, KeyError) as error:
            raise SystemExit(f"{state.bench} at {corner} failed, {folder}: "
                             f"{type(error).__name__}: {error}") from None
    return result


def write_csv(path: Path, sweeps) -> None:
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by `{WRITER}` (benches/record_compression.py): 24 GHz tone gain of the "
                     "extracted macro in each gain state against available input power, after a settled "
                     "active start, with the model's input P1dB at the same corner\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(("figure", "state", "corner", "pin_dbm", "value", "unit"))
        for state, results, models in sweeps:
            for corner, (measured, p1db, peak) in results.items():
                for power, gain in zip(state.powers, measured):
                    writer.writerow(("gain", state.name, corner, power, f"{gain:.3f}", "dB"))
                writer.writerow(("input_p1db", state.name, corner, "", f"{p1db:.2f}", "dBm"))
                writer.writerow(("input_p1db_model", state.name, corner, "", f"{models[corner]:.2f}", "dBm"))
                writer.writerow(("model_minus_measured", state.name, corner, "", f"{models[corner] - p1db:.2f}", "dB"))
                writer.writerow(("ld2_peak_at_p1db", state.name, corner, "", f"{peak:.3f}", "V"))


def write_png(path: Path, sweeps) -> None:
    figure, axes = plt.subplots(1, len(sweeps), figsize=(11.2, 4.2))
    for axis, (state, results, models) in zip(axes, sweeps):
        for corner, (measured, p1db, _) in results.items():
            line, = axis.plot(state.powers, measured, "o-", markersize=4, label=corner)
            axis.plot([p1db], [measured[0] - 1], "x", markersize=10, color=line.get_color())
            axis.plot([models[corner]], [measured[0] - 1], "|", markersize=14, color=line.get_color())
            axis.annotate(f"P1dB {p1db:.1f}, model {models[corner]:.1f} dBm", (p1db, measured[0] - 1),
                          textcoords="offset points", xytext=(-150, -14), fontsize=8, color=line.get_color())
        axis.set_xlabel("available input power (dBm)")
        axis.set_ylabel("gain at 24 GHz (dB)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
        axis.set_title(f"{state.title} (x measured, | model)", fontsize=10)
    figure.suptitle(f"Haavi extracted macro, written by `{WRITER}`", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(out: str, values: str, corners: str, records: str = "doc/records") -> None:
    sweeps = []
    for state in STATES:
        models = {corner: model_p1db(Path(values), state, corner) for corner in corners.split(",")}
        sweeps.append((state, measure(Path(out), state, corners.split(",")), models))
    Path(records).mkdir(parents=True, exist_ok=True)
    write_csv(Path(records) / "compression.csv", sweeps)
    write_png(Path(records) / "compression.png", sweeps)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        raise SystemExit("usage: record_compression.py RUN_FOLDER MODEL_VALUES CORNERS [RECORDS_FOLDER]")
    main(*sys.argv[1:])
