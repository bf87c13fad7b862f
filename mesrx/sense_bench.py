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


# Each bias is changed on the devices that carry it, found by the nets they join,
# because an extracted cell renames its devices but keeps its nets.
# channel, then (cell, model, nets the device joins, parameter, factor for a doubled current)
BIASES = {
    "ptat": (0, [("ptat_bias", "rppd", {"core_emitter", "gnd"}, "l", 0.5)]),
    "stage1": (1, [("ptat_bias", "sg13_hv_pmos", {"ilna", "lna_gate", "vcc"}, "m", 2.0)]),
    "merged": (2, [("merged_mixer", "rsil", {"vcc", "nref", "gnd"}, "l", 0.5),
                   ("merged_mixer", "rsil", {"nref", "gnd"}, "l", 0.5)]),
}


def scale_device(text, cell, model, nets, parameter, factor):
    """The netlist text with one parameter scaled on the single device of a model in cell that joins exactly nets."""
    lines = text.splitlines()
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
            if plain[-1] == model and set(plain[1:-1]) == nets:
                if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
                    raise NetlistEditError(f"{words[0]} in {cell} continues on the next line")
                found.append(index)
    if len(found) != 1:
        raise NetlistEditError(f"{len(found)} devices of {cell} join {sorted(nets)}, not one")

    index = found[0]
    body, _, comment = lines[index].partition("$")
    pattern = re.compile(rf"(\b{parameter}=)([0-9.eE+-]+)([a-zA-Z]*)", re.IGNORECASE)
    match = pattern.search(body)
    if match is None:
        raise NetlistEditError(f"device joining {sorted(nets)} in {cell} has no {parameter}=")
    value = float(match.group(2)) * factor
    if parameter.lower() == "m":
        if value != round(value) or value < 1:
            raise NetlistEditError(f"m={value} is not a whole count")
        value = int(round(value))
    body = body[:match.start()] + f"{match.group(1)}{value:g}{match.group(3)}" + body[match.end():]
    lines[index] = body + ("$" + comment if comment else "")
    return "\n".join(lines) + "\n"


def with_bias(text, bias, factor):
    """Netlist text with one bias current scaled by factor (2 or 0.5)."""
    for cell, model, nets, parameter, doubling in BIASES[bias][1]:
        text = scale_device(text, cell, model, nets, parameter, doubling if factor > 1 else 1 / doubling)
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
    cases = [("nominal", None, 1.0)] + [(f"{bias}_{name}", bias, factor)
                                         for bias in BIASES for name, factor in (("doubled", 2.0), ("halved", 0.5))]

    results = {}
    try:
        spiceinit(folder)
        for name, bias, factor in cases:
            text = netlist if bias is None else with_bias(netlist, bias, factor)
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
        for name in ("doubled", "halved"):
            inside, level = results[f"{bias}_{name}"][channel]
            wrong += inside
            print(f"sense{channel}_{bias}_{name}_v = {level:.4f}")
            print(f"verdict_{bias}_{name} = {int(inside)}")
    print(f"wrong_verdicts = {wrong}")


if __name__ == "__main__":
    main()
