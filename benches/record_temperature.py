import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from post_temperature import figures

WRITER = "make temperature"
FIGURES = ("s21_24g", "s11_24g", "nf_24g", "k_24g", "s21_band", "s11_band", "nf_band", "k_band")
COLUMNS = ("temp_c", "s21_24g_db", "s11_24g_db", "nf_24g_db", "k_24g",
           "s21_band_min_db", "s11_band_max_db", "nf_band_max_db", "k_band_min", "status", "reason")


def run_folders(out: Path) -> dict[float, Path]:
    folders = {}
    for folder in (out / "spec" / "temperature").glob("*_temp_*"):
        match = re.search(r"_temp_(-?[0-9.]+)$", folder.name)
        if match:
            folders[float(match.group(1))] = folder
    return folders


def measure(folder: Path | None) -> tuple[dict[str, float], str]:
    if folder is None:
        return {}, "no run folder"
    try:
        return figures(folder), ""
    except (OSError, ValueError, RuntimeError, KeyError, StopIteration) as error:
        return {}, f"{type(error).__name__}: {error}".replace("\n", " ")


def write_csv(path: Path, rows: list[dict]) -> None:
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by `{WRITER}` (benches/record_temperature.py): extracted macro at tt "
                     "and 2.4 V, band 22 to 26 GHz in 0.25 GHz steps, NF with a 290 K source\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            values = [f"{row['temp']:g}"]
            values += [f"{row[name]:.3f}" if name in row else "" for name in FIGURES]
            values += [row["status"], row["reason"]]
            writer.writerow(values)


def write_png(path: Path, rows: list[dict]) -> None:
    temps = [row["temp"] for row in rows]

    def trace(name):
        return [row.get(name, math.nan) for row in rows]

    panels = (
        ("S21 (dB)", "s21_24g", "s21_band", "least, 22 to 26 GHz"),
        ("S11 (dB)", "s11_24g", "s11_band", "greatest, 22 to 26 GHz"),
        ("NF (dB)", "nf_24g", "nf_band", "greatest, 22 to 26 GHz"),
        ("Rollett K", "k_24g", "k_band", "least, 22 to 26 GHz"),
    )
    figure, axes = plt.subplots(2, 2, figsize=(7.5, 5.2), sharex=True)
    for axis, (label, centre, band, worst) in zip(axes.flat, panels):
        axis.plot(temps, trace(centre), "o-", markersize=3, label="24 GHz")
        axis.plot(temps, trace(band), "--", label=worst)
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    for axis in axes[1]:
        axis.set_xlabel("temperature (C)")
    figure.suptitle(f"Haavi extracted macro at tt and 2.4 V, written by `{WRITER}`", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(out: str, temperatures: str, records: str = "doc/records") -> int:
    out = Path(out)
    folders = run_folders(out)
    rows = []
    for temp in (float(text) for text in temperatures.split(",")):
        values, reason = measure(folders.get(temp))
        rows.append({"temp": temp, **values, "status": "failed" if reason else "ok",
                     "reason": reason})

    Path(records).mkdir(parents=True, exist_ok=True)
    write_csv(Path(records) / "temperature.csv", rows)
    write_png(Path(records) / "temperature.png", rows)

    failed = [row for row in rows if row["status"] == "failed"]
    for row in failed:
        print(f"{row['temp']:g} C failed: {row['reason']}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: record_temperature.py RUN_FOLDER TEMPERATURES [RECORDS_FOLDER]")
    sys.exit(main(*sys.argv[1:]))
