from pathlib import Path

import numpy as np
import pytest
import skrf

from mesrx import model
from mesrx.model_bench import (FLO, ModelError, combine, derived_deck, estimate, merged_sides, noise_contributions,
                               printed, sections, split_noise, staircase)
from mesrx.netlist import read_subcircuits

CASES = Path(__file__).parent / "cases"


def summary():
    return (CASES / "noise_summary.txt").read_text()


def test_noise_parts_skip_the_device_lines():
    parts = noise_contributions(summary())
    assert dict(parts["n.xmix.x21.nr1"])["_body thermal noise"] == pytest.approx(3e-6)
    assert sorted(name for name, _ in parts["q.xmix.x27.qnpn13g2"]) == ["_ib", "_ic"]
    assert parts["rrf"] == [("_thermal", 2e-6)]


def test_noise_parts_must_add_up_to_the_total():
    text = summary().replace("onoise_total = 4.690416e-06", "onoise_total = 9.380832e-06")
    with pytest.raises(ModelError, match="adds up"):
        noise_contributions(text)


@pytest.mark.parametrize("garble", ["onoise_total = 4.690416e-06\n", "= 4.690416e-06"])
def test_noise_summary_without_one_total(garble):
    text = summary().replace("onoise_total = 4.690416e-06", "")
    if garble.startswith("onoise"):
        text += garble * 2
    with pytest.raises(ModelError):
        noise_contributions(text)


def test_merged_sides_from_the_netlist():
    if_side, pair = merged_sides(read_subcircuits([CASES / "merged_sides.spice"]))
    assert if_side == {"x0", "x5", "x9", "x21", "x8", "x7", "x27", "x32"}
    assert pair == {"x21", "x8", "x7", "x27", "x32"}


def test_merged_sides_needs_the_cell():
    with pytest.raises(ModelError):
        merged_sides(read_subcircuits([CASES / "two_level.spice"]))


def test_split_noise_groups():
    groups = split_noise(noise_contributions(summary()), {"x21", "x27"}, {"x21", "x27"})
    expected = {"source": 4e-12, "rf": 5e-12, "base": 12.56e-12, "collector": 1.44e-12, "steered": 2e-12}
    assert groups == pytest.approx(expected)


def test_split_noise_needs_the_source():
    text = "\n".join(line for line in summary().splitlines() if "rrf" not in line)
    text = text.replace("onoise_total = 4.690416e-06", "onoise_total = 4.242641e-06")
    with pytest.raises(ModelError, match="source"):
        split_noise(noise_contributions(text), set(), set())


def test_sections_and_printed_values():
    log = "noise\nsection rf_ac\nv(rf1) = 9.2e-01,1.28e+00\nsection lo_ac\nv(rf1) = -1e-2,3e-2\n"
    found = sections(log)
    assert printed(found["rf_ac"], "v(rf1)") == pytest.approx(0.92 + 1.28j)
    assert printed(found["lo_ac"], "v(rf1)") == pytest.approx(-0.01 + 0.03j)
    with pytest.raises(ModelError):
        printed(found["rf_ac"], "v(xmix.x)")
    with pytest.raises(ModelError):
        printed("v(rf1) = nan,0\n", "v(rf1)")
    with pytest.raises(ModelError):
        printed("v(rf1) = 1.0,2.0\nv(rf1) = 1.0,2.0\n", "v(rf1)")
    with pytest.raises(ModelError):
        sections(log + "section rf_ac\n")


def test_derived_deck_takes_models_cells_and_control(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.include $ROOT/cells/top.spice\n.control\nop\n.endc\n.end\n")
    text = derived_deck(deck, "h.spice", "c.spice", "/root", ".control\nac\n.endc\n")
    assert text.splitlines()[:4] == ["title", ".include h.spice", ".include c.spice",
                                     ".include /root/cells/top.spice"]
    assert ".control\nac\n.endc" in text and "\nop\n" not in text
    deck.write_text("title\n.end\n")
    with pytest.raises(ModelError):
        derived_deck(deck, "h.spice", "c.spice", "/root", ".control\nac\n.endc\n")


def test_derived_deck_reads_the_benches_own_includes(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "part.inc").write_text("adut [a] [b] logic\n.model logic d_cosim sim_args=[\"$ROOT/x.vvp\"]\n")
    deck = tmp_path / "benches" / "bench.sp"
    deck.write_text("title\n.include $ROOT/benches/part.inc\n.include $ROOT/cells/top.spice\n.end\n")
    text = derived_deck(deck, "h.spice", "c.spice", tmp_path)
    assert f'sim_args=["{tmp_path}/x.vvp"]' in text
    assert f".include {tmp_path}/cells/top.spice" in text
    assert "part.inc" not in text


def test_homodyne_phase_deck_holds_one_phase(tmp_path):
    from types import SimpleNamespace

    from mesrx.model_bench import homodyne_phase_deck

    root = Path(__file__).parent.parent
    corner = SimpleNamespace(root=root, header="h.spice", netlist="c.spice")
    text = homodyne_phase_deck(corner, 90)
    assert "vcosine cw 0 dc 0.000000" in text and "vsine sw 0 dc 1.000000" in text
    assert "tran 1p 3.289n 0 1p" in text and "write homodyne_90.raw" in text

    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "homodyne.sp").write_text("title\nvsine sw 0 dc 0\ntran 1p 1n 0 1p\n.end\n")
    with pytest.raises(ModelError):
        homodyne_phase_deck(SimpleNamespace(root=tmp_path, header="h", netlist="c"), 0)


