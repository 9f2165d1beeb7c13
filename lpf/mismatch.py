"""Record of the calibration at the slow and fast corners under fixed-seed mismatch, every cell as drawn and extracted."""

import argparse
import sys

from lpf import spice
from lpf.records import simulate, table

OUT = spice.ROOT / "build" / "mismatch"
RECORD = spice.ROOT / "doc" / "mismatch.rst"
CORNERS = ("slow", "fast")
SAMPLES = 16
COLUMNS = ("run", "code", "nearest", "error (LSB)", "loop shift (LSB)", "cutoff (MHz)", "tone code")


def samples(corner):
    """Code, nearest code, loop shift and cutoff of the nominal run and each sample, in run order."""
    rows = []
    folders = [OUT / "spec" / "tune" / corner] + [OUT / "spec" / "tune" / f"{corner}_sample_{n}"
                                                  for n in range(1, SAMPLES + 1)]
    for folder in folders:
        name = "nominal" if folder.name == corner else folder.name.rsplit("_", 1)[1]
        try:
            found = spice.printed_figures(folder / "command.log")
            rows.append((name, int(found["code"]), int(found["ideal_code"]), int(found["code_error_lsb"]),
                         f"{found['loop_shift_lsb']:+.3f}", f"{found['f3db_mhz']:.4f}", f"{found['tone_code']:.2f}"))
        except (spice.SimulationError, KeyError) as failure:
            rows.append((name, "failed", str(failure), "", "", "", ""))
    return rows


def summary(corner, rows):
    measured = [row for row in rows[1:] if row[1] != "failed"]
    nearest = sum(1 for row in measured if row[3] == 0)
    shifts = [float(row[4]) for row in measured]
    cutoffs = [float(row[5]) for row in measured]
    if not measured:
        return f"At {corner} no sample gave its figures."
    return (f"At {corner}, {nearest} of {len(measured)} samples returned the code nearest 1.00 MHz. The loop's "
            f"shift from the rounding point ran from {min(shifts):+.3f} to {max(shifts):+.3f} LSB, and the "
            f"cutoffs from {min(cutoffs):.4f} to {max(cutoffs):.4f} MHz.")


def write_record(status, results):
    sections = []
    for corner, rows in results.items():
        title = f"{corner.capitalize()} corner"
        sections.append(f"{title}\n{'-' * len(title)}\n\n{summary(corner, rows)}\n\n{table(COLUMNS, rows)}\n")
    RECORD.write_text(f"""Calibration under mismatch
==========================

This file is written by ``make mismatch`` (``python3 -m lpf.mismatch``) and is not edited by hand.
The tune bench calibrates the whole circuit at the slow corner (ss, 1.08 V, 85 C, high R and C) and
the fast corner (ff, 1.32 V, -40 C, low R and C) with every drawn cell (integrator, ladder array,
replica bank and its twin, ramp, comparator and bias) simulated from its extracted layout, once
without mismatch and in {SAMPLES} fixed-seed mismatch samples at each. signoff sim ended with
status {status} (not 0 when a run fails or a row is missed; a run that gave no figures is marked failed). The loop shift is the distance of the loop's crossing
from the filter's rounding point, from the held ramps of the last two steps; positive means the loop
sits high.

""" + "\n".join(sections))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    jobs = parser.parse_args().jobs
    status = simulate("tune", OUT, "--corner", ",".join(CORNERS), "--samples", str(SAMPLES), "-j", str(jobs))
    results = {corner: samples(corner) for corner in CORNERS}
    write_record(status, results)
    print(f"written {RECORD}")
    return 1 if status or any(row[1] == "failed" for rows in results.values() for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
