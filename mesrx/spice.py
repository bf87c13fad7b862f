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


def run(deck_text, folder, name):
    """Run a deck in batch mode in folder; returns the log text."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = log.read_text() if log.is_file() else ""
    failed = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or failed:
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}; " + "; ".join(failed[:3]))
    return text
