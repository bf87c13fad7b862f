import shutil
from pathlib import Path

import pytest

from mesrx.typ_table import TableError, main, read_figures, read_run, table

CASES = Path(__file__).parent / "cases"
HEADER = "row,where,value,unit,netlist\n"


def make_run(folder, values=None, cells=None):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values or (CASES / "typ_values.csv").read_text())
    for bench in ("homodyne", "sparam"):
        (spec / bench / "tt").mkdir(parents=True)
        (spec / bench / "tt" / "cells.spice").write_text(cells or (CASES / "typ_cells.spice").read_text())
    return folder


def test_figures_at_tt():
    found = read_figures(CASES / "typ_values.csv")
    assert found == {"conversion_gain": (22.1, "dB"), "s11": (-19.24, "dB"), "noise_figure": (6.132, "dB")}


def test_table_values_and_tags(tmp_path):
    lines = table(*read_run(make_run(tmp_path))).splitlines()
    gain, s11, noise = lines[1:]
    assert "22.1 dB" in gain and gain.endswith("transistors, merged_mixer extracted, other blocks schematic")
    assert "-19.24 dB" in s11 and s11.endswith("transistors, merged_mixer extracted, other blocks schematic")
    assert "6.132 dB" in noise and noise.endswith("model")


def test_schematic_run_is_tagged_so(tmp_path):
    plain = (CASES / "typ_cells.spice").read_text().replace(", extracted by Magic", "")
    lines = table(*read_run(make_run(tmp_path, cells=plain))).splitlines()
    assert lines[1].endswith("transistors, schematics") and lines[2].endswith("transistors, schematics")


@pytest.mark.parametrize("text", [
    HEADER + "conversion_gain,tt,22.1,dB,schematic\ns11,tt,-19.24,dB,schematic\n",
    HEADER + "conversion_gain,tt,22.1,dB,schematic\ns11,tt,-19.24,dB,schematic\nnoise_figure,tt,,dB,schematic\n",
    HEADER + "conversion_gain,slow_hot,16.6,dB,schematic\ns11,tt,-19.24,dB,schematic\n"
             "noise_figure,tt,6.1,dB,schematic\n",
    HEADER + "conversion_gain,tt,22.1,dB,schematic\nconversion_gain,tt,21.0,dB,schematic\n"
             "s11,tt,-19.24,dB,schematic\nnoise_figure,tt,6.1,dB,schematic\n",
    HEADER + "conversion_gain,tt,22.1 dB,dB,schematic\ns11,tt,-19.24,dB,schematic\n"
             "noise_figure,tt,6.1,dB,schematic\n",
    HEADER + "conversion_gain,tt,22.1,dB,schematic\ns11,tt,nan,dB,schematic\n"
             "noise_figure,tt,6.1,dB,schematic\n",
])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    values = tmp_path / "values.csv"
    values.write_text(text)
    with pytest.raises(TableError):
        read_figures(values)


def test_missing_values_fail_the_command(tmp_path):
    (make_run(tmp_path) / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path)])
    assert stop.value.code != 0


def test_missing_run_folder_fails_the_command(tmp_path):
    shutil.rmtree(make_run(tmp_path) / "spec" / "sparam")
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path)])
    assert stop.value.code != 0
