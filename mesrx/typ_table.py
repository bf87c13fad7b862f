import csv
import math
import sys
import tomllib
from pathlib import Path

# spec row, figure, source
ROWS = (
    ("conversion_gain", "Conversion gain at 61 GHz", "transistors"),
    ("s11", "S11, 57 to 64 GHz, worst", "transistors"),
    ("noise_figure", "DSB noise figure, Friis estimate", "model"),
)
NAMES = {row for row, _, _ in ROWS}
CORNER = "tt"


class TableError(Exception):
    pass


def drawn_cells(config):
    """Cells that the configuration simulates from their layout."""
    cells = tomllib.loads(Path(config).read_text()).get("cell", [])
    return [cell["name"] for cell in cells if "layout" in cell]


def read_figures(path, corner=CORNER):
    """Value, unit and netlist of each row at one corner, from signoff's spec/values.csv."""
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
            found[record["row"]] = (value, record.get("unit") or "", record.get("netlist") or "")

    missing = [row for row, _, _ in ROWS if row not in found]
    if missing:
        raise TableError(f"no value at {corner} for {', '.join(missing)} in {path}")
    return found


def tag(source, netlist, drawn):
    if source == "model":
        return "model"
    if netlist == "schematic" or (netlist == "configured" and not drawn):
        return "transistors, schematics"
    if netlist == "configured":
        return f"transistors, {', '.join(drawn)} extracted, other blocks schematic"
    raise TableError(f"unknown netlist {netlist!r}")


def table(found, drawn):
    lines = [("figure", "value", "tag")]
    for row, figure, source in ROWS:
        value, unit, netlist = found[row]
        lines.append((figure, f"{value:.4g} {unit}".strip(), tag(source, netlist, drawn)))
    widths = [max(len(line[i]) for line in lines) for i in range(2)]
    return "\n".join(f"{a:<{widths[0]}}  {b:>{widths[1]}}  {c}" for a, b, c in lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: python3 -m mesrx.typ_table VALUES_CSV CONFIG")
    values, config = argv
    try:
        text = table(read_figures(values), drawn_cells(config))
    except (OSError, KeyError, TableError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"typ: {error}")
    print(f"\ntypical corner ({CORNER}), from {values}\n{text}")


if __name__ == "__main__":
    main()
