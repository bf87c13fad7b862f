import csv
import math
import re
import sys
from pathlib import Path

# spec row, figure, bench, source
ROWS = (
    ("conversion_gain", "Conversion gain at 61 GHz", "homodyne", "transistors"),
    ("s11", "S11, 57 to 64 GHz, worst", "sparam", "transistors"),
    ("noise_figure", "DSB noise figure, Friis estimate", "model", "model"),
)
NAMES = {row for row, _, _, _ in ROWS}
CORNER = "tt"
EXTRACTED = re.compile(r"^\* (\S+), extracted by ", re.M)


class TableError(Exception):
    pass


def read_figures(path, corner=CORNER):
    """Value and unit of each row at one corner, from signoff's spec/values.csv."""
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("where") != corner or record.get("row") not in NAMES:
                continue
            if record["row"] in found:
                raise TableError(f"{record['row']} has more than one value at {corner}")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise TableError(f"{record['row']} at {corner} reads {record['value']!r}, not a number")
            found[record["row"]] = (value, record.get("unit") or "")

    missing = [row for row, _, _, _ in ROWS if row not in found]
    if missing:
        raise TableError(f"no value at {corner} for {', '.join(missing)} in {path}")
    return found


def extracted_cells(path):
    """Cells that a run's cells.spice takes from their layout, by the headers signoff writes."""
    return EXTRACTED.findall(Path(path).read_text(errors="replace"))


def tag(source, extracted):
    if source == "model":
        return "model"
    if not extracted:
        return "transistors, schematics"
    return f"transistors, {', '.join(extracted)} extracted, other blocks schematic"


def table(found, extracted):
    lines = [("figure", "value", "tag")]
    for row, figure, bench, source in ROWS:
        value, unit = found[row]
        lines.append((figure, f"{value:.4g} {unit}".strip(), tag(source, extracted.get(bench, []))))
    widths = [max(len(line[i]) for line in lines) for i in range(2)]
    return "\n".join(f"{a:<{widths[0]}}  {b:>{widths[1]}}  {c}" for a, b, c in lines)


def read_run(folder, corner=CORNER):
    """The table's figures and each transistor bench's extracted cells, from one signoff sim out folder."""
    spec = Path(folder) / "spec"
    found = read_figures(spec / "values.csv", corner)
    extracted = {bench: extracted_cells(spec / bench / corner / "cells.spice")
                 for _, _, bench, source in ROWS if source == "transistors"}
    return found, extracted


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python3 -m mesrx.typ_table OUT_FOLDER")
    try:
        text = table(*read_run(argv[0]))
    except (OSError, TableError) as error:
        sys.exit(f"typ: {error}")
    print(f"\ntypical corner ({CORNER}), from {Path(argv[0]) / 'spec'}\n{text}")


if __name__ == "__main__":
    main()
