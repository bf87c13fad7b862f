import os
import re
import sys
from pathlib import Path

import numpy as np

from mesrx.rawfile import RawFileError, read_raw
from mesrx.spice import SimulationError, fill, run, spiceinit

# reads of benches/sense.sp, in s: channel k is selected from 10k ns
READS = {0: 9.9e-9, 1: 19.9e-9, 2: 29.9e-9}
NODES = ("xdut.mux_out", "win_ok", "xdut.xwin.low_ref", "xdut.xwin.high_ref")


class NetlistEditError(Exception):
    """A device to change that is missing, repeated or cannot be read."""


# Devices are found by the nets they join, because an extracted cell renames its
# devices but keeps its nets. Each edit is (action, cell, model, nets, argument):
# scale multiplies a parameter, drop removes some of the devices, copy doubles them.
BIASES = {
    "ptat": (0, {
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
    """Netlist text with one bias doubled or halved (change is 'doubled' or 'halved')."""
    for edit in BIASES[bias][1][change]:
        text = edit_devices(text, *edit)
    return text


def verdicts(record, vddd):
    """In-window verdict and comparator node level of each channel."""
    out = {}
    for channel, t in READS.items():
        level = float(np.interp(t, record["time"], record["xdut.mux_out"]))
        window = float(np.interp(t, record["time"], record["win_ok"])) > vddd / 2
        out[channel] = (window, level)
    return out


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    template = root / "benches" / "sense.sp"
    cases = [("nominal", None, None)] + [(f"{bias}_{change}", bias, change)
                                         for bias in BIASES for change in ("doubled", "halved")]

    results = {}
    try:
        spiceinit(folder)
        for name, bias, change in cases:
            text = netlist if bias is None else with_bias(netlist, bias, change)
            (folder / f"{name}.spice").write_text(text)
            deck = fill(template, {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": folder / f"{name}.spice",
                                   "TOP": root / "cells" / "mesrx_channel.spice", "RAW": f"{name}.raw"})
            run(deck, folder, name)
            record = read_raw(folder / f"{name}.raw", NODES)
            results[name] = verdicts(record, vddd)
            if name == "nominal":
                low = float(np.interp(READS[0], record["time"], record["xdut.xwin.low_ref"]))
                high = float(np.interp(READS[0], record["time"], record["xdut.xwin.high_ref"]))
    except (SimulationError, RawFileError, NetlistEditError, ValueError, KeyError) as error:
        sys.exit(f"sense: {error}")

    wrong = sum(not results["nominal"][channel][0] for channel in READS)
    print(f"window_low_v = {low:.4f}")
    print(f"window_high_v = {high:.4f}")
    for channel in READS:
        print(f"sense{channel}_nominal_v = {results['nominal'][channel][1]:.4f}")
    for bias, (channel, _) in BIASES.items():
        for change in ("doubled", "halved"):
            inside, level = results[f"{bias}_{change}"][channel]
            wrong += inside
            print(f"sense{channel}_{bias}_{change}_v = {level:.4f}")
            print(f"verdict_{bias}_{change} = {int(inside)}")
    print(f"wrong_verdicts = {wrong}")


if __name__ == "__main__":
    main()
