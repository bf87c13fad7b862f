import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import skrf

from mesrx import model, spice
from mesrx.detector import fit_phases
from mesrx.homodyne import available_voltage, segment_means
from mesrx.netlist import NetlistError, read_subcircuits
from mesrx.rawfile import RawFileError, read_raw
from mesrx.spice import SimulationError, fill, run, spiceinit

FLO = 61e9
RF_DBM = -40
SEGMENT = 2e-9
PHASES = (0, 120, 240)
AVERAGE = 10
EDGE = 20e-12

# the merged stage's own bench: open-circuit drive at rf1 from 50 ohm, near the level that
# stage 1 gives rf1 at -40 dBm, and the test current into the lo tank
DRIVE = 0.02
INJECT = 50e-6
RF_BAND = (60.9e9, 61.1e9)
IF_BAND = (1e6, 50e6)
SOURCE = 50.0

# homodyne.sp's own reading: the last 10 of 200 lo cycles at each quarter-turn phase
HOMODYNE_CYCLES = 200

# noise of the rf part: the source, stage 1, the bias and the detector tap; q3's side of the
# merged stage is found from the netlist
RF_PART = ("rrf", "xlna.", "xbias.", "xdet.", "xle3.")
LO_PATH = ("xlo.", "rlop", "rlon")
IF_BUFFER = "xif."
IF_NETS = {"ifp", "ifn", "bp", "bn"}
PAIR_BASES = {"bp", "bn"}
STOP_NETS = {"vcc", "gnd", "0", "vbsw", "x"}
RESISTORS = ("rsil", "rppd", "rhigh")
COLLECTOR_SHOT = ("_ic", "_iccp")


class ModelError(Exception):
    """A block result that is missing, garbled or out of its physical range."""


# reading ngspice output

def sections(log):
    """Parts of an ngspice log after each 'section NAME' line."""
    parts = re.split(r"^section (\w+)\s*$", log, flags=re.M)
    found = {}
    for name, text in zip(parts[1::2], parts[2::2]):
        if name in found:
            raise ModelError(f"section {name} printed twice")
        found[name] = text
    return found


def printed(text, name):
    """Value printed once as 'name = re,im' or 'name = value', as a complex number."""
    pattern = re.compile(rf"^{re.escape(name)}\s+=\s+(\S+?)(?:,(\S+))?$")
    found = [m for m in (pattern.match(line.strip()) for line in text.splitlines()) if m]
    if len(found) != 1:
        raise ModelError(f"{len(found)} lines print {name}, not one")
    real, imaginary = found[0].groups()
    try:
        value = complex(float(real), float(imaginary or 0))
    except ValueError:
        raise ModelError(f"cannot read {name} = {real},{imaginary}") from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise ModelError(f"{name} is not finite")
    return value


def noise_contributions(text):
    """Integrated output noise, V rms, of the named parts of every device in a .noise summary.

    ngspice gives each device of a Verilog-A model a line of its own whose value
    belongs to another line, so only the named parts (such as _ic or _body
    thermal noise) are kept, and they must add up to the printed total.
    """
    totals, lines = [], []
    for line in text.splitlines():
        match = re.match(r"onoise_total(?:_(.+?))? = (\S+)$", line.strip())
        if match:
            value = float(match.group(2))
            if match.group(1) is None:
                totals.append(value)
            else:
                lines.append((match.group(1), value))
    if len(totals) != 1:
        raise ModelError(f"{len(totals)} lines of onoise_total in the noise summary, not one")
    total = totals[0]
    names = {name for name, _ in lines}
    devices = {n for n in names if any(other.startswith(n + "_") for other in names)}
    parts = {}
    for name, value in lines:
        if name in devices:
            continue
        owner = max((d for d in devices if name.startswith(d + "_")), key=len, default=name)
        parts.setdefault(owner, []).append((name[len(owner):], value))
    summed = math.sqrt(sum(value * value for found in parts.values() for _, value in found))
    if not math.isclose(summed, total, rel_tol=0.02):
        raise ModelError(f"device noise adds up to {summed:.4g} V, the total is {total:.4g} V")
    return parts


