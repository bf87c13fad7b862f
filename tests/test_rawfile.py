import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mesrx.rawfile import RawFileError, read_raw, sample

RC_DECK = Path(__file__).parent / "cases" / "rc_step.sp"
TAU = 1e3 * 10e-12
EDGE_START = 10e-9
EDGE = 1e-9


def rc_response(t):
    """Response of the rc_step.sp network to its ramped step."""
    ramp = t - EDGE_START
    rising = (ramp - TAU * (1 - np.exp(-ramp / TAU))) / EDGE
    settled = 1 - TAU / EDGE * (np.exp(EDGE / TAU) - 1) * np.exp(-ramp / TAU)
    return np.where(ramp <= 0, 0.0, np.where(ramp < EDGE, rising, settled))


@pytest.fixture(scope="session")
def rc_step(tmp_path_factory):
    """The raw file that ngspice writes from rc_step.sp."""
    folder = tmp_path_factory.mktemp("rc_step")
    shutil.copy(RC_DECK, folder)
    subprocess.run(["ngspice", "-b", RC_DECK.name], cwd=folder, check=True,
                   stdin=subprocess.DEVNULL, capture_output=True)
    return folder / "rc_step.raw"


def copy_cut(rc_step, tmp_path, keep):
    content = rc_step.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(content[:keep(len(content))])
    return cut


def test_reads_the_rc_step(rc_step):
    record = read_raw(rc_step, ["v(in)", "out"])
    assert set(record) == {"time", "v(in)", "out"}
    assert record["time"][0] == 0 and record["time"][-1] == pytest.approx(100e-9)
    assert np.all(np.diff(record["time"]) > 0)
    assert record["v(in)"][-1] == pytest.approx(1.0)
    assert np.max(np.abs(record["out"] - rc_response(record["time"]))) < 5e-4


@pytest.mark.parametrize("keep", [lambda n: n - 24, lambda n: n - 5, lambda n: n // 2, lambda n: 150])
def test_truncated_file(rc_step, tmp_path, keep):
    with pytest.raises(RawFileError, match="cut.raw"):
        read_raw(copy_cut(rc_step, tmp_path, keep), ["out"])


@pytest.mark.parametrize("change, message", [(1, "truncated"), (-1, "beyond the points")])
def test_header_point_count_wrong(rc_step, tmp_path, change, message):
    content = rc_step.read_bytes()
    points = int(content.split(b"No. Points: ")[1].split(b"\n")[0])
    edited = tmp_path / "edited.raw"
    edited.write_bytes(content.replace(f"No. Points: {points}".encode(), f"No. Points: {points + change}".encode()))
    with pytest.raises(RawFileError, match=message):
        read_raw(edited, ["out"])


def test_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(RawFileError):
        read_raw(garbled, ["out"])


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw", ["out"])


def test_missing_vector(rc_step):
    with pytest.raises(RawFileError, match="no vector ifp"):
        read_raw(rc_step, ["out", "ifp"])


def test_sample_inside_the_record():
    record = {"time": np.array([0.0, 1e-9, 2e-9]), "out": np.array([0.0, 2.0, 3.0])}
    assert sample(record, "out", 0.5e-9) == pytest.approx(1.0)
    assert sample(record, "out", 2e-9) == pytest.approx(3.0)


@pytest.mark.parametrize("t", [2.001e-9, 1e-6, -1e-12])
def test_sample_outside_the_record(t):
    record = {"time": np.array([0.0, 1e-9, 2e-9]), "out": np.array([0.0, 2.0, 3.0])}
    with pytest.raises(RawFileError, match="outside the record"):
        sample(record, "out", t)


def test_sample_past_the_end_of_a_run(rc_step):
    record = read_raw(rc_step, ["out"])
    assert sample(record, "out", 50e-9) == pytest.approx(float(rc_response(50e-9)), abs=5e-4)
    with pytest.raises(RawFileError, match="outside the record"):
        sample(record, "out", 100.5e-9)
