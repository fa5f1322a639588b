import argparse
import re
import sys
import tomllib
from pathlib import Path

from haavi.values import ValuesError, read_values

EXTRACTED_TOP = Path("build/extracted/top.spice")
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", re.IGNORECASE)
MARKUP = re.compile(r"([\\|*`])")

INTRODUCTION = """\
Figures
=======

Each row of the sign-off configurations is given with its least, typical-corner and greatest
value over the corners, and with the least and largest value over the mismatch samples where it
has any. The values are those of one whole ``signoff run``, printed as signoff wrote them. The
netlist column tells what was simulated:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Meaning
   * - extracted macro
     - The deck includes the flat extracted top cell of ``make extract`` (both stages, the bias
       and the enable as drawn), with the coils and returns as lumped models.
   * - extracted
     - Every cell of the deck is simulated from its extracted layout.
   * - schematic
     - At least one cell of the deck is simulated from its schematic.
   * - model
     - A figure of the Python model, built at the same corner from runs of the extracted stage,
       bias and enable. model_s21 compares it with the extracted macro.
"""


def load_config(path: Path) -> dict[str, list]:
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    merged = {"corner": [], "spec": [], "bench": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, entries in load_config(Path(include)).items():
            merged[key].extend(entries)
    for key in merged:
        merged[key].extend(data.get(key, []))
    return merged


def includes_top(deck: Path, seen: set[Path]) -> bool:
    if deck.resolve() == EXTRACTED_TOP.resolve():
        return True
    if deck in seen or not deck.is_file():
        return False
    seen.add(deck)
    for line in deck.read_text(errors="replace").splitlines():
        match = INCLUDE.match(line)
        if match and includes_top(Path(match.group(1)), seen):
            return True
    return False


def netlist(spec: dict, benches: dict, signoff_netlist: str) -> str:
    bench = benches.get(spec["figure"].split(".")[0], {})
    if "command" in bench:
        return "model"
    if "deck" in bench and includes_top(Path(bench["deck"]), set()):
        return "extracted macro"
    if signoff_netlist in ("layout", "configured"):
        return "extracted"
    return "schematic"


def limit(spec: dict) -> str:
    bounds = []
    if "min" in spec:
        bounds.append(f"at least {spec['min']:g}")
    if "max" in spec:
        bounds.append(f"at most {spec['max']:g}")
    text = " and ".join(bounds)
    return f"{text} (stretch)" if spec.get("stretch") else text


def where(row, corners: list[str]) -> str:
    parts = []
    measured = [corner for corner in corners if row.at(corner)]
    if measured == corners:
        parts.append("every corner")
    elif measured:
        parts.append(", ".join(measured))
    if row.conditions:
        parts.append("at " + " and ".join(sorted(row.conditions)))
    if row.samples:
        sampled = ", ".join(corner for corner in corners if corner in row.sample_corners)
        parts.append(f"{len(row.samples)} samples at {sampled}")
    return ", ".join(parts)


def typical(row) -> str:
    values = sorted(row.at("tt"), key=lambda value: value.number)
    if len(values) > 1:
        return f"{values[0].text} to {values[-1].text}"
    return values[0].text if values else ""


def table(config_path: Path, values_path: Path) -> list[str]:
    config = load_config(config_path)
    corners = [corner["name"] for corner in config["corner"]]
    benches = {bench["name"]: bench for bench in config["bench"]}
    specs = {spec["name"]: spec for spec in config["spec"]}
    try:
        rows = read_values(values_path, corners)
    except ValuesError as error:
        raise SystemExit(str(error)) from None
    unknown = sorted(set(rows) - set(specs))
    if unknown:
        raise SystemExit(f"{values_path}: rows {', '.join(unknown)} are not in {config_path}")

    heading = f"{config_path}"
    lines = [heading, "-" * len(heading), "",
             ".. list-table::", "   :header-rows: 1", ""]
    header = ["Row", "Figure", "Limit", "Where", "Least", "tt", "Greatest",
              "Mismatch", "Unit", "Netlist"]
    body = [header]
    for name, spec in specs.items():
        row = rows.get(name)
        if row is None:
            body.append([name, spec.get("about", ""), limit(spec), "not measured",
                         "", "", "", "", spec.get("unit", ""), ""])
            continue
        least, greatest, spread = row.least(), row.greatest(), row.spread()
        body.append([
            name, spec.get("about", ""), limit(spec), where(row, corners),
            least.text if least else "", typical(row), greatest.text if greatest else "",
            f"{spread[0].text} to {spread[1].text}" if spread else "",
            row.unit, netlist(spec, benches, row.netlist),
        ])
    for cells in body:
        cells = [MARKUP.sub(r"\\\1", cell) for cell in cells]
        lines.append(f"   * - {cells[0]}".rstrip())
        lines.extend(f"     - {cell}".rstrip() for cell in cells[1:])
    return lines


def config_of(values_path: Path) -> Path:
    # a whole run writes build/signoff/NAME/spec/values.csv for signoff/NAME.toml
    if not values_path.is_file():
        raise SystemExit(f"{values_path} is missing")
    if values_path.parent.name != "spec":
        raise SystemExit(f"{values_path} is not the spec/values.csv of a signoff run")
    return Path("signoff") / f"{values_path.parent.parent.name}.toml"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=Path("doc/figures.rst"))
    arguments = parser.parse_args()

    sources = " and ".join(str(path) for path in arguments.values)
    lines = [f".. Generated by `make figures` from {sources}.", "", INTRODUCTION]
    for values_path in arguments.values:
        lines.extend(table(config_of(values_path), values_path))
        lines.append("")
    arguments.out.write_text("\n".join(lines))
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    sys.exit(main())
