"""Datasheet curves from the run folders of a signoff run of signoff/filter.toml."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lpf import spice  # noqa: E402

CORNERS = ("typ", "slow", "slow_cold", "fast")
CROSSINGS = ("fast_hot_low", "slow_low_rc_hot", "slow_low_rc_cold", "fast_high_rc_cold")
SIZE = (6.0, 3.6)
DPI = 110


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size} bytes)")


# MAGNITUDE

def magnitude(run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run / "spec" / "tune" / corner
        code = int(spice.printed_figures(folder / "command.log")["code"])
        # The bench swept the code either in its nearest-code search or in its walk to the tone ratio.
        swept = sorted(folder.glob(f"*_{code}_{code}.txt"))
        if not swept:
            raise spice.SimulationError(f"{folder}: no AC sweep of code {code}")
        freq, (gain,) = spice.read_table(swept[0], 1)
        axis.semilogx(freq, gain, label=f"{corner}, code {code}")
    axis.set_xlim(1e4, 1e7)
    axis.set_ylim(-70, 5)
    axis.axvline(1e6, color="grey", linewidth=0.5)
    axis.axvline(2.5e6, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Filter AC at the calibrated code (extracted cells)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "magnitude.png")


# CODE AND CUTOFF

def calibration_spread(run, crossings, out):
    rows = []
    for corner in CORNERS:
        rows.append((corner, spice.printed_figures(run / "spec" / "tune" / corner / "command.log")))
    for crossing in CROSSINGS:
        log = crossings / "tune" / "spec" / "tune" / crossing / "command.log"
        if log.exists():
            rows.append((crossing, spice.printed_figures(log)))
    figure, (codes, cutoffs) = plt.subplots(1, 2, figsize=(7.5, 3.6))
    names = [name for name, _ in rows]
    where = np.arange(len(rows))
    codes.plot(where, [found["code"] for _, found in rows], "o", label="loop")
    codes.plot(where, [found["ideal_code"] for _, found in rows], "x", label="nearest")
    codes.set_ylabel("code")
    codes.legend(fontsize=8)
    cutoffs.plot(where, [found["f3db_mhz"] for _, found in rows], "o")
    for limit in (0.93, 1.07):
        cutoffs.axhline(limit, color="red", linewidth=0.6)
    for limit in (0.96, 1.04):
        cutoffs.axhline(limit, color="orange", linewidth=0.6, linestyle="--")
    cutoffs.set_ylabel("cutoff after calibration (MHz)")
    for axis in (codes, cutoffs):
        axis.set_xticks(where, names, rotation=40, ha="right", fontsize=8)
        axis.grid(True, linewidth=0.3)
    figure.suptitle("Calibration over corners and crossings (tune bench)", fontsize=10)
    save(figure, out / "calibration_spread.png")


# CALIBRATION TRANSIENT

def sequence(run, out):
    path = run / "spec" / "tune" / "typ" / "calibrate_sequence.txt"
    time, (reset, ramp, _, strobe, done, *rest) = spice.read_table(path, 12)
    bits, (hold, reference) = rest[:5], rest[5:]
    vdd = float(np.max(reset))
    code = sum((np.asarray(level) > vdd / 2).astype(int) << bit for bit, level in enumerate(bits))
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(7.0, 5.0), sharex=True)
    upper.plot(time * 1e6, ramp, label="ramp")
    upper.plot(time * 1e6, reference, label="cref")
    upper.set_ylim(0, 0.7)
    upper.set_ylabel("V")
    upper.legend(fontsize=8, loc="upper right")
    middle.plot(time * 1e6, hold, label="hold")
    middle.plot(time * 1e6, strobe, label="strobe")
    middle.plot(time * 1e6, done, label="done")
    middle.plot(time * 1e6, reset, label="rst_n", linewidth=0.8)
    middle.set_ylabel("V")
    middle.legend(fontsize=8, loc="upper left")
    lower.step(time * 1e6, code, where="post")
    lower.set_ylabel("code")
    lower.set_xlabel("time (us)")
    for axis in (upper, middle, lower):
        axis.grid(True, linewidth=0.3)
    upper.set_title("Calibration of lpf_top at typ (tune bench)")
    save(figure, out / "calibration_sequence.png")


# MODEL AGAINST TRANSISTORS

def model_agreement(run, out):
    figure, (gain, error) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    for corner in CORNERS:
        data = np.loadtxt(run / "spec" / "model" / corner / "comparison.txt", ndmin=2)
        freq, transistor, modelled = data[:, 0], data[:, 1], data[:, 2]
        line, = gain.semilogx(freq, transistor, label=corner)
        gain.semilogx(freq, modelled, "--", color=line.get_color())
        error.semilogx(freq, modelled - transistor, color=line.get_color())
    gain.set_ylabel("gain (dB)")
    gain.set_title("Model (dashed) against the transistor filter's AC")
    gain.legend(fontsize=8)
    error.set_ylabel("model error (dB)")
    error.set_xlabel("frequency (Hz)")
    for axis in (gain, error):
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, out / "model_agreement.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="out folder of signoff run, e.g. build/signoff/filter")
    parser.add_argument("--crossings", type=Path, default=spice.ROOT / "build" / "crossings")
    parser.add_argument("--out", type=Path, default=spice.ROOT / "doc")
    arguments = parser.parse_args()
    magnitude(arguments.run, arguments.out)
    calibration_spread(arguments.run, arguments.crossings, arguments.out)
    sequence(arguments.run, arguments.out)
    model_agreement(arguments.run, arguments.out)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, KeyError) as failure:
        print(f"plots failed: {failure}", file=sys.stderr)
        sys.exit(1)
