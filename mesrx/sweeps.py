import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from mesrx import model
from mesrx.compression import input_p1db
from mesrx.detector import fit_phases
from mesrx.homodyne import segment_means
from mesrx.model_bench import FLO, Corner, ModelError, derived_deck, estimate, fit, last_cycles_phasor, report
from mesrx.netlist import NetlistError
from mesrx.rawfile import RawFileError, read_raw
from mesrx.spice import SimulationError, run, spiceinit

# rf1 drive for the merged stage's compression: open-circuit amplitude at each level, in V
DRIVE = (0.05, 0.125, 0.2, 0.275, 0.375)
PHASES = (0, 120, 240)
STEP = 1.5e-9
AVERAGE = 10
INPUT_DBM = np.arange(-40.0, -9.0, 1.0)
SELFTEST_NODES = ("pass", "done", "tone_req", "win_ok", "xdut.mux_out")


def staircase(drive, phases, step):
    """pwl points of the cosine and sine weights: each level at each phase for one step."""
    cosine, sine = [], []
    for k, (level, phase) in enumerate((a, p) for a in drive for p in phases):
        begin = k * step + (20e-12 if k else 0)
        end = (k + 1) * step
        for points, value in ((cosine, level * math.cos(math.radians(phase))),
                              (sine, level * math.sin(math.radians(phase)))):
            points += [f"{begin:.6g}", f"{value:.6g}", f"{end:.6g}", f"{value:.6g}"]
    return " ".join(cosine), " ".join(sine)


def merged_compression(corner):
    """IF swing at the pair's collectors against the 61 GHz amplitude at rf1, level by level."""
    stop = len(DRIVE) * len(PHASES) * STEP
    cosine, sine = staircase(DRIVE, PHASES, STEP)
    run(corner.deck("model_compression.sp", {"COSINE": cosine, "SINE": sine, "STOP": f"{stop * 1e9:g}n",
                                             "RAW": "compression.raw"}), corner.folder, "compression")
    record = read_raw(corner.folder / "compression.raw", ["ifx", "ifxn", "rf1"])
    if record["time"][-1] < stop - 1e-12:
        raise ModelError(f"compression run ended at {record['time'][-1]:.4g} s")
    count = len(PHASES)
    ends = [(k + 1) * STEP for k in range(len(DRIVE) * count)]
    readings = segment_means(record["time"], record["ifx"] - record["ifxn"], [end - STEP for end in ends],
                             1 / FLO, AVERAGE)
    rf1 = [abs(last_cycles_phasor(record, "rf1", end)) for end in ends]
    amplitudes = [float(np.mean(rf1[count * k:count * (k + 1)])) for k in range(len(DRIVE))]
    outputs = [fit_phases(readings[count * k:count * (k + 1)], PHASES).b for k in range(len(DRIVE))]
    return np.array(amplitudes), np.array(outputs)


def transistor_curves(corner):
    """S11 of the whole channel over the band and, at tt, one self-test sequence."""
    control = """.control
set num_threads=1
sp lin 57 57e9 64e9
write s11.raw s_1_1
.endc
"""
    run(derived_deck(corner.root / "benches" / "sparam.sp", corner.header, corner.netlist, corner.root, control),
        corner.folder, "s11")
    s11 = read_raw(corner.folder / "s11.raw", ["s_1_1"])
    curves = {"s11_frequency": s11["frequency"].tolist(), "s11_db": (20 * np.log10(abs(s11["s_1_1"]))).tolist()}
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        text = derived_deck(corner.root / "benches" / "selftest.sp", corner.header, corner.netlist, corner.root)
        text, count = re.subn(r"^(tran .*)$", r"\1\nwrite selftest.raw " + " ".join(f"v({n})" for n in SELFTEST_NODES),
                              text, flags=re.M)
        if count != 1:
            raise ModelError("the self-test deck has no single tran line")
        run(text, corner.folder, "selftest")
        record = read_raw(corner.folder / "selftest.raw", SELFTEST_NODES)
        keep = np.arange(0, len(record["time"]), max(1, len(record["time"]) // 4000))
        curves["selftest"] = {name: record[name][keep].tolist() for name in ("time",) + SELFTEST_NODES}
    return curves


def main():
    corner = Corner(Path.cwd(), os.environ["SIGNOFF_DIR"])
    try:
        spiceinit(corner.folder)
        parameters = fit(corner)
        figures = estimate(parameters, corner.temp_c)
        amplitudes, outputs = merged_compression(corner)
        curves = transistor_curves(corner)
    except (ModelError, SimulationError, RawFileError, NetlistError, ValueError, KeyError) as error:
        sys.exit(f"sweeps: {error}")

    # the merged stage's 1 dB point, from its own curve
    gains_db = 20 * np.log10(outputs / amplitudes)
    try:
        rf1_1db_dbv = input_p1db(20 * np.log10(amplitudes), gains_db)
        output_1db = 10 ** (rf1_1db_dbv / 20) * 10 ** ((gains_db[0] - 1) / 20)
        saturation = model.saturation_from_1db(output_1db)
        p1db = model.input_p1db_dbm(parameters["stage1"], parameters["merged"], saturation)
        failure = ""
    except ValueError as error:
        saturation, p1db, failure = math.nan, math.nan, str(error)

    # curves through the model
    v_available = np.sqrt(2 * 50 * 1e-3 * 10 ** (INPUT_DBM / 10))
    rf1 = abs(parameters["stage1"]) * v_available
    if_out = parameters["if_gain"] * model.rapp(rf1, parameters["merged"], saturation)
    network = parameters["network"]
    band_gain = [model.db(model.loaded_voltage_gain(s[0, 0], s[1, 0], s[0, 1], s[1, 1])
                          * parameters["merged"] * parameters["if_gain"]) for s in network.s]
    summary = report(parameters, figures)
    result = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "figures": summary,
        "merged_1db_output_v": None if math.isnan(saturation) else output_1db,
        "input_p1db_model_dbm": None if math.isnan(p1db) else p1db,
        "failure": failure,
        "merged_curve": {"rf1_v": amplitudes.tolist(), "gain_db": gains_db.tolist()},
        "compression": {"input_dbm": INPUT_DBM.tolist(), "gain_db": (20 * np.log10(if_out / v_available)).tolist()},
        "band": {"frequency": network.f.tolist(), "gain_db": band_gain,
                 "s11_db": [model.db(g) for g in parameters["s11_band"]]},
        "if_response": {"frequency": parameters["if_frequency"].tolist(),
                        "gain_db": (20 * np.log10(abs(parameters["if_response"]))).tolist()},
        "noise": {"nf_rf_db": float(summary["nf_rf_db"]), "nf_dsb_db": float(summary["nf_dsb_db"]),
                  "gain": figures["gain"], "weights": list(figures["weights"]),
                  "density": parameters["if_density"], "rf_factor": parameters["rf_factor"]},
        "transistors": curves,
    }
    (corner.folder / "sweeps.json").write_text(json.dumps(result))

    for name, value in summary.items():
        print(f"{name} = {value}")
    if failure:
        print(f"sweeps: merged stage compression: {failure}", file=sys.stderr)
        sys.exit(1)
    print(f"merged_1db_output_mv = {output_1db * 1e3:.2f}")
    print(f"input_p1db_model_dbm = {p1db:.2f}")


if __name__ == "__main__":
    main()
