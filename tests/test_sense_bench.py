import numpy as np
import pytest

from mesrx.sense_bench import NetlistEditError, scale_device, verdicts, with_bias

CELLS = """* two cells
.subckt ptat_bias vcc gnd ilna
xrcore core_emitter gnd gnd rppd w=1u l=21.2u $ vt ln 8 over 10 ua
xwemitter core_emitter gnd cparasitic c=3f
xmlna ilna lna_gate vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=200 ad=4p as=4p pd=20.8u ps=20.8u
.ends ptat_bias
.subckt merged_mixer vcc gnd
xrref vcc nref gnd rsil w=1u l=57u
xrshunt nref gnd gnd rsil w=1u l=149u
xcb nref gnd cap_cmim w=10u l=10u
.ends merged_mixer
"""


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def test_resistor_halved_by_its_nets():
    text = scale_device(CELLS, "ptat_bias", "rppd", {"core_emitter", "gnd"}, "l", 0.5)
    assert line_of(text, "xrcore") == "xrcore core_emitter gnd gnd rppd w=1u l=10.6u $ vt ln 8 over 10 ua"
    assert line_of(text, "xwemitter") == line_of(CELLS, "xwemitter")


def test_doubled_and_halved_biases():
    assert "m=400" in line_of(with_bias(CELLS, "stage1", 2.0), "xmlna")
    assert "m=100" in line_of(with_bias(CELLS, "stage1", 0.5), "xmlna")
    assert "l=42.4u" in line_of(with_bias(CELLS, "ptat", 0.5), "xrcore")
    doubled = with_bias(CELLS, "merged", 2.0)
    assert "l=28.5u" in line_of(doubled, "xrref") and "l=74.5u" in line_of(doubled, "xrshunt")
    assert line_of(doubled, "xcb") == line_of(CELLS, "xcb")


def test_missing_or_repeated_device():
    with pytest.raises(NetlistEditError):
        scale_device(CELLS, "ptat_bias", "rppd", {"core_base", "gnd"}, "l", 0.5)
    twice = CELLS.replace("xcb nref gnd cap_cmim", "xrextra nref gnd gnd rsil")
    with pytest.raises(NetlistEditError):
        scale_device(twice, "merged_mixer", "rsil", {"nref", "gnd"}, "l", 0.5)


def test_garbled_device():
    no_length = CELLS.replace("w=1u l=21.2u", "w=1u")
    with pytest.raises(NetlistEditError):
        with_bias(no_length, "ptat", 2.0)
    continued = CELLS.replace("rppd w=1u l=21.2u $ vt ln 8 over 10 ua", "rppd w=1u\n+ l=21.2u")
    with pytest.raises(NetlistEditError):
        with_bias(continued, "ptat", 2.0)


def test_verdicts_read_at_each_channel():
    time = np.linspace(0, 30e-9, 301)
    win_ok = np.where((time > 12e-9) & (time < 22e-9), 1.2, 0.0)
    record = {"time": time, "xdut.mux_out": time * 1e7, "win_ok": win_ok}
    result = verdicts(record, 1.2)
    assert [result[k][0] for k in range(3)] == [False, True, False]
    assert result[1][1] == pytest.approx(0.199)
