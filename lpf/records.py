"""Records too long for CI, from the model: calibrated cutoff over temperature and supply, and a Monte Carlo of the calibration."""

import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

from lpf import measure, model, spice

CONFIG = "signoff/filter.toml"
COMPARATOR_CONFIG = "signoff/comparator.toml"    # the comparator's bench lives with its own row
OUT = spice.ROOT / "build" / "records"
RECORD = spice.ROOT / "doc" / "model_records.rst"
TEMPS = (-40, 25, 85)
SUPPLIES = (1.08, 1.2, 1.32)
MONTE_CARLO_CORNERS = ("typ", "slow", "fast")
MISMATCH_SAMPLES = 20
DRAWS = 1000
SEED = 1
REPLICA_TO_FILTER_SIGMA = 0.002           # MIM matching budget of the architecture note; no run gives it


def simulate(bench, out, *options, config=CONFIG):
    """One signoff sim of a bench; a failed run stops the record with its status."""
    command = ["signoff", "sim", config, bench, "--out", str(out), *options]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True)
    (Path(out) / f"{bench}.console").parent.mkdir(parents=True, exist_ok=True)
    (Path(out) / f"{bench}.console").write_text(result.stdout + result.stderr)
    return result.returncode


def run_folders(out, bench):
    return sorted((Path(out) / "spec" / bench).iterdir()) if (Path(out) / "spec" / bench).exists() else []


# SWEEP

def sweep(jobs):
    """Model at typical process over the temperature and supply corners of the range."""
    out = OUT / "sweep"
    status = simulate("model", out, "--corner", "typ", "--at", "temp=" + ",".join(map(str, TEMPS)),
                      "--at", "vdd=" + ",".join(map(str, SUPPLIES)), "-j", str(jobs))
    rows = []
    for temp in TEMPS:
        for vdd in SUPPLIES:
            folder = Path(out) / "spec" / "model" / f"typ_temp_{float(temp)}_vdd_{vdd}"
            try:
                found = spice.printed_figures(folder / "command.log")
                rows.append((temp, vdd, int(found["code"]), int(found["nearest_code"]), found["f3db_mhz"],
                             found["transistor_f3db_mhz"], found["max_error_db"]))
            except (spice.SimulationError, KeyError) as failure:
                rows.append((temp, vdd, "failed", str(failure)))
    return status, rows


# MONTE CARLO

def mismatch_sigmas(jobs):
    """Relative sigma of the ramp time and sigma of the comparator offset, per corner, from sampled bench runs."""
    corners = ",".join(MONTE_CARLO_CORNERS)
    status = 0
    sigmas = {}
    for bench, config, figure, scale in (("ramp", CONFIG, "ramp_time_ns", None),
                                         ("comparator", COMPARATOR_CONFIG, "offset_mv", 1e-3)):
        out = OUT / bench
        status |= simulate(bench, out, "--corner", corners, "--samples", str(MISMATCH_SAMPLES), "-j", str(jobs),
                           config=config)
        for corner in MONTE_CARLO_CORNERS:
            values = [spice.printed_figures(folder / "run.log")[figure] for folder in run_folders(out, bench)
                      if folder.name.startswith(f"{corner}_sample_")]
            if len(values) != MISMATCH_SAMPLES:
                raise spice.SimulationError(f"{bench} at {corner}: {len(values)} of {MISMATCH_SAMPLES} samples ran")
            spread = float(np.std(values, ddof=1))
            sigmas.setdefault(corner, {})[bench] = spread / float(np.mean(values)) if scale is None else spread * scale
    return status, sigmas


def monte_carlo(blocks, ramp_sigma, offset_sigma, rng):
    """Calibrated code and cutoff for DRAWS draws of the ramp scale, replica-to-filter ratio and comparator offset."""
    cutoffs = model.code_cutoffs(blocks)
    nearest = measure.nearest_code(cutoffs)
    codes, errors = [], []
    for _ in range(DRAWS):
        scale = (1 + rng.normal(0, ramp_sigma)) * (1 + rng.normal(0, REPLICA_TO_FILTER_SIGMA))
        replica = model.Replica(tuple(t * scale for t in blocks.replica.ramp_s))
        code = model.calibrated_code(replica, blocks.offset_v + rng.normal(0, offset_sigma))
        codes.append(code)
        errors.append(cutoffs[code] / model.TARGET_HZ - 1)
    return nearest, np.array(codes), np.array(errors)