def stage1_network(s21=3.0 * np.exp(-2.0j), s22=0.3 + 0.2j):
    frequency = skrf.Frequency(57, 64, 29, unit="ghz")
    s = np.zeros((len(frequency.f), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = 0.1, 0.01, s21, s22
    return skrf.Network(frequency=frequency, s=s, z0=50.0)


def block_parameters(stage1=None, merged=4.0, reflection=-0.2 - 0.4j, tank_density=0.0):
    small_signal = {
        "if_gain": 0.9, "rf_factor": 2.0, "leak_ratio": 0.01,
        "if_density": {"steered": 1e-17, "base": 1e-15, "collector": 1e-16},
        "tank_density": tank_density,
    }
    merged_fit = {"merged": merged, "merged_reflection": reflection, "conversion_phase": 0.3,
                  "lo": 0.5 + 0j, "tank_transimpedance": 60.0}
    return combine(small_signal, merged_fit, stage1 or stage1_network())


def test_cascade_of_known_blocks():
    # a unilateral stage 1 of s21 2 into a matched output, loaded by 100 ohm
    s21, reflection = 2.0, 1 / 3
    parameters = block_parameters(stage1_network(s21=s21, s22=0.0), reflection=reflection)
    assert abs(parameters["stage1"]) == pytest.approx(s21 * (1 + reflection))
    assert estimate(parameters, 27.0)["gain"] == pytest.approx(s21 * (1 + reflection) * 4.0 * 0.9)


@pytest.mark.parametrize("factor", [1.3, 0.7])
def test_stage1_gain_moves_the_model_by_its_factor(factor):
    base = estimate(block_parameters(), 27.0)["gain"]
    off = estimate(block_parameters(stage1_network(s21=factor * 3.0 * np.exp(-2.0j))), 27.0)["gain"]
    assert off / base == pytest.approx(factor, rel=1e-9)


@pytest.mark.parametrize("factor", [1.3, 0.7])
def test_merged_gain_moves_the_model_by_its_factor(factor):
    base = estimate(block_parameters(), 27.0)["gain"]
    off = estimate(block_parameters(merged=factor * 4.0), 27.0)["gain"]
    assert off / base == pytest.approx(factor, rel=1e-9)


def test_merged_reflection_loads_stage1():
    # with s22 not zero the load enters through 1 - s22 gamma as well
    s22, reflection = 0.3 + 0.2j, -0.2 - 0.4j
    expected = 3.0 * (1 + reflection) / (1 - s22 * reflection)
    assert abs(block_parameters(reflection=reflection)["stage1"]) == pytest.approx(abs(expected))
    assert abs(block_parameters(reflection=0.0)["stage1"]) == pytest.approx(3.0)


def test_loaded_network_matches_the_gain_at_the_lo():
    parameters = block_parameters()
    network = parameters["network"]
    index = int(np.argmin(abs(network.f - FLO)))
    s = network.s[index]
    assert model.loaded_voltage_gain(s[0, 0], s[1, 0], s[0, 1], s[1, 1]) == pytest.approx(parameters["stage1"])


def test_lo_path_noise_enters_the_noise_factor():
    quiet = estimate(block_parameters(), 27.0)
    # a tank current whose IF share equals the source's converted noise adds exactly 1
    gain = quiet["gain"]
    share = model.thermal_density(50.0) * gain**2 / 2
    tank = share / (2 * 60.0**2)
    noisy = estimate(block_parameters(tank_density=tank), 27.0)
    assert noisy["noise_factor"] - quiet["noise_factor"] == pytest.approx(1.0)
    assert noisy["lo_density"] == pytest.approx(share)


def test_staircase_holds_each_level():
    points = [float(word) for word in staircase([1.0, -0.5], segment=2e-9, edge=20e-12).split()]
    assert points == pytest.approx([0, 1.0, 2e-9, 1.0, 2.02e-9, -0.5, 4e-9, -0.5])
