import os
import sys
from pathlib import Path

from mesrx.detector import fit_phases, worst_phase_deg, worst_step
from mesrx.homodyne import segment_means
from mesrx.rawfile import RawFileError, read_raw, sample
from mesrx.spice import SimulationError, fill, run, spiceinit

# timing of benches/detector.sp and benches/hold_droop.sp, in s
# The lo starts with the run and its leakage lifts the detector output by about 0.15 V
# with a time constant near 2 ns, so the level is held only at 8 ns. The tone comes two
# cycles after hold, as in the sequence, and the step and both verdicts are read 5 ns
# after it starts. The four-phase run stays quiet until then, so it gives the no-tone
# verdict at that time.
HOLD = 8e-9
TONE = HOLD + 2e-9
READ = 5e-9
VERDICT = TONE + READ
FOUR_TONE = VERDICT + 0.5e-9
LONGEST_DELAY = 1e-6
DROOP_END = VERDICT + LONGEST_DELAY
QUARTERS = (0, 90, 180, 270)
OUTPUT = "xdut.xdet.output"
NODE = "xdut.mux_out"
LOW_EDGE = "xdut.xwin.low_ref"
NODES = (OUTPUT, NODE, "test_out", "win_ok", LOW_EDGE)

# The phase is fitted on the detector instances' own collector current, ahead of the
# mirror's 2 ns pole and the limiter, so a phase segment needs only the tanks to settle.
DETECTOR = ("i(@q.xdut.xdet.xq_detect1.qnpn13g2[ic])", "i(@q.xdut.xdet.xq_detect2.qnpn13g2[ic])")
LO_PERIOD = 1 / 61e9
SEGMENT = 0.6e-9
AVERAGE = 10


def at(record, name, t):
    return sample(record, name, t)


def step(record, name, tone=TONE, settle=READ):
    """Change of a node from just before the tone to settle after it starts."""
    return at(record, name, tone + settle) - at(record, name, tone - 50e-12)


def current_steps(record, count, tone=FOUR_TONE):
    """Rise of the detector current, averaged over the last lo periods of each phase, from before the tone."""
    current = sum(record[name] for name in DETECTOR)
    starts = [tone - AVERAGE * LO_PERIOD] + [tone + k * SEGMENT for k in range(count)]
    before, *phases = segment_means(record["time"], current, starts, LO_PERIOD, AVERAGE)
    return [mean - before for mean in phases]


def in_window(record, t, vddd):
    return at(record, "win_ok", t) > vddd / 2


def verdicts(tone_record, quiet_record, vddd):
    """WIN_OK in the window 5 ns after the tone starts, with the tone and at the same time without it."""
    return in_window(tone_record, VERDICT, vddd), in_window(quiet_record, VERDICT, vddd)


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    common = {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "TOP": root / "cells" / "mesrx_channel.spice",
        "THOLD": f"{HOLD * 1e9:.3f}n",
        "SEGMENT": f"{SEGMENT * 1e9:.3f}n",
    }
    template = root / "benches" / "detector.sp"

    try:
        spiceinit(folder)

        # four quarter-turn phases after the no-tone read
        deck = fill(template, common | {f"PHASE{k}": p for k, p in enumerate(QUARTERS)}
                    | {"TTONE": f"{FOUR_TONE * 1e9:.3f}n",
                       "TSTOP": f"{(FOUR_TONE + 4 * SEGMENT) * 1e9:.3f}n", "RAW": "four.raw"})
        run(deck, folder, "four")
        four = read_raw(folder / "four.raw", NODES + DETECTOR)
        fit = fit_phases(current_steps(four, 4), QUARTERS)
        rest = at(four, OUTPUT, FOUR_TONE - 50e-12)
        worst = worst_phase_deg(fit)
        quiet_margin = at(four, LOW_EDGE, VERDICT) - at(four, NODE, VERDICT)

        # fifth tone at the fitted worst phase
        deck = fill(template, common | {f"PHASE{k}": f"{worst:.3f}" for k in range(4)}
                    | {"TTONE": f"{TONE * 1e9:.3f}n", "TSTOP": f"{VERDICT * 1e9 + 0.1:.3f}n",
                       "RAW": "fifth.raw"})
        run(deck, folder, "fifth")
        fifth = read_raw(folder / "fifth.raw", NODES)
        node_step = step(fifth, NODE)
        test_out_step = step(fifth, "test_out")
        tone_margin = at(fifth, NODE, VERDICT) - at(fifth, LOW_EDGE, VERDICT)
        tone_verdict, quiet_verdict = verdicts(fifth, four, vddd)
        win_ok_tone = at(fifth, "win_ok", VERDICT) / vddd
        win_ok_quiet = at(four, "win_ok", VERDICT) / vddd

        # held level over the longest tone delay, no lo
        deck = fill(root / "benches" / "hold_droop.sp", common | {"RAW": "droop.raw",
                                                                   "TSTOP": f"{(DROOP_END + 20e-9) * 1e9:.3f}n"})
        run(deck, folder, "droop")
        droop = read_raw(folder / "droop.raw", [NODE, "win_ok"])
        late_verdict = in_window(droop, DROOP_END, vddd)
        droop_mv = 1e3 * (at(droop, NODE, DROOP_END) - at(droop, NODE, VERDICT))
    except (SimulationError, RawFileError, ValueError, KeyError) as error:
        sys.exit(f"detector: {error}")

    print(f"output_rest_v = {rest:.4f}")
    print(f"current_step_fit_a_ua = {fit.a * 1e6:.3f}")
    print(f"current_step_fit_b_ua = {fit.b * 1e6:.3f}")
    print(f"current_step_min_ua = {worst_step(fit) * 1e6:.3f}")
    print(f"worst_phase_deg = {worst:.1f}")
    print(f"step_min_mv = {node_step * 1e3:.3f}")
    print(f"step_min_test_out_mv = {test_out_step * 1e3:.3f}")
    print(f"no_tone_margin_mv = {quiet_margin * 1e3:.3f}")
    print(f"tone_margin_mv = {tone_margin * 1e3:.3f}")
    print(f"win_ok_tone_of_vddd = {win_ok_tone:.3f}")
    print(f"win_ok_no_tone_of_vddd = {win_ok_quiet:.3f}")
    print(f"verdict_tone = {int(tone_verdict)}")
    print(f"verdict_no_tone = {int(quiet_verdict)}")
    print(f"verdict_no_tone_late = {int(late_verdict)}")
    print(f"wrong_verdicts = {int(not tone_verdict) + int(quiet_verdict) + int(late_verdict)}")
    print(f"hold_droop_signed_mv = {droop_mv:.3f}")
    print(f"hold_droop_mv = {abs(droop_mv):.3f}")


if __name__ == "__main__":
    main()
