import os
import sys
from pathlib import Path

import numpy as np

from mesrx.detector import fit_phases, worst_phase_deg, worst_step
from mesrx.rawfile import RawFileError, read_raw
from mesrx.spice import SimulationError, fill, run, spiceinit

# timing of benches/detector.sp and benches/hold_droop.sp, in s
HOLD = 3e-9
TONE = 3.5e-9
SEGMENT = 5e-9
READ = 5e-9
BEFORE_TONE = TONE - 50e-12
QUIET_READ = HOLD + READ
LATE_TONE = QUIET_READ + 0.5e-9
LONGEST_DELAY = 1e-6
DROOP_END = QUIET_READ + LONGEST_DELAY
QUARTERS = (0, 90, 180, 270)
NODES = ("xdut.mux_out", "test_out", "win_ok")


def at(record, name, t):
    return float(np.interp(t, record["time"], record[name]))


def steps(record, name, count, held, tone=TONE):
    """Change of a node from the held level to READ after each phase change."""
    return [at(record, name, tone + k * SEGMENT + READ) - held for k in range(count)]


def in_window(record, t, vddd):
    return at(record, "win_ok", t) > vddd / 2


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    common = {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "TOP": root / "cells" / "mesrx_channel.spice",
    }
    template = root / "benches" / "detector.sp"

    try:
        spiceinit(folder)

        # four quarter-turn phases against one held level
        deck = fill(template, common | {f"PHASE{k}": p for k, p in enumerate(QUARTERS)}
                    | {"TTONE": f"{TONE * 1e9:.3f}n", "TSTOP": f"{(TONE + 4 * SEGMENT) * 1e9:.3f}n",
                       "RAW": "four.raw"})
        run(deck, folder, "four")
        four = read_raw(folder / "four.raw", NODES)
        rough = fit_phases(steps(four, "xdut.mux_out", 4, at(four, "xdut.mux_out", BEFORE_TONE)), QUARTERS)

        # fifth tone at the fitted worst phase; the held level is judged first, after
        # the same settling as the tone
        worst = worst_phase_deg(rough)
        deck = fill(template, common | {f"PHASE{k}": f"{worst:.3f}" for k in range(4)}
                    | {"TTONE": f"{LATE_TONE * 1e9:.3f}n",
                       "TSTOP": f"{(LATE_TONE + READ) * 1e9 + 0.1:.3f}n", "RAW": "fifth.raw"})
        run(deck, folder, "fifth")
        fifth = read_raw(folder / "fifth.raw", NODES)
        held = {name: at(fifth, name, LATE_TONE - 50e-12) for name in NODES[:2]}
        fifth_step = steps(fifth, "xdut.mux_out", 1, held["xdut.mux_out"], LATE_TONE)[0]

        # The four-phase tone starts while the hold edge still settles, so its steps are
        # taken from the settled held level of the fifth run, the same circuit until its
        # own tone. The phase of the fit does not depend on that level.
        fit = fit_phases(steps(four, "xdut.mux_out", 4, held["xdut.mux_out"]), QUARTERS)
        at_test_out = fit_phases(steps(four, "test_out", 4, held["test_out"]), QUARTERS)
        tone_verdict = in_window(fifth, LATE_TONE + READ, vddd)
        quiet_verdict = in_window(fifth, QUIET_READ, vddd)

        # held level over the longest tone delay, no lo
        deck = fill(root / "benches" / "hold_droop.sp", common | {"RAW": "droop.raw"})
        run(deck, folder, "droop")
        droop = read_raw(folder / "droop.raw", ["xdut.mux_out", "win_ok"])
        late_verdict = in_window(droop, DROOP_END, vddd)
        droop_mv = 1e3 * (at(droop, "xdut.mux_out", DROOP_END) - at(droop, "xdut.mux_out", QUIET_READ))
    except (SimulationError, RawFileError, ValueError, KeyError) as error:
        sys.exit(f"detector: {error}")

    print(f"step_fit_a_mv = {fit.a * 1e3:.3f}")
    print(f"step_fit_b_mv = {fit.b * 1e3:.3f}")
    print(f"worst_phase_deg = {worst:.1f}")
    print(f"step_min_mv = {worst_step(fit) * 1e3:.3f}")
    print(f"step_worst_phase_mv = {fifth_step * 1e3:.3f}")
    print(f"step_min_test_out_mv = {worst_step(at_test_out) * 1e3:.3f}")
    print(f"verdict_tone = {int(tone_verdict)}")
    print(f"verdict_no_tone = {int(quiet_verdict)}")
    print(f"verdict_no_tone_late = {int(late_verdict)}")
    print(f"wrong_verdicts = {int(not tone_verdict) + int(quiet_verdict) + int(late_verdict)}")
    print(f"hold_droop_signed_mv = {droop_mv:.3f}")
    print(f"hold_droop_mv = {abs(droop_mv):.3f}")


if __name__ == "__main__":
    main()
