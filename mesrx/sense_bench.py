import argparse
import os
import re
import sys
from pathlib import Path

from mesrx.rawfile import RawFileError, read_raw, sample
from mesrx.spice import SimulationError, fill, run, spiceinit

NODES = ("xdut.mux_out", "win_ok", "xdut.xwin.low_ref", "xdut.xwin.high_ref")
CHANNELS = (0, 1, 2)
LO_AMPLITUDE = 0.632

# The sequencer's clock-to-output, its output bridge and driver, and the receiving gate
# on WIN_OK all come out of the settling time, so the read is taken this much earlier.
GATES = 0.3e-9

class TimingError(Exception):
    """A sequencer parameter or the testbench clock that cannot be read."""

def rtl_parameter(text, name):
    """The value given to an integer parameter or localparam in SystemVerilog text."""
    found = re.findall(rf"\b(?:parameter|localparam)\s+int\s+unsigned\s+{name}\s*=\s*(\d+)\s*[,;]", text)
    if len(found) != 1:
        raise TimingError(f"{len(found)} integer values of {name}, not one")
    return int(found[0])

def clock_period(text):
    """Period of the testbench clock, the last field of vclock's pulse, in s."""
    found = re.findall(r"^vclock\s.*\bpulse\s*\(([^)]*)\)", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise TimingError(f"{len(found)} pulse clocks named vclock, not one")
    field = found[0].split()[-1].lower()
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?\d+)?)(n|p)?s?", field)
    if match is None:
        raise TimingError(f"cannot read the clock period {field!r}")
    value = float(match.group(1)) * {"n": 1e-9, "p": 1e-12, None: 1.0}[match.group(2)]
    if value <= 0:
        raise TimingError(f"clock period {field!r} is not positive")
    return value

def sense_timing(rtl_text, clock_text):
    """Select edges and WIN_OK reads, in s, as the sequencer times its senses.

    The sequencer dwells SETTLE_CYCLES plus SYNC_STAGES cycles on each sense and
    samples WIN_OK into its synchroniser SETTLE_CYCLES cycles after SEL changes.
    """
    settle = rtl_parameter(rtl_text, "SETTLE_CYCLES")
    dwell = settle + rtl_parameter(rtl_text, "SYNC_STAGES")
    period = clock_period(clock_text)
    edges = {channel: channel * dwell * period for channel in CHANNELS}
    reads = {channel: edge + settle * period - GATES for channel, edge in edges.items()}
    if min(reads.values()) <= 0:
        raise TimingError("the reads fall before the first select")
    return edges, reads, len(CHANNELS) * dwell * period

class NetlistEditError(Exception):
    """A device to change that is missing, repeated or cannot be read."""

# Devices are found by the nets they join, because an extracted cell renames its
# devices but keeps its nets. Each edit is (action, cell, model, nets, argument):
# scale multiplies a parameter, drop removes some of the devices, copy doubles them,
# rewire moves the device from one net to another.
BIASES = {
    "lo_tail": (0, {
        "dead": [("rewire", "lo_buffer", "sg13_hv_nmos", {"t", "ilo", "gnd"}, ("ilo", "gnd"))],
    }),
    "ptat": (None, {
        "doubled": [("scale", "ptat_bias", "rppd", {"core_emitter", "gnd"}, ("l", 0.5))],
        "halved": [("scale", "ptat_bias", "rppd", {"core_emitter", "gnd"}, ("l", 2.0))],
    }),
    "stage1": (1, {
        "doubled": [("scale", "ptat_bias", "sg13_hv_pmos", {"lna_gate", "vcc"}, ("m", 0.5))],
        "halved": [("scale", "ptat_bias", "sg13_hv_pmos", {"lna_gate", "vcc"}, ("m", 2.0))],
    }),
    # q3's four instances share one emitter resistor, so its area and that resistor
    # change together and the ratio to the reference changes by exactly two
    "merged": (2, {
        "doubled": [("copy", "merged_mixer", "npn13g2", {"x", "b3", "e3d", "gnd"}, 4),
                    ("scale", "merged_mixer", "rsil", {"e3d", "e3", "gnd"}, ("l", 0.5))],
        "halved": [("drop", "merged_mixer", "npn13g2", {"x", "b3", "e3d", "gnd"}, (4, 2)),
                   ("scale", "merged_mixer", "rsil", {"e3d", "e3", "gnd"}, ("l", 2.0))],
    }),
}

