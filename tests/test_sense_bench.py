import numpy as np
import pytest

from mesrx.sense_bench import NetlistEditError, edit_devices, verdicts, with_bias

CELLS = """* two cells
.subckt ptat_bias vcc gnd ilna
xrcore core_emitter gnd gnd rppd w=1u l=21.2u $ vt ln 8 over 10 ua
xwemitter core_emitter gnd cparasitic c=3f
xmlna_diode lna_gate lna_gate vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=10 ad=4p as=4p pd=20.8u ps=20.8u
xmlna ilna lna_gate vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=200 ad=4p as=4p pd=20.8u ps=20.8u
.ends ptat_bias
.subckt merged_mixer vcc gnd
xq3a x b3 e3d gnd npn13G2 Nx=1 $ 0.7 ma an emitter
xq3b x b3 e3d gnd npn13G2 Nx=1
xq3c x b3 e3d gnd npn13G2 Nx=1
xq3d x b3 e3d gnd npn13G2 Nx=1
xre3 e3d e3 gnd rsil w=8u l=20.6u
xce3 e3d e3 cap_cmim w=26u l=26u
xqra nref nrb era gnd npn13G2 Nx=1
.ends merged_mixer
"""


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def devices(text, model):
    return [line.split()[0] for line in text.splitlines() if f" {model} " in line]


def test_resistor_scaled_by_its_nets():
    text = edit_devices(CELLS, "scale", "ptat_bias", "rppd", {"core_emitter", "gnd"}, ("l", 0.5))
    assert line_of(text, "xrcore") == "xrcore core_emitter gnd gnd rppd w=1u l=10.6u $ vt ln 8 over 10 ua"
    assert line_of(text, "xwemitter") == line_of(CELLS, "xwemitter")


def test_stage1_line_doubled_and_halved():
    assert "m=5 " in line_of(with_bias(CELLS, "stage1", "doubled"), "xmlna_diode")
    assert "m=20 " in line_of(with_bias(CELLS, "stage1", "halved"), "xmlna_diode")
    assert line_of(with_bias(CELLS, "stage1", "doubled"), "xmlna") == line_of(CELLS, "xmlna")


def test_merged_stage_area_and_resistor_together():
    doubled = with_bias(CELLS, "merged", "doubled")
    assert len([name for name in devices(doubled, "npn13G2") if name.startswith("xq3")]) == 8
    assert "l=10.3u" in line_of(doubled, "xre3")
    halved = with_bias(CELLS, "merged", "halved")
    assert [name for name in devices(halved, "npn13G2") if name.startswith("xq3")] == ["xq3c", "xq3d"]
    assert "l=41.2u" in line_of(halved, "xre3")
    assert line_of(halved, "xqra") == line_of(CELLS, "xqra")


def test_missing_or_repeated_device():
    with pytest.raises(NetlistEditError):
        edit_devices(CELLS, "scale", "ptat_bias", "rppd", {"core_base", "gnd"}, ("l", 0.5))
    with pytest.raises(NetlistEditError):
        edit_devices(CELLS, "scale", "merged_mixer", "npn13g2", {"x", "b3", "e3d", "gnd"}, ("m", 2))
    three = CELLS.replace("xq3d x b3 e3d gnd npn13G2 Nx=1\n", "")
    with pytest.raises(NetlistEditError):
        with_bias(three, "merged", "halved")


def test_garbled_device():
    no_length = CELLS.replace("w=1u l=21.2u", "w=1u")
    with pytest.raises(NetlistEditError):
        with_bias(no_length, "ptat", "doubled")
    continued = CELLS.replace("rppd w=1u l=21.2u $ vt ln 8 over 10 ua", "rppd w=1u\n+ l=21.2u")
    with pytest.raises(NetlistEditError):
        with_bias(continued, "ptat", "doubled")


def test_verdicts_read_at_each_channel():
    time = np.linspace(0, 30e-9, 301)
    win_ok = np.where((time > 12e-9) & (time < 22e-9), 1.2, 0.0)
    record = {"time": time, "xdut.mux_out": time * 1e7, "win_ok": win_ok}
    result = verdicts(record, 1.2)
    assert [result[k][0] for k in range(3)] == [False, True, False]
    assert result[1][1] == pytest.approx(0.199)
