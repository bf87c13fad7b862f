import json
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow_hot", "fast_cold")
COLOURS = {"tt": "black", "slow_hot": "tab:red", "fast_cold": "tab:blue"}
POWER = re.compile(r"gain_at_(\d+(?:\.\d+)?)dbm_db = (\S+)")
SIZE = (5.0, 3.4)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        # the report's own outputs in doc/ do not count
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"],
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if dirty.stdout.strip() else "")


def read_model(folder, corner):
    path = folder / "model" / "spec" / "sweeps" / corner / "sweeps.json"
    if not path.is_file():
        log = folder / "model" / "spec" / "sweeps" / corner / "command.log"
        tail = log.read_text().strip().splitlines()[-1:] if log.is_file() else ["no run folder"]
        return None, f"sweeps bench at {corner} left no result: {' '.join(tail)}"
    return json.loads(path.read_text()), ""


def read_transistor_compression(folder, corner):
    path = folder / "compression" / "spec" / "compression" / corner / "post.log"
    if not path.is_file():
        return None, f"compression bench at {corner} left no result"
    text = path.read_text()
    points = sorted((-float(p), float(g)) for p, g in POWER.findall(text))
    p1db = re.search(r"input_p1db_dbm = (\S+)", text)
    if not points:
        return None, f"compression bench at {corner} printed no gain"
    return {"points": points, "p1db": float(p1db.group(1)) if p1db else None}, ""


