"""Running ngspice decks and reading what they write."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# ngspice tries gmin and source stepping in turn, and warns when one fails. Only
# a failed last resort matters, because the operating point then silently
# becomes a transient one.
ERROR = re.compile(r"^(Error|ERROR)\b|aborted|interrupted|[Tt]imestep too small|[Ff]atal|"
                   r"[Ss]ource stepping failed|solution failed|no convergence|"
                   r"redefinition of \.subckt", re.MULTILINE)

# d_cosim reports a step that the analog solver took back after the logic had
# advanced to its end. The logic keeps the later time, so its next events land
# late by the step taken back. Up to the calibration's largest step (0.5 ns)
# that is harmless against 1 ns clock edges and a 62.5 ns period, and a longer
# one voids the run.
REVERSAL = re.compile(r"^Error: time reversal \(([-+.0-9eE]+)->([-+.0-9eE]+)\) in Icarus Shim VPI!$", re.MULTILINE)
REVERSAL_LIMIT_S = 0.5e-9
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def environment():
    """Corner and run folder that signoff sets for a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench from signoff") from None
    return header, netlist, folder, vdd


def project_netlist(*names):
    """The SPICE levels above the leaf cells, as one text to paste into a deck."""
    return "\n".join((ROOT / "spice" / f"{name}.spice").read_text() for name in names)


def run(deck_text, folder, name, minutes=30):
    """Write and run one deck in batch mode; any error or a missing output raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} ran past {minutes} minutes") from None
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or failure(text):
        tail = "\n".join(text.splitlines()[-15:])
        raise SimulationError(f"{deck} failed (exit {result.returncode}), log in {log}:\n{tail}")
    return text


def failure(text):
    """The first message in a log that voids the run, or None."""
    for later, earlier in REVERSAL.findall(text):
        if float(later) - float(earlier) > REVERSAL_LIMIT_S:
            return f"time reversal from {later} s to {earlier} s"
    found = ERROR.search(REVERSAL.sub("", text))
    return found.group(0) if found else None


def read_table(path, columns):
    """A wrdata file: pairs of (x, y) columns; returns x and the y of each vector."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise SimulationError(f"{path} has shape {data.shape}, expected {2 * columns} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def measured(text, name):
    """A value that the deck echoed as 'name = number'; a missing or failed measure raises."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise SimulationError(f"measure {name} was not printed")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationError(f"measure {name} printed {found[-1]!r}") from None


def printed_figures(log):
    """Every 'name = number' line that a bench printed to a log; a missing log or one without figures raises."""
    log = Path(log)
    if not log.exists():
        raise SimulationError(f"{log} was not written")
    found = {name: float(value) for name, value in FIGURE.findall(log.read_text())
             if re.fullmatch(r"[-+0-9.eE]+|nan|inf", value)}
    if not found:
        raise SimulationError(f"{log} holds no figures")
    return found
