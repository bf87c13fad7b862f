from pathlib import Path

import pytest

from mesrx.typ_table import TableError, drawn_cells, main, read_figures, table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
HEADER = "row,where,value,unit,netlist\n"


def test_figures_at_tt():
    found = read_figures(CASES / "typ_values.csv")
    assert found["conversion_gain"] == (22.1, "dB", "configured")
    assert found["s11"] == (-19.24, "dB", "configured")
    assert found["noise_figure"] == (6.132, "dB", "configured")


def test_table_values_and_tags():
    lines = table(read_figures(CASES / "typ_values.csv"), ["merged_mixer"]).splitlines()
    gain, s11, noise = lines[1:]
    assert "22.1 dB" in gain and gain.endswith("transistors, merged_mixer extracted, other blocks schematic")
    assert "-19.24 dB" in s11 and s11.endswith("transistors, merged_mixer extracted, other blocks schematic")
    assert "6.132 dB" in noise and noise.endswith("model")


def test_schematic_run_is_tagged_so(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "typ_values.csv").read_text().replace("configured", "schematic"))
    lines = table(read_figures(values), ["merged_mixer"]).splitlines()
    assert lines[1].endswith("transistors, schematics")


def test_drawn_core_from_the_configuration():
    assert drawn_cells(ROOT / "signoff" / "mesrx.toml") == ["merged_mixer"]


@pytest.mark.parametrize("text", [
    HEADER + "conversion_gain,tt,22.1,dB,configured\ns11,tt,-19.24,dB,configured\n",
    HEADER + "conversion_gain,tt,22.1,dB,configured\ns11,tt,-19.24,dB,configured\nnoise_figure,tt,,dB,configured\n",
    HEADER + "conversion_gain,slow_hot,16.6,dB,configured\ns11,tt,-19.24,dB,configured\n"
             "noise_figure,tt,6.1,dB,configured\n",
    HEADER + "conversion_gain,tt,22.1,dB,configured\nconversion_gain,tt,21.0,dB,configured\n"
             "s11,tt,-19.24,dB,configured\nnoise_figure,tt,6.1,dB,configured\n",
    HEADER + "conversion_gain,tt,nan dB,dB,configured\ns11,tt,-19.24,dB,configured\n"
             "noise_figure,tt,6.1,dB,configured\n",
    HEADER + "conversion_gain,tt,22.1,dB,configured\ns11,tt,nan,dB,configured\n"
             "noise_figure,tt,6.1,dB,configured\n",
])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    values = tmp_path / "values.csv"
    values.write_text(text)
    with pytest.raises(TableError):
        read_figures(values)


def test_missing_file_fails_the_command(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / "values.csv"), str(ROOT / "signoff" / "mesrx.toml")])
    assert stop.value.code != 0
