# ---------------------------------------------------------------------------
# dicke/ngspice.py   runs ngspice decks and reads their printed values
# ---------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"unable to open|could not find|undefined parameter|is not a valid", re.I | re.M)


class SimulationError(RuntimeError):
    """A run that stopped, failed a measure, or printed an error."""


def run(deck_text, folder, name, timeout_s=3600):
    """Write the deck to folder/name.sp, run it in batch mode, and return its log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout_s)
    text = done.stdout + done.stderr
    log.write_text(text)
    problems = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if done.returncode != 0 or problems:
        raise SimulationError(f"{deck}: exit {done.returncode}; " + "; ".join(problems[:3]))
    return text


def values(text, wanted=()):
    """{name: last value} of the lines 'name = number'. Every wanted name must be there and finite."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in wanted if name not in found or not math.isfinite(found[name])]
    if missing:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    return found


def columns(path, count):
    """Rows of a wrdata file as lists of floats; each row must hold exactly count numbers."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != count:
            raise SimulationError(f"{path}:{number}: {len(row)} columns, expected {count}")
        rows.append(row)
    if not rows:
        raise SimulationError(f"{path} holds no data")
    return rows
