import argparse
import os
import sys
from pathlib import Path

import numpy as np

from mesrx.netlist import NetlistError, hbt_terminals
from mesrx.rawfile import RawFileError, read_raw
from mesrx.spice import SimulationError, fill, run, spiceinit

TOP_NETS = "rfin lo_inp lo_inn ifp ifn test_out test_en sel0 sel1 hold win_ok vcc vddd 0".split()


def extremes(record, terminals, begin, end):
    """Highest collector-emitter and least collector-base voltage of each device over a window."""
    time = record["time"]
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2:
        raise ValueError(f"no samples from {begin:g} s to {end:g} s")

    def voltage(net):
        return np.zeros(inside.sum()) if net == "0" else record[net][inside]

    rows = []
    for path, c, b, e in terminals:
        vce = voltage(c) - voltage(e)
        vcb = voltage(c) - voltage(b)
        rows.append((path, vce.max(), vcb.min()))
    return rows


def save_list(nets):
    """ngspice save arguments for the nets, on one line, since .control has no continuations."""
    return " ".join(f"v({net})" for net in nets)


def runs(flos, prf_dbm):
    """Tag and drive placeholders of each run: one for each lo frequency, or a single run with neither lo nor rf."""
    if flos is None:
        return [("off", {})]
    return [(f"{flo / 1e9:g}ghz", {"FLO": f"{flo:g}", "PRF": f"{prf_dbm:g}"}) for flo in flos]


def lo(tag):
    return "with the lo off" if tag == "off" else f"with the lo at {tag}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mesrx.headroom",
        description="Peak VCE and least VCB of every npn13G2 of the channel over windows of a transient.",
    )
    parser.add_argument("--deck", default="benches/headroom.sp", help="deck template")
    parser.add_argument("--top", default="cells/mesrx_channel.spice", help="file of the top subcircuit")
    parser.add_argument("--top-cell", default="mesrx_channel")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--flo", nargs="+", type=float,
                        help="lo frequencies, one run each, in Hz; without this and --prf-dbm, one run of a deck with neither")
    parser.add_argument("--prf-dbm", type=float, help="available rf power at the input, in dBm")
    parser.add_argument("--window", nargs=3, action="append", metavar=("NAME", "BEGIN", "END"), required=True,
                        help="a named time window, in s; give one for each mode")
    args = parser.parse_args(argv)
    if (args.flo is None) != (args.prf_dbm is None):
        parser.error("--flo and --prf-dbm go together")

    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    top = Path(args.top).resolve()
    results = {name: [] for name, _, _ in args.window}
    try:
        # the simulated netlist, extracted cells included, names the devices and their nets
        terminals = hbt_terminals([netlist, top], args.top_cell, args.instance, TOP_NETS)
        nets = sorted({n for _, *three in terminals for n in three if n != "0"})
        spiceinit(folder)
        for tag, drive in runs(args.flo, args.prf_dbm):
            deck = fill(args.deck, {
                "HEADER": os.environ["SIGNOFF_HEADER"],
                "NETLIST": netlist,
                "TOP": top,
                **drive,
                "SAVE": save_list(nets),
                "RAW": f"headroom_{tag}.raw",
            })
            run(deck, folder, f"headroom_{tag}")
            record = read_raw(folder / f"headroom_{tag}.raw", nets)
            for name, begin, end in args.window:
                results[name] += [(tag, *row) for row in extremes(record, terminals, float(begin), float(end))]
    except (NetlistError, RawFileError, SimulationError, ValueError, KeyError) as error:
        sys.exit(f"headroom: {error}")

    print(f"hbt_count = {len(terminals)}")
    worst_vce, worst_vcb = [], []
    for name, rows in results.items():
        tag, path, vce, _ = max(rows, key=lambda row: row[2])
        low_tag, low_path, _, vcb = min(rows, key=lambda row: row[3])
        print(f"vce_max_{name}_v = {vce:.4f}")
        print(f"vcb_min_{name}_v = {vcb:.4f}")
        print(f"# {name}: highest vce at {path} {lo(tag)}, least vcb at {low_path} {lo(low_tag)}")
        worst_vce.append(vce)
        worst_vcb.append(vcb)
    print(f"vce_max_v = {max(worst_vce):.4f}")
    print(f"vcb_min_v = {min(worst_vcb):.4f}")


if __name__ == "__main__":
    main()
