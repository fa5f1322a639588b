import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from haavi.compression import input_compression_point
from post_compression import POWERS, gains

WRITER = "make compression"
MODEL_COMMAND = "signoff sim signoff/haavi.toml model --corner tt --samples 0 --out build/records/model"


def model_p1db(values: Path) -> float:
    missing = f"the model's input P1dB (row ip1db, figure model.ip1db_dbm) is missing from {values}"
    if not values.is_file():
        raise SystemExit(f"{missing}, which does not exist; `{MODEL_COMMAND}` writes it")
    with open(values, newline="") as stream:
        rows = [row for row in csv.DictReader(stream)
                if row.get("row") == "ip1db" and row.get("where") == "tt"]
    if len(rows) != 1:
        raise SystemExit(f"{missing}, which holds {len(rows)} ip1db rows at tt")
    try:
        return float(rows[0]["value"])
    except (TypeError, ValueError):
        raise SystemExit(f"{missing}, whose ip1db row holds {rows[0]['value']!r}") from None


def measure(out: Path, corners: list[str]) -> dict[str, tuple[list[float], float]]:
    result = {}
    for corner in corners:
        folder = out / "spec" / "compression" / corner
        try:
            measured = gains(folder)
            result[corner] = measured, input_compression_point(POWERS, measured)
        except (OSError, ValueError, KeyError) as error:
            raise SystemExit(f"compression at {corner} failed, {folder}: "
                             f"{type(error).__name__}: {error}") from None
    return result


def write_csv(path: Path, results, model: float) -> None:
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by `{WRITER}` (benches/record_compression.py): 24 GHz tone gain of the "
                     "extracted macro against available input power, after a settled active start\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(("figure", "corner", "pin_dbm", "value", "unit"))
        for corner, (measured, p1db) in results.items():
            for power, gain in zip(POWERS, measured):
                writer.writerow(("gain", corner, power, f"{gain:.3f}", "dB"))
            writer.writerow(("input_p1db", corner, "", f"{p1db:.2f}", "dBm"))
        writer.writerow(("input_p1db_model", "tt", "", f"{model:.2f}", "dBm"))


def write_png(path: Path, results, model: float) -> None:
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for corner, (measured, p1db) in results.items():
        line, = axis.plot(POWERS, measured, "o-", markersize=4, label=corner)
        axis.plot([p1db], [measured[0] - 1], "x", markersize=10, color=line.get_color())
        axis.annotate(f"P1dB {p1db:.1f} dBm", (p1db, measured[0] - 1), textcoords="offset points",
                      xytext=(-90, -14), fontsize=8, color=line.get_color())
    axis.axvline(model, linestyle="--", color="gray")
    axis.annotate(f"model P1dB at tt\n{model:.1f} dBm", (model, axis.get_ylim()[0]),
                  textcoords="offset points", xytext=(4, 6), fontsize=8, color="gray")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("gain at 24 GHz (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Haavi extracted macro, written by `{WRITER}`", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(out: str, values: str, corners: str, records: str = "doc/records") -> None:
    model = model_p1db(Path(values))
    results = measure(Path(out), corners.split(","))
    Path(records).mkdir(parents=True, exist_ok=True)
    write_csv(Path(records) / "compression.csv", results, model)
    write_png(Path(records) / "compression.png", results, model)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        raise SystemExit("usage: record_compression.py RUN_FOLDER MODEL_VALUES CORNERS [RECORDS_FOLDER]")
    main(*sys.argv[1:])
