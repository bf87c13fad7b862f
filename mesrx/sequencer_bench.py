import os
import re
import subprocess
import sys
import tempfile
from contextlib import contextmanager
from pathlib import Path

# each testbench top and the count it prints last
TOPS = {"selftest_tb": "failures", "selftest_reset_tb": "unknown_after_reset"}
COMPILE_SECONDS = 120
RUN_SECONDS = 600


class BenchError(Exception):
    """A testbench that failed to compile or run, or printed no readable count."""


def read_count(text, name):
    """The count printed once as 'name = N' in a testbench transcript."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines of {name}, not one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if match is None:
        raise BenchError(f"cannot read {lines[0]!r}")
    return int(match.group(1))


def sources(root):
    """Testbench files, then the sequencer, which takes their timescale."""
    benches = sorted((Path(root) / "rtl" / "tb").glob("*.sv"))
    if not benches:
        raise BenchError(f"no testbench in {Path(root) / 'rtl' / 'tb'}")
    return benches + [Path(root) / "rtl" / "selftest.sv"]


def call(command, folder, seconds):
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=seconds)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {seconds} s") from None
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines()
        raise BenchError(f"{command[0]} exit {result.returncode}; " + "; ".join(lines[-3:]))
    return result.stdout


def simulate(files, top, folder, seconds=RUN_SECONDS):
    """Compile one top with Icarus and run it in folder; returns the transcript."""
    folder = Path(folder)
    image = folder / f"{top}.vvp"
    call(["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(Path(f).resolve()) for f in files],
         folder, COMPILE_SECONDS)
    text = call(["vvp", "-n", str(image)], folder, seconds)
    (folder / f"{top}.log").write_text(text)
    return text


@contextmanager
def work_folder():
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        yield folder
    else:
        with tempfile.TemporaryDirectory(prefix="sequencer_") as folder:
            yield Path(folder)


def main():
    counts = {}
    try:
        files = sources(Path.cwd())
        with work_folder() as folder:
            for top, name in TOPS.items():
                text = simulate(files, top, folder)
                counts[name] = read_count(text, name)

                # failed checks go to the log, away from the figures
                for line in text.splitlines():
                    if line.startswith(("FAIL", "unknown:")):
                        print(f"{top}: {line}", file=sys.stderr)
    except (BenchError, OSError) as error:
        sys.exit(f"sequencer: {error}")

    for name, value in counts.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
