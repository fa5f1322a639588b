import sys
from pathlib import Path

import skrf

from haavi.rawfile import read_raw
from haavi.twoport import sparams_from_raw

WRITER = "make touchstone"


def conditions(folder: Path, corner: str) -> str:
    # signoff opens each run deck with a line naming the corner, supply and temperature
    with open(folder / "run.sp") as stream:
        first = stream.readline().strip()
    return first.removeprefix("*").strip() if first.startswith("* run at") else f"run at {corner}"


def write(folder: Path, corner: str, out: Path) -> Path:
    freq, s = sparams_from_raw(read_raw(folder / "sparam.raw")[-1])
    comments = "\n".join((
        f" Haavi 24 GHz LNA, extracted macro, corner {corner} ({conditions(folder, corner)})",
        " port 1 rfin, port 2 rfout, 50 ohm, en high and 20 uA into iref",
        f" written by `{WRITER}` (benches/touchstone.py) from the sparam bench",
    ))
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=50,
                           name=f"haavi_{corner}", comments=comments)
    network.frequency.unit = "GHz"
    network.write_touchstone(dir=out, skrf_comment=False)
    return out / f"haavi_{corner}.s2p"


def main(run: str, corners: str, out: str) -> int:
    Path(out).mkdir(parents=True, exist_ok=True)
    failed = 0
    for corner in corners.split(","):
        folder = Path(run) / "spec" / "sparam" / corner
        try:
            print(write(folder, corner, Path(out)))
        except (OSError, ValueError, KeyError) as error:
            print(f"{corner} failed, {folder}: {type(error).__name__}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: touchstone.py RUN_FOLDER CORNERS OUT_FOLDER")
    sys.exit(main(*sys.argv[1:]))
