"""Running the block decks in ngspice and reading what they write."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

from post import MeasureError, read_complex, read_table, read_values  # noqa: E402


class SimulationError(MeasureError):
    """A block simulation failed or wrote no usable figure."""


def compose(deck_path, header, netlist, params=None, header_text=None):
    """A runnable deck: the deck's title, the corner's header and cells, then its body."""
    with open(deck_path) as handle:
        title, *body = handle.read().splitlines()
    lines = [title]
    if header_text is None:
        lines.append(f".include {header}")
    else:
        lines.extend(header_text.splitlines())
    lines.append(f".include {netlist}")
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value:.9g}")
    for line in body:
        lines.append(line.replace("$ROOT", ROOT))
    return "\n".join(lines) + "\n"


def run(text, folder, name, outputs):
    """Run one deck in its own folder; every file in outputs must come back."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.spice")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    # one thread a run, since the corners run side by side; ROOT for the
    # top level's own .include, which compose does not reach
    environment = dict(os.environ, OMP_NUM_THREADS="1", ROOT=ROOT)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, env=environment,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    with open(log, errors="replace") as handle:
        text = handle.read()
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}, see {log}")
    for marker in ("Error:", "error:", "no such vector", "simulation(s) aborted", "Timestep too small"):
        if marker in text:
            raise SimulationError(f"{deck}: '{marker}' in {log}")
    for output in outputs:
        if not os.path.isfile(os.path.join(folder, output)):
            raise SimulationError(f"{deck}: wrote no {output}, see {log}")
    return text