def instance_path(device):
    """Instance of a noise contribution: n.xmix.x21.nr1 gives xmix.x21, rrf stays rrf."""
    parts = device.split(".")
    return device if len(parts) == 1 else ".".join(parts[1:-1])


def merged_sides(cells, cell="merged_mixer"):
    """Instances of the merged stage on the IF side, and those on the pair's bases.

    The IF side is every instance on the pair's collectors or bases, or tied to
    them through resistors; the rest is q3 and its bias reference.
    """
    try:
        _, instances = cells[cell]
    except KeyError:
        raise ModelError(f"no subcircuit {cell} in the netlist") from None
    nets = set(IF_NETS)
    grown = True
    while grown:
        grown = False
        for words in instances:
            if not any(word in RESISTORS for word in words):
                continue
            ends = set(words[1:3])
            if ends & nets:
                new = ends - nets - STOP_NETS
                nets |= new
                grown |= bool(new)
    if_side = {w[0] for w in instances if set(w[1:5]) & nets}
    pair = {w[0] for w in instances if set(w[1:5]) & PAIR_BASES}
    if not pair:
        raise ModelError(f"no instance of {cell} on the pair's bases")
    return if_side, pair


def split_noise(parts, if_side, pair):
    """Noise powers, V^2, of one .noise summary, in the model's groups.

    rf: the source, stage 1, the bias, the detector tap and q3's side of the
    merged stage. steered: the IF part that a steered pair leaves, the loads and
    the followers. base and collector: the pair's own share at the crossing,
    from its bases and lo path and from its collector shot noise.
    """
    groups = dict.fromkeys(("rf", "source", "steered", "base", "collector"), 0.0)
    for device, found in parts.items():
        path = instance_path(device)
        merged = path.startswith("xmix.")
        name = path.split(".")[1] if merged else ""
        for part, value in found:
            power = value * value
            if path == "rrf":
                groups["source"] += power
            if path.startswith(RF_PART) or (merged and name not in if_side):
                groups["rf"] += power
            elif path.startswith(LO_PATH) or name in pair:
                groups["collector" if part in COLLECTOR_SHOT else "base"] += power
            elif path.startswith(IF_BUFFER) or merged:
                groups["steered"] += power
    if groups["source"] <= 0:
        raise ModelError("the source resistor makes no noise")
    return groups


# decks

def derived_deck(path, header, netlist, root, control=None):
    """A plain bench deck with the corner's models and cells, and optionally another control block."""
    lines = []
    for line in Path(path).read_text().replace("$ROOT", str(root)).splitlines():
        # a bench's own include files name $ROOT too, so they are read in here
        words = line.split()
        if len(words) == 2 and words[0] == ".include" and Path(words[1]).parent == Path(root) / "benches":
            lines += Path(words[1]).read_text().replace("$ROOT", str(root)).splitlines()
        else:
            lines.append(line)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    if control is not None:
        text, count = re.subn(r"^\.control\n.*?^\.endc\n", lambda _: control, text, flags=re.S | re.M)
        if count != 1:
            raise ModelError(f"{path}: no single .control block to replace")
    return text


def read_twoport(path):
    raw = read_raw(path, ["s_1_1", "s_1_2", "s_2_1", "s_2_2"])
    s = np.empty((len(raw["frequency"]), 2, 2), dtype=complex)
    for row in (0, 1):
        for column in (0, 1):
            s[:, row, column] = raw[f"s_{row + 1}_{column + 1}"]
    return skrf.Network(frequency=skrf.Frequency.from_f(raw["frequency"], unit="hz"), s=s, z0=SOURCE)


