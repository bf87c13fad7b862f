import os
import re
import subprocess
from pathlib import Path

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimulationError(Exception):
    """An ngspice run that failed or reported an error."""


def spiceinit(folder):
    """Write the .spiceinit that loads the kit's compiled device models."""
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for model in OSDI_MODELS:
        if not (osdi / model).is_file():
            raise SimulationError(f"kit model {osdi / model} is missing")
        lines.append(f"osdi {osdi / model}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def fill(template, values):
    """A deck from a template with @NAME@ placeholders, every one of them filled."""
    text = Path(template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z0-9_]+@", text)))
    if left:
        raise SimulationError(f"{template}: placeholders left unfilled: {left}")
    return text


def start(deck_text, folder, name):
    """Start a deck in batch mode in folder; finish() waits for it."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    process = subprocess.Popen(["ngspice", "-b", deck.name, "-o", f"{name}.log"], cwd=folder,
                               stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return process, deck


def finish(started):
    """Wait for a started deck; returns its log text, or raises on any ngspice error."""
    process, deck = started
    code = process.wait()
    log = deck.with_suffix(".log")
    text = log.read_text() if log.is_file() else ""
    failed = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))]
    if code != 0 or failed:
        raise SimulationError(f"{deck}: ngspice exit {code}; " + "; ".join(failed[:3]))
    return text


def run(deck_text, folder, name):
    """Run a deck in batch mode in folder; returns the log text."""
    return finish(start(deck_text, folder, name))
