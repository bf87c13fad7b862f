import numpy as np
import pytest

from mesrx.rawfile import RawFileError
from mesrx.sense_bench import (NetlistEditError, TimingError, clock_period, edit_devices, rtl_parameter,
                                sense_timing, verdicts, with_bias)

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
.subckt lo_buffer inp inn outp outn vcc gnd ilo t
xmr ilo ilo gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2 ad=2.4p as=3.4p pd=0.96u ps=11.36u
xmt t ilo gnd gnd sg13_hv_nmos w=100u l=0.45u ng=20 ad=24p as=25p pd=9.6u ps=20u $ ten times ilo
.ends lo_buffer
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


def test_lo_tail_gate_moved_to_ground():
    dead = with_bias(CELLS, "lo_tail", "dead")
    assert line_of(dead, "xmt").startswith("xmt t gnd gnd gnd sg13_hv_nmos w=100u l=0.45u ng=20")
    assert line_of(dead, "xmt").endswith("$ ten times ilo")
    assert line_of(dead, "xmr") == line_of(CELLS, "xmr")


def test_missing_or_repeated_device():
    with pytest.raises(NetlistEditError):
        edit_devices(CELLS, "scale", "ptat_bias", "rppd", {"core_base", "gnd"}, ("l", 0.5))
    with pytest.raises(NetlistEditError):
        edit_devices(CELLS, "scale", "merged_mixer", "npn13g2", {"x", "b3", "e3d", "gnd"}, ("m", 2))
    three = CELLS.replace("xq3d x b3 e3d gnd npn13G2 Nx=1\n", "")
    with pytest.raises(NetlistEditError):
        with_bias(three, "merged", "halved")
    renamed = CELLS.replace("xmt t ilo", "xmt tail ilo")
    with pytest.raises(NetlistEditError):
        with_bias(renamed, "lo_tail", "dead")


def test_garbled_device():
    no_length = CELLS.replace("w=1u l=21.2u", "w=1u")
    with pytest.raises(NetlistEditError):
        with_bias(no_length, "ptat", "doubled")
    continued = CELLS.replace("rppd w=1u l=21.2u $ vt ln 8 over 10 ua", "rppd w=1u\n+ l=21.2u")
    with pytest.raises(NetlistEditError):
        with_bias(continued, "ptat", "doubled")


RTL = """module selftest #(
    parameter int unsigned SETTLE_CYCLES  = 8,
    parameter int unsigned HOLD_CYCLES    = 2
) ();
    localparam int unsigned SYNC_STAGES = 2;
    localparam int unsigned SETTLE_READ = SETTLE_CYCLES + SYNC_STAGES;
endmodule
"""
CLOCK = "vclock clock_source 0 pulse(0 {vddd} 0.3n 50p 50p 0.45n 1n)\nvreset reset_source 0 pwl(0 0 2n 0)\n"


def test_verdicts_read_at_each_channel():
    time = np.linspace(0, 30e-9, 301)
    win_ok = np.where((time > 12e-9) & (time < 22e-9), 1.2, 0.0)
    record = {"time": time, "xdut.mux_out": time * 1e7, "win_ok": win_ok}
    result = verdicts(record, 1.2, {0: 9.9e-9, 1: 19.9e-9, 2: 29.9e-9})
    assert [result[k][0] for k in range(3)] == [False, True, False]
    assert result[1][1] == pytest.approx(0.199)
    later = verdicts(record, 1.2, {0: 11e-9, 1: 21e-9, 2: 23e-9})
    assert [later[k][0] for k in range(3)] == [False, True, False]
    assert later[0][1] == pytest.approx(0.11)


def test_verdict_past_the_record():
    time = np.linspace(0, 18e-9, 181)
    record = {"time": time, "xdut.mux_out": time * 0, "win_ok": time * 0}
    with pytest.raises(RawFileError, match="outside the record"):
        verdicts(record, 1.2, {0: 3.7e-9, 1: 13.7e-9, 2: 23.7e-9})


def test_reads_follow_the_sequencer():
    edges, reads, stop = sense_timing(RTL, CLOCK)
    assert edges == pytest.approx({0: 0.0, 1: 10e-9, 2: 20e-9})
    assert reads == pytest.approx({0: 7.7e-9, 1: 17.7e-9, 2: 27.7e-9})
    assert stop == pytest.approx(30e-9)
    shorter = RTL.replace("SETTLE_CYCLES  = 8", "SETTLE_CYCLES  = 4")
    assert sense_timing(shorter, CLOCK)[1][1] == pytest.approx(9.7e-9)
    slower = CLOCK.replace("0.45n 1n)", "0.95n 2n)")
    assert sense_timing(RTL, slower)[1][2] == pytest.approx(55.7e-9)


def test_parameters_read_once():
    assert rtl_parameter(RTL, "SETTLE_CYCLES") == 8
    assert rtl_parameter(RTL, "SYNC_STAGES") == 2
    assert clock_period(CLOCK) == pytest.approx(1e-9)
    assert clock_period(CLOCK.replace(" 1n)", " 1000p)")) == pytest.approx(1e-9)


@pytest.mark.parametrize("rtl, clock", [
    (RTL.replace("SETTLE_CYCLES  = 8", "SETTLE_CYCLES  = N"), CLOCK),
    (RTL.replace("SYNC_STAGES = 2;", "SYNC_STAGES = 2;\n    localparam int unsigned SYNC_STAGES = 3;"), CLOCK),
    (RTL, CLOCK.replace("vclock", "vclk")),
    (RTL, CLOCK.replace(" 1n)", " fast)")),
    (RTL, CLOCK.replace(" 1n)", " 0n)")),
])
def test_timing_unreadable(rtl, clock):
    with pytest.raises(TimingError):
        sense_timing(rtl, clock)
