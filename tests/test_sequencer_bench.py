import os
import subprocess
import sys
from pathlib import Path

import pytest

from mesrx.sequencer_bench import BenchError, read_count, simulate

ROOT = Path(__file__).resolve().parent.parent

TRANSCRIPT = """FAIL channel 2 out: PASS 1, expected 0 (153.0 ns)
FAIL no tone: PASS 1, expected 0 (263.0 ns)
failures = 2
/work/rtl/tb/selftest_tb.sv:294: $finish called at 4713000 (1ps)
"""


def test_count_read():
    assert read_count(TRANSCRIPT, "failures") == 2
    assert read_count("unknown: by_reset has 1 output bits x or z\nunknown_after_reset = 1\n",
                      "unknown_after_reset") == 1


@pytest.mark.parametrize("text", [
    "FAIL good part: PASS 0, expected 1 (48.0 ns)\n",
    "failures = \n",
    "failures = two\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures: 0\n",
    "failures = 0\nfailures = 0\n",
])
def test_garbled_or_missing_count(text):
    with pytest.raises(BenchError):
        read_count(text, "failures")


def test_broken_source(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken;\n    initial $display(\"failures = 0\")\nendmodule\n")
    with pytest.raises(BenchError):
        simulate([source], "broken", tmp_path)


def test_run_past_limit(tmp_path):
    source = tmp_path / "endless.sv"
    source.write_text("module endless;\n    logic clk = 1'b0;\n    always #1 clk = ~clk;\nendmodule\n")
    with pytest.raises(BenchError):
        simulate([source], "endless", tmp_path, seconds=1)


def test_clean_sequencer(tmp_path):
    result = subprocess.run([sys.executable, "-m", "mesrx.sequencer_bench"], cwd=ROOT,
                            env=os.environ | {"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_after_reset = 0"]
