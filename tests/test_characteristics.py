from pathlib import Path

import pytest

from mesrx.characteristics import main, read_values, readme_table, table, worst
from mesrx.sweeps import staircase

CASES = Path(__file__).parent / "cases"


def test_values_by_corner_without_samples():
    values = read_values(CASES / "values.csv")
    assert values["conversion_gain"]["corners"]["slow_hot"] == [16.3]
    assert values["conversion_gain"]["unit"] == "dB"
    assert values["if_offset"]["corners"] == {"tt": [3.2, 30.6]}
    assert "noise_figure" not in values


def test_min_and_max_in_either_order():
    text = table(read_values(CASES / "values.csv"))
    gain = text.split("Conversion gain")[1].split("* -")[0]
    assert "- 16.3\n" in gain and "- 21.9\n" in gain and "- 25.8\n" in gain
    s11 = text.split("S11")[1].split("* -")[0]
    assert s11.index("-19.2") < s11.index("-12.9")
    assert "not in this run" in text.split("DSB noise figure")[1].split("* -")[0]


def test_values_file_must_hold_values(tmp_path):
    empty = tmp_path / "values.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        read_values(empty)
    with pytest.raises(OSError):
        read_values(tmp_path / "missing.csv")


def test_staircase_levels_and_phases():
    cosine, sine = staircase((1.0, 2.0), (0, 90), 1e-9)
    cosine = [float(x) for x in cosine.split()]
    sine = [float(x) for x in sine.split()]
    # four steps of begin, value, end, value
    assert len(cosine) == 16
    assert cosine[1::2] == pytest.approx([1, 1, 0, 0, 2, 2, 0, 0], abs=1e-9)
    assert sine[1::2] == pytest.approx([0, 0, 1, 1, 0, 0, 2, 2], abs=1e-9)
    assert cosine[0] == 0 and cosine[-2] == pytest.approx(4e-9)


def test_worst_by_the_side_of_the_limit():
    found = {"unit": "dB", "corners": {"tt": [21.9], "slow_hot": [16.3], "fast_cold": [25.8]}}
    assert worst({"min": 15}, found) == (16.3, "slow_hot")
    assert worst({"max": 30}, found) == (25.8, "fast_cold")
    reversed_found = {"unit": "dB", "corners": {"fast_cold": [25.8], "slow_hot": [16.3], "tt": [21.9]}}
    assert worst({"min": 15}, reversed_found) == (16.3, "slow_hot")
    assert worst({"min": -30, "max": 10}, {"unit": "mV", "corners": {"tt": [-29.8, 20.0]}}) == (-29.8, "tt")


def test_readme_table_names_missing_rows():
    limits = {"spec": [{"name": "conversion_gain", "min": 15, "unit": "dB"},
                       {"name": "noise_figure", "max": 11, "unit": "dB"}]}
    text = readme_table(read_values(CASES / "values.csv"), limits)
    assert "| at least 15 dB | 21.9 | 16.3 | slow_hot |" in text
    assert "not in this run" in text.split("noise figure")[1]


def test_second_configuration_adds_its_rows(tmp_path):
    crossed = tmp_path / "crossed.csv"
    crossed.write_text("row,where,value,unit,netlist\n"
                       "input_p1db_fast_low_supply,fast_cold_low_supply,-24.6,dBm,schematic\n")
    datasheet, readme = tmp_path / "characteristics.rst", tmp_path / "README.md"
    readme.write_text("<!-- results: written by mesrx/characteristics.py -->\n<!-- end of results -->\n")
    main([str(CASES / "values.csv"), str(crossed), "a test run", str(datasheet), str(readme)])
    row = datasheet.read_text().split("fast devices at 1.62 V")[1].split("* -")[0]
    assert "- -24.6\n" in row
    assert "| -24.6 | fast_cold_low_supply |" in readme.read_text()
    with pytest.raises(SystemExit):
        main([str(crossed), str(crossed), "a test run", str(datasheet), str(readme)])
