from pathlib import Path

import pytest

from mesrx.model_bench import (ModelError, derived_deck, merged_sides, noise_contributions, printed,
                               sections, split_noise)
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
