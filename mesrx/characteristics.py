import csv
import re
import sys
import tomllib
from pathlib import Path

# datasheet rows: spec row, parameter, tag
ROWS = (
    ("conversion_gain", "Conversion gain at 61 GHz, homodyne", "transistors"),
    ("s11", "S11, 57 to 64 GHz, worst", "transistors"),
    ("input_p1db", "Input P1dB at 61 GHz", "transistors"),
    ("input_p1db_fast_low_supply", "Input P1dB at 61 GHz, fast devices at 1.62 V and -20 C", "transistors"),
    ("noise_figure", "DSB noise figure, estimate by Friis from .noise", "model"),
    ("model_gain_agreement", "Model gain against transistors", "model"),
    ("supply_power", "Supply power, LO running, tt", "transistors"),
    ("if_response", "IF response at 50 MHz against DC", "transistors"),
    ("rollett_k", "Rollett K of stage 1, 1 to 120 GHz, least", "transistors"),
    ("hbt_vce_max", "Highest HBT VCE, -10 dBm, LO at 57 and 64 GHz, both modes", "transistors"),
    ("bias_startup", "Bias start-up time", "transistors, ptat_bias alone"),
    ("detector_step", "Detector step, -30 dBm, worst phase", "transistors"),
    ("comparator_verdict", "Comparator verdicts wrong", "transistors"),
    ("comparator_verdict_mismatch", "Comparator verdicts wrong, 10 seeds at tt", "transistors"),
    ("selftest_sequence", "Self-test verdicts wrong, with the sequencer", "transistors and RTL"),
    ("sense_verdicts_lo", "Senses wrong with the LO running, tt", "transistors"),
    ("hold_droop", "Held detector level droop over 1 us", "transistors"),
    ("sense_verdicts", "Senses wrong, each bias nominal, doubled and halved, LO tail dead", "transistors"),
    ("sense_verdicts_mismatch", "Senses wrong, sense 2 nominal, doubled and halved, 10 seeds", "transistors"),
    ("bias_node_x", "Node X, LO off, 30 seeds", "transistors"),
    ("bias_pair_headroom", "Pair collector-base margin, LO off, 30 seeds", "transistors"),
    ("bias_load_drop_spread", "Load drop sigma over mean, 30 seeds", "transistors"),
    ("bias_switch_level_spread", "Pair base level sigma, 30 seeds", "transistors"),
    ("bias_cascode_level_spread", "Cascode level sigma, 30 seeds", "transistors"),
    ("stage1_current_law", "Q1 current against its law", "transistors"),
    ("stage1_current_law_spread", "Q1 current against its law, sigma of 30 seeds", "transistors"),
    ("if_offset", "IF DC offset, mean and 3 sigma of 30 seeds, tt (stretch)", "transistors"),
    ("noise_figure_stretch", "DSB noise figure, stretch limit", "model"),
    ("sequencer_bench", "Sequencer testbench checks failed", "RTL, Icarus"),
    ("sequencer_reset", "Sequencer outputs unknown after reset", "RTL, Icarus"),
    ("flow_setup_slow", "Sequencer setup slack, slow, 5% derate", "routed, OpenSTA"),
    ("flow_hold_slow", "Sequencer hold slack, slow, 5% derate", "routed, OpenSTA"),
    ("flow_setup_fast", "Sequencer setup slack, fast, 5% derate", "routed, OpenSTA"),
    ("flow_hold_fast", "Sequencer hold slack, fast, 5% derate", "routed, OpenSTA"),
    ("flow_route", "Sequencer routing violations", "routed"),
)
NETLIST = "merged core extracted, other blocks schematic"
SAMPLE = re.compile(r"^(\w+) sample \d+$")


def read_values(path):
    """Values of each row by corner from signoff's spec/values.csv.

    A mismatch draw counts toward its corner, and a statistic over the draws
    (such as "tt, 3sigma of 30 samples") stands as a corner of its own.
    """
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                continue
            sample = SAMPLE.match(record["where"])
            where = sample.group(1) if sample else record["where"]
            row = values.setdefault(record["row"], {"unit": record["unit"] or "", "corners": {}})
            row["corners"].setdefault(where, []).append(value)
    if not values:
        raise ValueError(f"{path} holds no values")
    return values


def span(found):
    numbers = [v for values in found["corners"].values() for v in values]
    nominal = found["corners"].get("tt", [])
    typical = sorted(nominal)[len(nominal) // 2] if nominal else None
    return min(numbers), typical, max(numbers)


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(values):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Min", "     - Typ (tt)", "     - Max", "     - Unit", "     - Source"]
    for row, parameter, tag in ROWS:
        found = values.get(row)
        if not found:
            cells = ["not in this run", "", "", "", tag]
        else:
            low, typical, high = span(found)
            source = tag if tag.startswith(("model", "RTL", "routed")) else f"{tag}, {NETLIST}"
            cells = [number(low), number(typical), number(high), found["unit"], source]
        lines.append(f"   * - {parameter}")
        lines += [f"     - {cell}" for cell in cells]
    return "\n".join(lines) + "\n"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")


def worst(spec, found):
    """The least or greatest value and where it lies, by the limit's side."""
    pairs = [(v, where) for where, values in found["corners"].items() for v in values]
    if "min" in spec and "max" not in spec:
        return min(pairs)
    if "max" in spec and "min" not in spec:
        return max(pairs)
    return max(pairs, key=lambda pair: abs(pair[0]))


def readme_table(values, limits):
    specs = {spec["name"]: spec for spec in limits["spec"]}
    lines = ["| row | limit | tt | worst | where | source |", "|---|---|---|---|---|---|"]
    for row, parameter, tag in ROWS:
        spec = specs.get(row)
        found = values.get(row)
        if spec is None:
            continue
        if not found:
            lines.append(f"| {parameter} | {limit_text(spec)} | not in this run | | | {tag} |")
            continue
        _, typical, _ = span(found)
        value, where = worst(spec, found)
        lines.append(f"| {parameter} | {limit_text(spec)} | {number(typical)} | {number(value)} | {where} | {tag} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 4:
        sys.exit("usage: python3 -m mesrx.characteristics VALUES_CSV [VALUES_CSV ...] RUN_NAME DATASHEET_RST README_MD")
    *values_paths, run_name, datasheet, readme = argv
    try:
        values = {}
        for path in values_paths:
            for row, found in read_values(path).items():
                if row in values:
                    raise ValueError(f"row {row} is in more than one values file")
                values[row] = found
        limits = {"spec": [spec for config in ("signoff/mesrx.limits.toml", "signoff/mesrx.toml", "signoff/crossed.toml")
                           for spec in tomllib.loads(Path(config).read_text()).get("spec", [])]}
        text = Path(readme).read_text()
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"characteristics: {error}")
    Path(datasheet).write_text(
        f".. Written by mesrx/characteristics.py from spec/values.csv of {run_name}.\n\n"
        f"Min and max are over the corners of that run and their mismatch draws, typ is tt.\n\n"
        + table(values))

    begin, end = "<!-- results: written by mesrx/characteristics.py -->", "<!-- end of results -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        sys.exit(f"characteristics: {readme} has no single results block")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    block = (f"{begin}\nFigures from spec/values.csv of {run_name}. Transistor rows simulate the merged core "
             f"as extracted from its layout and the other blocks as schematics; model rows are the Python "
             f"model's, and its noise figure is an estimate.\n\n{readme_table(values, limits)}{end}")
    Path(readme).write_text(head + block + tail)


if __name__ == "__main__":
    main()
