import subprocess
import sys

import klayout.db as db

from mesrx.wide_space import kit_rules, wide_space

DBU = 0.001


def region(*boxes):
    return db.Region([db.Box(*(int(round(value / DBU)) for value in box)) for box in boxes])


def metal5_f():
    return next(rule for rule in kit_rules() if rule[0] == "M5.f")[2:]


def test_slot_in_one_plate_is_found():
    plates = region((0, 2, 12, 30), (12.36, 2, 24.36, 30), (0, 0, 24.36, 2))
    assert plates.merged().count() == 1
    assert len(wide_space(plates, DBU, *metal5_f())) == 1


def test_separate_plates_are_found():
    plates = region((0, 0, 12, 28), (12.36, 0, 24.36, 28))
    assert len(wide_space(plates, DBU, *metal5_f())) == 1


def test_legal_gap_and_narrow_lines_pass():
    assert wide_space(region((0, 0, 12, 28), (12.6, 0, 24.6, 28)), DBU, *metal5_f()) == []
    assert wide_space(region((0, 0, 5, 28), (5.36, 0, 10.36, 28)), DBU, *metal5_f()) == []
    assert wide_space(region((0, 0, 12, 8), (12.36, 0, 24.36, 8)), DBU, *metal5_f()) == []


def run_check(path):
    return subprocess.run([sys.executable, "-m", "mesrx.wide_space", str(path)], capture_output=True).returncode


def test_missing_or_metal_free_layout_fails(tmp_path):
    assert run_check(tmp_path / "absent.gds") != 0
    layout = db.Layout()
    layout.create_cell("empty").shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "empty.gds"))
    assert run_check(tmp_path / "empty.gds") != 0