def at_frequency(network, frequency):
    index = int(np.argmin(abs(network.f - frequency)))
    if abs(network.f[index] - frequency) > 1e6:
        raise ModelError(f"the two-port has no point at {frequency:g} Hz")
    s = network.s[index]
    return s[0, 0], s[1, 0], s[0, 1], s[1, 1]


def last_cycles_phasor(record, name, end, cycles=AVERAGE):
    """Phasor at the LO frequency over the last cycles before end, on a uniform grid."""
    begin = end - cycles / FLO
    grid = np.linspace(begin, end, 64 * cycles, endpoint=False)
    return model.phasor(grid, np.interp(grid, record["time"], record[name]), FLO)


def pole_frequency(frequency, response):
    """Frequency where a low-pass response is 3 dB under its first value."""
    level = 20 * np.log10(abs(response))
    below = np.nonzero(level <= level[0] - 3)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the IF path has no 3 dB point in the ac sweep")
    k = below[0]
    return float(10 ** np.interp(level[0] - 3, level[[k, k - 1]], np.log10(frequency[[k, k - 1]])))


# the bench

class Corner:
    """Where and at what corner the block benches run."""

    def __init__(self, root, folder, environment=os.environ):
        self.root = Path(root)
        self.folder = Path(folder)
        self.header = environment["SIGNOFF_HEADER"]
        self.netlist = environment["SIGNOFF_NETLIST"]
        self.temp_c = float(environment["SIGNOFF_TEMP"])
        self.common = {"HEADER": self.header, "NETLIST": self.netlist,
                       "FIXTURE": self.root / "benches" / "stage1_fixture.inc",
                       "BLOCKS": self.root / "benches" / "model_blocks.inc",
                       "WIRES": self.root / "benches" / "model_wires.inc", "FLO": f"{FLO:g}"}

    def deck(self, name, values=None):
        return fill(self.root / "benches" / name, self.common | (values or {}))


def fit_small_signal(corner):
    """The noise groups, the IF path and the LO leakage, with the whole rf path in place."""
    if_side, pair = merged_sides(read_subcircuits([corner.netlist]))
    log = sections(run(corner.deck("model_small_signal.sp", {
        "IFAC": "if_ac.raw",
        "RF_LOW": f"{RF_BAND[0]:g}", "RF_HIGH": f"{RF_BAND[1]:g}",
        "IF_LOW": f"{IF_BAND[0]:g}", "IF_HIGH": f"{IF_BAND[1]:g}",
    }), corner.folder, "small_signal"))
    missing = {"rf_noise", "lo_noise", "if_noise", "resistor", "lo_ac", "if_ac"} - set(log)
    if missing:
        raise ModelError(f"small-signal sections missing: {', '.join(sorted(missing))}")

    # the kit's resistors must make their thermal noise in .noise
    resistance = printed(log["resistor"], "v(check_out)").real * 1e9
    resistor_noise = printed(log["resistor"], "onoise_spectrum").real ** 2
    resistor_ratio = resistor_noise / model.thermal_density(resistance, corner.temp_c + model.KELVIN)
    if not 0.8 < resistor_ratio < 1.25:
        raise ModelError(f"rppd makes {resistor_ratio:.2f} times its thermal noise in .noise")

    rf_groups = split_noise(noise_contributions(log["rf_noise"]), if_side, pair)
    bandwidth = IF_BAND[1] - IF_BAND[0]
    if_groups = split_noise(noise_contributions(log["if_noise"]), if_side, pair)
    tank_current = printed(log["lo_noise"], "inoise_total").real
    if not tank_current > 0:
        raise ModelError("no noise current at the lo tank")

    leak_bases = printed(log["lo_ac"], "v(xmix.bp)") - printed(log["lo_ac"], "v(xmix.bn)")
    if_ac = read_raw(corner.folder / "if_ac.raw", ["ifx", "ifxn", "ifp", "ifn"])
    core_out = if_ac["ifx"] - if_ac["ifxn"]
    buffer_out = if_ac["ifp"] - if_ac["ifn"]
    return {
        "resistor_ratio": resistor_ratio,
        "rf_factor": model.rf_noise_factor(rf_groups["rf"], rf_groups["source"], corner.temp_c),
        "if_density": {name: power / bandwidth for name, power in if_groups.items()},
        "tank_density": tank_current**2 / (RF_BAND[1] - RF_BAND[0]),
        "leak_ratio": printed(log["lo_ac"], "v(rf1)") / leak_bases,
        "if_frequency": if_ac["frequency"],
        "if_response": buffer_out,
        "if_gain": abs(buffer_out[0] / core_out[0]),
        "if_pole": pole_frequency(if_ac["frequency"], buffer_out),
        "if_resistance": abs(core_out[0]),
    }