def corner_blocks(jobs):
    out = OUT / "corners"
    status = simulate("model", out, "--corner", ",".join(MONTE_CARLO_CORNERS), "-j", str(jobs))
    blocks = {}
    for corner in MONTE_CARLO_CORNERS:
        path = Path(out) / "spec" / "model" / corner / "blocks.json"
        if not path.exists():
            raise spice.SimulationError(f"{path} was not written")
        blocks[corner] = model.from_record(json.loads(path.read_text()))
    return status, blocks


# RECORD

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def write_record(sweep_status, sweep_rows, mc_status, mc_rows):
    sweep_text = table(("temp (C)", "vdd (V)", "code", "nearest", "model cutoff (MHz)", "transistor AC (MHz)",
                        "model error (dB)"),
                       [row if row[2] == "failed" else
                        (row[0], row[1], row[2], row[3], f"{row[4]:.4f}", f"{row[5]:.4f}", f"{row[6]:.3f}")
                        for row in sweep_rows])
    mc_text = table(("corner", "ramp sigma (%)", "offset sigma (mV)", "nearest", "codes", "code error 0/1/2+",
                     "cutoff min..max (MHz)", "within 7 %", "within 4 %"), mc_rows)
    RECORD.write_text(f"""Model records
=============

This file is written by ``make records`` (``python3 -m lpf.records``) and is not edited by hand.
Every figure below comes from the model, built from block runs of the extracted cells at each
condition; the transistor column is the filter's own AC at the model's code.

Calibrated cutoff over temperature and supply
---------------------------------------------

Typical process, every combination of temperature and supply. The runs ended with status
{sweep_status} (0 when every run gave its figures).

{sweep_text}

Monte Carlo of the calibration
------------------------------

{DRAWS} draws a corner, seed {SEED}. The ramp time and the comparator offset take the sigma of
{MISMATCH_SAMPLES} mismatch samples of the ramp and comparator benches at the same corner. The
replica-to-filter capacitance ratio takes a sigma of {REPLICA_TO_FILTER_SIGMA * 100:g} %, the
architecture budget, because no bench measures MIM matching. The cutoff is the model's at the
drawn code. The runs ended with status {mc_status}.

{mc_text}
""")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=2, help="cores for signoff sim")
    jobs = parser.parse_args().j

    sweep_status, sweep_rows = sweep(jobs)
    status, blocks = corner_blocks(jobs)
    sigma_status, sigmas = mismatch_sigmas(jobs)
    rng = np.random.default_rng(SEED)
    mc_rows = []
    for corner in MONTE_CARLO_CORNERS:
        ramp_sigma, offset_sigma = sigmas[corner]["ramp"], sigmas[corner]["comparator"]
        nearest, codes, errors = monte_carlo(blocks[corner], ramp_sigma, offset_sigma, rng)
        error = np.abs(codes - nearest)
        cutoff = (1 + errors) * model.TARGET_HZ / 1e6
        mc_rows.append((corner, f"{ramp_sigma * 100:.3f}", f"{offset_sigma * 1e3:.3f}", nearest,
                        f"{codes.min()}..{codes.max()}",
                        f"{np.sum(error == 0)}/{np.sum(error == 1)}/{np.sum(error >= 2)}",
                        f"{cutoff.min():.4f}..{cutoff.max():.4f}",
                        f"{np.mean(np.abs(errors) <= 0.07) * 100:.1f} %",
                        f"{np.mean(np.abs(errors) <= 0.04) * 100:.1f} %"))
    write_record(sweep_status, sweep_rows, status | sigma_status, mc_rows)
    print(f"written {RECORD}")
    failed = any(row[2] == "failed" for row in sweep_rows)
    return 1 if failed or sweep_status or status or sigma_status else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, model.ModelError) as failure:
        print(f"record failed: {failure}", file=sys.stderr)
        sys.exit(1)