def plot_band(models, out):
    figure, (gain_axis, s11_axis) = plt.subplots(1, 2, figsize=(2 * SIZE[0], SIZE[1]))
    for corner, result in models.items():
        band = result["band"]
        gain_axis.plot(1e-9 * _array(band["frequency"]), band["gain_db"], color=COLOURS[corner], label=f"{corner}, model")
        transistors = result["transistors"]
        s11_axis.plot(1e-9 * _array(transistors["s11_frequency"]), transistors["s11_db"], color=COLOURS[corner],
                      label=f"{corner}, transistors")
        s11_axis.plot(1e-9 * _array(band["frequency"]), band["s11_db"], color=COLOURS[corner], linestyle=":")
    gain_axis.axhline(15, color="grey", linewidth=0.8)
    s11_axis.axhline(-7, color="grey", linewidth=0.8)
    gain_axis.set(xlabel="RF and LO frequency (GHz)", ylabel="conversion gain (dB)", title="Conversion gain, model")
    s11_axis.set(xlabel="frequency (GHz)", ylabel="S11 (dB)", title="Input match (dotted: model)")
    for axis in (gain_axis, s11_axis):
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def plot_compression(models, transistors, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, result in models.items():
        curve = result["compression"]
        axis.plot(curve["input_dbm"], curve["gain_db"], color=COLOURS[corner], label=f"{corner}, model")
        if corner in transistors:
            powers, gains = zip(*transistors[corner]["points"])
            axis.plot(powers, gains, "o", color=COLOURS[corner], label=f"{corner}, transistors")
    axis.axvline(-25, color="grey", linewidth=0.8)
    axis.set(xlabel="available RF power (dBm)", ylabel="conversion gain (dB)", title="Compression at 61 GHz")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def noise_shares(result):
    """Noise factor less one, split into the rf part and the IF part's three groups."""
    noise = result["noise"]
    gain = noise["gain"]
    base_weight, collector_weight = noise["weights"]
    density = noise["density"]
    source_out = 4 * 1.380649e-23 * 290 * 50 * gain**2 / 2
    return {
        "rf part": noise["rf_factor"] - 1,
        "IF, steered": density["steered"] / source_out,
        "IF, pair bases": base_weight * density["base"] / source_out,
        "IF, pair shot": collector_weight * density["collector"] / source_out,
    }


def plot_noise(models, out):
    figure, axis = plt.subplots(figsize=SIZE)
    names = list(models)
    bottom = [1.0] * len(names)
    for share in ("rf part", "IF, steered", "IF, pair bases", "IF, pair shot"):
        values = [noise_shares(models[c])[share] for c in names]
        axis.bar(names, values, bottom=bottom, label=share)
        bottom = [b + v for b, v in zip(bottom, values)]
    axis.bar(names, [1.0] * len(names), color="lightgrey", label="source")
    axis.set(ylabel="noise factor", title="DSB noise factor by part, model estimate")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def plot_selftest(result, out):
    record = result["transistors"]["selftest"]
    time = [1e9 * t for t in record["time"]]
    figure, axes = plt.subplots(5, 1, figsize=(SIZE[0], 1.6 * SIZE[1]), sharex=True)
    for axis, name in zip(axes, ("xdut.mux_out", "win_ok", "tone_req", "pass", "done")):
        axis.plot(time, record[name], color="black", linewidth=0.8)
        axis.set_ylabel(name.replace("xdut.", ""), fontsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0].set_title("Self-test sequences at tt, tone then none, transistors")
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def _array(values):
    import numpy as np

    return np.asarray(values, dtype=float)


def write_report(models, transistors, failures, out, source):
    rows = []
    for corner in CORNERS:
        model = models.get(corner)
        points = transistors.get(corner)
        if model is None and points is None:
            continue
        figures = model["figures"] if model else {}
        rows.append([
            corner,
            figures.get("gain_model_db", "failed"),
            f"{points['points'][0][1]:.2f}" if points else "failed",
            f"{model['input_p1db_model_dbm']:.2f}" if model and model["input_p1db_model_dbm"] is not None else "failed",
            f"{points['p1db']:.2f}" if points and points["p1db"] is not None else "not reached",
            figures.get("nf_dsb_db", "failed"),
            figures.get("if_pole_mhz", "failed"),
        ])
    table = "\n".join(
        "   * - " + "\n     - ".join(str(cell) for cell in row) for row in rows)
    failed = "\n".join(f"- {failure}" for failure in failures) or "None of the runs failed."
    text = f"""Sweeps
======

This page is written by ``make sweeps`` (``mesrx/sweeps_report.py``) from the
runs in ``build/sweeps``, reported at {source}. The model takes its parameters
from the block benches at each corner, on the extracted core, and the merged stage's
compression from a run that drives rf1 alone at five levels. Transistor points
are the compression bench's own homodyne runs at -40, -25, -22 and -19 dBm.
Model P1dB takes stage 1 as linear, so it reads high where stage 1 compresses
first. The noise figure is the model's estimate by Friis from .noise.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, model, dB
     - Gain at -40 dBm, transistors, dB
     - P1dB, model, dBm
     - P1dB, transistors, dBm
     - DSB NF, model estimate, dB
     - IF pole, transistors, MHz
{table}

Failed runs
-----------

{failed}

Plots
-----

.. image:: gain_s11.png
.. image:: compression.png
.. image:: noise.png
.. image:: selftest.png
"""
    (out / "sweeps.rst").write_text(text)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: python3 -m mesrx.sweeps_report RUNS_FOLDER DOC_FOLDER")
    folder, out = Path(argv[0]), Path(argv[1])
    models, transistors, failures = {}, {}, []
    for corner in CORNERS:
        result, failure = read_model(folder, corner)
        if result:
            models[corner] = result
        else:
            failures.append(failure)
        points, failure = read_transistor_compression(folder, corner)
        if points:
            transistors[corner] = points
        else:
            failures.append(failure)
    for corner, result in models.items():
        if result["failure"]:
            failures.append(f"merged stage compression at {corner}: {result['failure']}")
    if not models:
        sys.exit("sweeps: no corner left a model result; " + "; ".join(failures))

    plot_band(models, out / "gain_s11.png")
    plot_compression(models, transistors, out / "compression.png")
    plot_noise(models, out / "noise.png")
    if "tt" in models and "selftest" in models["tt"]["transistors"]:
        plot_selftest(models["tt"], out / "selftest.png")
    else:
        failures.append("no self-test record at tt")
    write_report(models, transistors, failures, out, commit())
    for failure in failures:
        print(f"sweeps: {failure}", file=sys.stderr)
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
