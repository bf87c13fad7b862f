import math

import numpy as np
import pytest

from mesrx.homodyne import available_voltage, conversion_gain, db, main, segment_means

LO_FREQUENCY = 61e9
PERIOD = 1 / LO_FREQUENCY
CYCLES = 200
AVERAGE = 10
P_RF_DBM = -40
GAIN = 10 ** (18 / 20)


def homodyne_record(gain, lo_phase_deg, lead=0.0, offset=0.02, ripple=0.005, tau=0.2e-9):
    """IF DC of gain * v_available * cos(phase + lo_phase) with a 2 f_LO ripple, an
    offset and a settling tail after each quarter-turn step, on uneven time steps."""
    segment = CYCLES * PERIOD
    end = lead + 4 * segment
    steps = np.random.default_rng(7).uniform(0.3e-12, 0.7e-12, int(end / 0.4e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < end], end)

    phases = np.radians(lo_phase_deg + np.array([0, 90, 180, 270]))
    levels = gain * available_voltage(P_RF_DBM) * np.cos(phases)
    index = np.clip(((time - lead) // segment).astype(int), -1, 3)
    previous = np.where(index > 0, levels[index - 1], 0.0)
    level = np.where(index >= 0, levels[index], 0.0)
    since = np.maximum(time - lead - index * segment, 0.0)
    signal = level + (previous - level) * np.exp(-since / tau)
    values = offset + signal + ripple * np.cos(4 * np.pi * LO_FREQUENCY * time + 0.3)
    return time, values


def measured_gain(time, values, lead=0.0):
    starts = lead + np.arange(4) * CYCLES * PERIOD
    readings = segment_means(time, values, starts, PERIOD, AVERAGE)
    return conversion_gain(readings, available_voltage(P_RF_DBM))


def write_raw(path, time, vectors):
    names = ["time", *vectors]
    lines = [
        "Title: synthetic homodyne record",
        "Command: ngspice-45",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(time)}",
        "Variables:",
        *(f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)),
        "Binary:",
    ]
    data = np.column_stack([time, *vectors.values()]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())


def test_available_voltage():
    assert available_voltage(-40) == pytest.approx(3.1623e-3, rel=1e-4)
    assert available_voltage(0, z0=100) == pytest.approx(math.sqrt(0.2))


@pytest.mark.parametrize("lo_phase_deg", [0, 37, 180 + 37, 300])
def test_known_gain(lo_phase_deg):
    gain = measured_gain(*homodyne_record(GAIN, lo_phase_deg))
    assert db(gain) == pytest.approx(18, abs=0.1)


def test_lo_sign_swapped():
    straight = measured_gain(*homodyne_record(GAIN, 20))
    swapped = measured_gain(*homodyne_record(GAIN, 20 + 180))
    assert db(swapped) == pytest.approx(db(straight), abs=0.01)
    assert db(swapped) == pytest.approx(18, abs=0.1)


def test_double_gain_told_apart():
    single = measured_gain(*homodyne_record(GAIN, 20))
    double = measured_gain(*homodyne_record(2 * GAIN, 20))
    assert db(double) == pytest.approx(18 + db(2), abs=0.1)
    assert db(double) - db(single) == pytest.approx(6.02, abs=0.1)


def test_segment_means_reads_only_the_last_cycles():
    time = np.arange(0, 150 * 16 + 1) / 16
    levels = np.array([1.0, -2.0, 0.5])
    values = levels[np.clip(np.ceil(time / 50) - 1, 0, 2).astype(int)]
    for start in (0, 50, 100):
        values[(time >= start + 32) & (time < start + 38)] += 100

    last_ten = segment_means(time, values, [0, 50, 100], 1.0, 10)
    last_twenty = segment_means(time, values, [0, 50, 100], 1.0, 20)
    assert last_ten == pytest.approx(levels, abs=1e-12)
    assert last_twenty == pytest.approx(levels + 30, abs=1e-9)


def test_segment_means_weights_by_time():
    time = np.concatenate((np.linspace(0, 1, 1001), np.linspace(1, 2, 11)[1:]))
    assert segment_means(time, time, [0], 1.0, 2) == pytest.approx([1.0])


def test_segment_shorter_than_window_or_outside_the_record():
    time = np.linspace(0, 30, 301)
    with pytest.raises(ValueError):
        segment_means(time, time, [0, 5, 20], 1.0, 10)
    with pytest.raises(ValueError):
        segment_means(time, time, [0, 15, 45], 1.0, 10)


def test_command_line(tmp_path, capsys):
    lead = 0.5e-9
    time, values = homodyne_record(GAIN, 120, lead=lead)
    raw = tmp_path / "homodyne.raw"
    write_raw(raw, time, {"v(ifp)": 0.9 + values / 2, "v(ifn)": 0.9 - values / 2})

    main([str(raw), "--prf-dbm", str(P_RF_DBM), "--flo", str(LO_FREQUENCY), "--cycles", str(CYCLES),
          "--average", str(AVERAGE), "--start", str(lead), "--vectors", "ifp", "ifn"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["conversion_gain_db"]) == pytest.approx(18, abs=0.1)
    reading = 0.02 + GAIN * available_voltage(P_RF_DBM) * math.cos(math.radians(120))
    assert float(figures["if_dc_0_mv"]) == pytest.approx(1e3 * reading, abs=0.1)


def test_command_line_record_cut_short(tmp_path):
    time, values = homodyne_record(GAIN, 0)
    keep = time < 3.5 * CYCLES * PERIOD
    raw = tmp_path / "homodyne.raw"
    write_raw(raw, time[keep], {"v(ifp)": values[keep], "v(ifn)": 0 * values[keep]})
    with pytest.raises(SystemExit) as stop:
        main([str(raw), "--prf-dbm", str(P_RF_DBM), "--flo", str(LO_FREQUENCY)])
    assert stop.value.code != 0
