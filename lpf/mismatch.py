"""Record of the calibration at the slow corner under fixed-seed mismatch, every cell as drawn and extracted."""

import argparse
import sys

from lpf import spice
from lpf.records import simulate, table

OUT = spice.ROOT / "build" / "mismatch"
RECORD = spice.ROOT / "doc" / "mismatch.rst"
CORNER = "slow"
SAMPLES = 16

# PREVIOUS RECORD
# The same command on commit c88a682, where the integrator was extracted and the
# replica, ramp, comparator and bias were schematics with estimated wire loads.
PREVIOUS = {"commit": "c88a682", "codes": "10 in every sample", "nearest": "9 in every sample",
            "cutoff_mhz": (0.97455, 0.97644)}


def samples():
    """Code, nearest code and cutoff of the nominal run and each sample, in run order."""
    rows = []
    folders = [OUT / "spec" / "tune" / CORNER] + [OUT / "spec" / "tune" / f"{CORNER}_sample_{n}"
                                                  for n in range(1, SAMPLES + 1)]
    for folder in folders:
        name = "nominal" if folder.name == CORNER else folder.name.rsplit("_", 1)[1]
        try:
            found = spice.printed_figures(folder / "command.log")
            rows.append((name, int(found["code"]), int(found["ideal_code"]), int(found["code_error_lsb"]),
                         f"{found['f3db_mhz']:.4f}", f"{found['tone_code']:.2f}"))
        except (spice.SimulationError, KeyError) as failure:
            rows.append((name, "failed", str(failure), "", "", ""))
    return rows


def write_record(status, rows):
    measured = [row for row in rows[1:] if row[1] != "failed"]
    nearest = sum(1 for row in measured if row[3] == 0)
    cutoffs = [float(row[4]) for row in measured]
    spread = f"{min(cutoffs):.4f} to {max(cutoffs):.4f} MHz" if cutoffs else "none measured"
    low, high = PREVIOUS["cutoff_mhz"]
    RECORD.write_text(f"""Calibration under mismatch at the slow corner
=============================================

This file is written by ``make mismatch`` (``python3 -m lpf.mismatch``) and is not edited by hand.
The tune bench calibrates the whole circuit at the slow corner (ss, 1.08 V, 85 C, high R and C)
with every drawn cell (integrator, replica bank, ramp, comparator and bias) simulated from its
extracted layout, once without mismatch and in {SAMPLES} fixed-seed mismatch samples. The run ended
with status {status} (0 when every run gave its figures).

{nearest} of {len(measured)} samples returned the code nearest 1.00 MHz. Their cutoffs spread
from {spread}.

{table(("run", "code", "nearest", "error (LSB)", "cutoff (MHz)", "tone code"), rows)}

The same command on commit {PREVIOUS["commit"]}, with the integrator extracted and the loop's
cells as schematics with estimated wire loads, returned code {PREVIOUS["codes"]} where the nearest
was {PREVIOUS["nearest"]}, with cutoffs from {low:.4f} to {high:.4f} MHz.
""")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    jobs = parser.parse_args().jobs
    status = simulate("tune", OUT, "--corner", CORNER, "--samples", str(SAMPLES), "-j", str(jobs))
    rows = samples()
    write_record(status, rows)
    print(f"written {RECORD}")
    return 1 if status or any(row[1] == "failed" for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