def fit_stage1(corner):
    """Stage 1 alone as a two-port, between 50 ohm ports."""
    run(corner.deck("model_stage1.sp", {"RAW": "stage1.raw"}), corner.folder, "stage1")
    return read_twoport(corner.folder / "stage1.raw")


def staircase(levels, segment=SEGMENT, edge=EDGE):
    """pwl points that hold each level for one segment, with edges of edge between them."""
    points = []
    for k, level in enumerate(levels):
        points += [(k * segment + (edge if k else 0), level), ((k + 1) * segment, level)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def start_merged(corner):
    """The merged stage alone with the LO running, two runs started in the background.

    One drives rf1 at the three phases. The other injects the test current into
    lop at the same phases with rf1 undriven, because the tank's response is
    small beside what the drive leaves settling.
    """
    off = [0.0] * len(PHASES)
    cosine = [math.cos(math.radians(p)) for p in PHASES]
    sine = [math.sin(math.radians(p)) for p in PHASES]
    stop = len(PHASES) * SEGMENT
    started = []
    for name, rf, tank in (("merged", (cosine, sine), (off, off)), ("tank", (off, off), (cosine, sine))):
        started.append(spice.start(corner.deck("model_conversion.sp", {
            "RF_COSINE": staircase(rf[0]), "RF_SINE": staircase(rf[1]),
            "TANK_COSINE": staircase(tank[0]), "TANK_SINE": staircase(tank[1]),
            "DRIVE": f"{DRIVE:g}", "INJECT": f"{INJECT:g}", "STOP": f"{stop * 1e9:g}n", "RAW": f"{name}.raw",
        }), corner.folder, name))
    return started


def phase_readings(corner, name, nets):
    """The record of a merged stage run and the means of one IF pair over the last cycles
    of each phase."""
    stop = len(PHASES) * SEGMENT
    record = read_raw(corner.folder / f"{name}.raw", ["ifx", "ifxn", "ifp", "ifn", "rf1", "xmix.bp", "xmix.bn"])
    if record["time"][-1] < stop - 1e-12:
        raise ModelError(f"{name} run ended at {record['time'][-1]:.4g} s")
    positive, negative = nets
    readings = segment_means(record["time"], record[positive] - record[negative],
                             [k * SEGMENT for k in range(len(PHASES))], 1 / FLO, AVERAGE)
    return record, readings


def finish_merged(corner, started):
    """The merged stage's conversion and input reflection at rf1, the LO at the pair's
    bases, and the tank-to-IF transimpedance."""
    for run_started in started:
        spice.finish(run_started)
    record, swing = phase_readings(corner, "merged", ("ifx", "ifxn"))
    _, output = phase_readings(corner, "tank", ("ifp", "ifn"))
    drive_fit = fit_phases(swing, PHASES)
    tank_fit = fit_phases(output, PHASES)

    ends = [(k + 1) * SEGMENT for k in range(len(PHASES))]
    rf1 = model.drive_response([last_cycles_phasor(record, "rf1", end) for end in ends], PHASES)
    record["lo"] = record["xmix.bp"] - record["xmix.bn"]
    return {
        "merged": model.merged_conversion_gain(drive_fit.b, rf1),
        "merged_reflection": model.driven_reflection(rf1, DRIVE),
        "conversion_phase": np.angle(rf1) - math.radians(drive_fit.theta0),
        "lo": last_cycles_phasor(record, "lo", ends[-1]),
        "tank_transimpedance": tank_fit.b / INJECT,
    }


def load_stage1(network, reflection):
    """Stage 1 with the merged stage's input across its output, over the band.

    The merged stage's input impedance is known at the LO frequency only and
    is held over the band.
    """
    s11, s21, s12, s22 = model.shunt_twoport(model.impedance(reflection, SOURCE), SOURCE)
    shunt = np.array([[s11, s12], [s21, s22]])
    across = skrf.Network(frequency=network.frequency, s=np.tile(shunt, (len(network.f), 1, 1)), z0=SOURCE)
    return network ** across


def homodyne_phase_deck(corner, phase):
    """The homodyne bench's deck with the RF held at one phase for its first 200 LO cycles."""
    text = derived_deck(corner.root / "benches" / "homodyne.sp", corner.header, corner.netlist, corner.root)
    cosine, sine = np.cos(np.radians(phase)), np.sin(np.radians(phase))
    stop = HOMODYNE_CYCLES / FLO
    replacements = ((r"^vcosine cw 0 .*$", f"vcosine cw 0 dc {cosine:.6f}"),
                    (r"^vsine sw 0 .*$", f"vsine sw 0 dc {sine:.6f}"),
                    (r"^tran 1p \S+ 0 1p$", f"tran 1p {stop * 1e9 + 0.01:.3f}n 0 1p"),
                    (r"^write homodyne\.raw", f"write homodyne_{phase}.raw"))
    for pattern, line in replacements:
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            raise ModelError(f"the homodyne deck has no single line for {pattern}")
    return text


def start_homodyne(corner):
    """The channel's homodyne, one run for each of the three phases, started side by side.

    Each run holds its phase from the start for the bench's 200 LO cycles, as the
    homodyne bench's first phase does, so the readings need no stepping.
    """
    return [spice.start(homodyne_phase_deck(corner, phase), corner.folder, f"homodyne_{phase}")
            for phase in PHASES]


def finish_homodyne(corner, started):
    """Conversion gain of the whole channel from the phase runs."""
    period = 1 / FLO
    end = HOMODYNE_CYCLES * period
    readings = []
    for phase, run_started in zip(PHASES, started):
        spice.finish(run_started)
        channel = read_raw(corner.folder / f"homodyne_{phase}.raw", ["ifp", "ifn"])
        if channel["time"][-1] < end - period / 2:
            raise ModelError(f"homodyne run at {phase} degrees ended at {channel['time'][-1]:.4g} s")
        readings += list(segment_means(channel["time"], channel["ifp"] - channel["ifn"], [0.0], period, AVERAGE))
    return fit_phases(readings, PHASES).b / available_voltage(RF_DBM)


def estimate(parameters, temp_c):
    """The model's figures from its fitted parameters."""
    gain = model.cascade_gain(parameters["stage1"], parameters["merged"], parameters["if_gain"])
    weights = model.pair_noise_weights(abs(parameters["lo"]), temp_c)
    density = parameters["if_density"]
    lo_density = model.lo_path_density(parameters["tank_density"], parameters["tank_transimpedance"])
    pair_density = model.if_noise_density(density["steered"], density["base"], density["collector"], weights)
    if_density = pair_density + lo_density
    noise_factor = model.dsb_noise_factor(parameters["rf_factor"], if_density, gain)
    leakage = parameters["leak_ratio"] * parameters["lo"]
    offset = model.self_mixing_offset(leakage, parameters["merged"], parameters["conversion_phase"])
    return {
        "gain": gain,
        "weights": weights,
        "lo_density": lo_density,
        "if_density": if_density,
        "noise_factor": noise_factor,
        "offset": offset * parameters["if_gain"],
    }


def report(parameters, figures):
    density = parameters["if_density"]
    lines = {
        "stage1_gain_db": f"{model.db(parameters['stage1']):.3f}",
        "merged_gain_db": f"{model.db(parameters['merged']):.3f}",
        "merged_input_re_ohm": f"{model.impedance(parameters['merged_reflection']).real:.2f}",
        "merged_input_im_ohm": f"{model.impedance(parameters['merged_reflection']).imag:.2f}",
        "if_gain_db": f"{model.db(parameters['if_gain']):.3f}",
        "if_pole_mhz": f"{parameters['if_pole'] / 1e6:.1f}",
        "if_resistance_ohm": f"{parameters['if_resistance']:.1f}",
        "s11_max_db": f"{max(model.db(g) for g in parameters['s11_band']):.2f}",
        "lo_amplitude_v": f"{abs(parameters['lo']):.4f}",
        "pair_base_weight": f"{figures['weights'][0]:.4f}",
        "pair_collector_weight": f"{figures['weights'][1]:.4f}",
        "resistor_noise_ratio": f"{parameters['resistor_ratio']:.3f}",
        "nf_rf_db": f"{model.db_power(parameters['rf_factor']):.3f}",
        "if_noise_nv": f"{math.sqrt(figures['if_density']) * 1e9:.3f}",
    }
    for name in ("steered", "base", "collector"):
        lines[f"if_noise_{name}_nv"] = f"{math.sqrt(density[name]) * 1e9:.3f}"
    lines["tank_noise_pa"] = f"{math.sqrt(parameters['tank_density']) * 1e12:.3f}"
    lines["tank_transimpedance_ohm"] = f"{parameters['tank_transimpedance']:.2f}"
    lines["if_noise_lo_path_nv"] = f"{math.sqrt(figures['lo_density']) * 1e9:.3f}"
    lines["nf_dsb_db"] = f"{model.db_power(figures['noise_factor']):.3f}"
    lines["if_offset_self_mixing_mv"] = f"{figures['offset'] * 1e3:.4f}"
    lines["gain_model_db"] = f"{model.db(figures['gain']):.3f}"
    return lines


def combine(small_signal, merged, stage1):
    """The model's parameters from the three benches: stage 1 loaded by the merged stage's input."""
    loaded = load_stage1(stage1, merged["merged_reflection"])
    return small_signal | merged | {
        "network": loaded,
        "stage1": model.loaded_voltage_gain(*at_frequency(stage1, FLO), gamma_load=merged["merged_reflection"]),
        "s11_band": np.array([model.input_reflection(s[0, 0], s[1, 0], s[0, 1], s[1, 1]) for s in loaded.s]),
    }


def fit(corner):
    """Every parameter of the model from the block benches at one corner.

    The caller writes the folder's .spiceinit first: runs may already be reading it.
    """
    merged = start_merged(corner)
    try:
        small_signal = fit_small_signal(corner)
        stage1 = fit_stage1(corner)
    except Exception:
        for process, _ in merged:
            process.kill()
        raise
    return combine(small_signal, finish_merged(corner, merged), stage1)


def main():
    corner = Corner(Path.cwd(), os.environ["SIGNOFF_DIR"])
    started = []
    try:
        spiceinit(corner.folder)
        started = start_homodyne(corner)
        parameters = fit(corner)
        transistors = finish_homodyne(corner, started)
        figures = estimate(parameters, corner.temp_c)
    except (ModelError, SimulationError, RawFileError, NetlistError, ValueError, KeyError) as error:
        for process, _ in started:
            process.kill()
        sys.exit(f"model: {error}")

    for name, value in report(parameters, figures).items():
        print(f"{name} = {value}")
    print(f"gain_transistors_db = {model.db(transistors):.3f}")
    print(f"gain_error_db = {abs(model.db(figures['gain']) - model.db(transistors)):.3f}")


if __name__ == "__main__":
    main()