def find_devices(lines, cell, model, nets):
    """Indices of the device lines of a model in cell that join exactly nets."""
    current = None
    found = []
    for index, line in enumerate(lines):
        words = line.split("$", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
        elif head == ".ends":
            current = None
        elif current == cell.lower() and head[0] == "x":
            plain = [w.lower() for w in words if "=" not in w]
            if plain[-1] == model.lower() and set(plain[1:-1]) == nets:
                if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
                    raise NetlistEditError(f"{words[0]} in {cell} continues on the next line")
                found.append(index)
    return found

def scale_line(line, parameter, factor):
    body, _, comment = line.partition("$")
    pattern = re.compile(rf"(\b{parameter}=)([0-9.eE+-]+)([a-zA-Z]*)", re.IGNORECASE)
    match = pattern.search(body)
    if match is None:
        raise NetlistEditError(f"{body.split()[0]} has no {parameter}=")
    value = float(match.group(2)) * factor
    if parameter.lower() == "m":
        if value != round(value) or value < 1:
            raise NetlistEditError(f"m={value} is not a whole count")
        value = int(round(value))
    body = body[:match.start()] + f"{match.group(1)}{value:g}{match.group(3)}" + body[match.end():]
    return body + ("$" + comment if comment else "")

def edit_devices(text, action, cell, model, nets, argument):
    """The netlist text with one edit applied to the devices of a model in cell that join nets."""
    lines = text.splitlines()
    found = find_devices(lines, cell, model, nets)
    if action == "scale":
        if len(found) != 1:
            raise NetlistEditError(f"{len(found)} devices of {cell} join {sorted(nets)}, not one")
        lines[found[0]] = scale_line(lines[found[0]], *argument)
    elif action == "copy":
        if len(found) != argument:
            raise NetlistEditError(f"{len(found)} devices of {cell} join {sorted(nets)}, not {argument}")
        for index in reversed(found):
            words = lines[index].split("$", 1)[0].split()
            lines.insert(index + 1, " ".join([words[0] + "_copy"] + words[1:]))
    elif action == "rewire":
        if len(found) != 1:
            raise NetlistEditError(f"{len(found)} devices of {cell} join {sorted(nets)}, not one")
        old, new = argument
        body, mark, comment = lines[found[0]].partition("$")
        words = body.split()
        words = [words[0]] + [new if "=" not in w and w.lower() == old.lower() else w for w in words[1:]]
        lines[found[0]] = " ".join(words) + (" $" + comment if mark else "")
    elif action == "drop":
        expected, count = argument
        if len(found) != expected:
            raise NetlistEditError(f"{len(found)} devices of {cell} join {sorted(nets)}, not {expected}")
        for index in reversed(found[:count]):
            del lines[index]
    else:
        raise NetlistEditError(f"unknown edit {action}")
    return "\n".join(lines) + "\n"

def with_bias(text, bias, change):
    """Netlist text with one bias changed (change is a key of its BIASES entry, such as 'halved')."""
    for edit in BIASES[bias][1][change]:
        text = edit_devices(text, *edit)
    return text

def verdicts(record, vddd, reads):
    """In-window verdict and comparator node level of each channel, read at reads[channel]."""
    out = {}
    for channel, t in reads.items():
        level = sample(record, "xdut.mux_out", t)
        window = sample(record, "win_ok", t) > vddd / 2
        out[channel] = (window, level)
    return out

def main():
    parser = argparse.ArgumentParser(description="bias sense verdicts through the window comparator")
    parser.add_argument("--biases", nargs="*", choices=list(BIASES), default=list(BIASES),
                        help="biases whose changed cases run")
    parser.add_argument("--lo", action="store_true", help="run with the lo, 0 dBm available into 50 ohm a side")
    args = parser.parse_args()
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    template = root / "benches" / "sense.sp"
    cases = [("nominal", None, None)] + [(f"{bias}_{change}", bias, change)
                                         for bias in args.biases for change in BIASES[bias][1]]

    results = {}
    try:
        edges, reads, stop = sense_timing((root / "rtl" / "selftest.sv").read_text(),
                                          (root / "benches" / "selftest.sp").read_text())
        spiceinit(folder)
        for name, bias, change in cases:
            text = netlist if bias is None else with_bias(netlist, bias, change)
            (folder / f"{name}.spice").write_text(text)
            deck = fill(template, {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": folder / f"{name}.spice",
                                   "TOP": root / "cells" / "mesrx_channel.spice", "RAW": f"{name}.raw",
                                   "TSEL1": f"{edges[1] * 1e9:.4f}n", "TSEL2": f"{edges[2] * 1e9:.4f}n",
                                   "TSTOP": f"{stop * 1e9:.4f}n", "LO": LO_AMPLITUDE if args.lo else 0,
                                   "TSTEP": "1p" if args.lo else "0.5n"})
            run(deck, folder, name)
            record = read_raw(folder / f"{name}.raw", NODES)
            results[name] = verdicts(record, vddd, reads)
            if name == "nominal":
                low = sample(record, "xdut.xwin.low_ref", reads[0])
                high = sample(record, "xdut.xwin.high_ref", reads[0])
    except (SimulationError, RawFileError, NetlistEditError, TimingError, OSError, ValueError, KeyError) as error:
        sys.exit(f"sense: {error}")

    print(f"read_after_select_ns = {(reads[1] - edges[1]) * 1e9:.3f}")
    wrong = sum(not results["nominal"][channel][0] for channel in CHANNELS)
    print(f"window_low_v = {low:.4f}")
    print(f"window_high_v = {high:.4f}")
    for channel in CHANNELS:
        print(f"sense{channel}_nominal_v = {results['nominal'][channel][1]:.4f}")
    for bias in args.biases:
        channel, changes = BIASES[bias]
        for change in changes:
            judged = [channel] if channel is not None else list(CHANNELS)
            inside = all(results[f"{bias}_{change}"][k][0] for k in judged)
            wrong += inside
            for k in judged:
                print(f"sense{k}_{bias}_{change}_v = {results[f'{bias}_{change}'][k][1]:.4f}")
            print(f"verdict_{bias}_{change} = {int(inside)}")
    print(f"wrong_verdicts = {wrong}")


if __name__ == "__main__":
    main()
