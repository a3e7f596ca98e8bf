#!/usr/bin/env python3
"""Writes the datasheet's plots from the runs that `make plots` leaves in build/plots."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUNS = Path("build/plots")
OUT = Path("doc")


def columns(path, count):
    """wrdata's pairs of columns: the scale, then each vector."""
    rows = [list(map(float, line.split())) for line in path.read_text().split("\n") if line.strip()]
    if not rows or any(len(row) != 2 * count for row in rows):
        sys.exit(f"plots: {path} does not hold {count} vectors")
    return [row[0] for row in rows], [[row[2 * k + 1] for row in rows] for k in range(count)]


def wake():
    time, (vout, enable, good) = columns(RUNS / "wake/spec/wake/tt/wave.txt", 3)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot([t * 1e6 for t in time], vout, label="VOUT")
    axis.plot([t * 1e6 for t in time], enable, label="EN")
    axis.plot([t * 1e6 for t in time], good, label="PG")
    axis.set(xlabel="time (us)", ylabel="V", title="Wake-up, heavy range, 1 mA, 2 nF, tt (four blocks extracted)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="right")
    figure.tight_layout()
    figure.savefig(OUT / "wake_tt.png")


def load_step():
    time, (vout,) = columns(RUNS / "load_step/spec/load_step/tt/wave.txt", 1)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot([t * 1e6 for t in time], vout)
    axis.set(xlabel="time (us)", ylabel="VOUT (V)", xlim=(15, 50),
             title="Load step 0.5 to 10 mA and back, 100 ns edges, tt (four blocks extracted)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "load_step_tt.png")


def loop():
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    for load, label in (("0.0005", "0.5 mA"), ("0.003", "3 mA"), ("0.01", "10 mA")):
        freq, (magnitude, degrees) = columns(RUNS / f"loop_heavy/spec/loop_heavy/tt_iload_{load}/loop.txt", 2)
        gain.semilogx(freq, magnitude, label=label)
        phase.semilogx(freq, degrees, label=label)
    gain.set(ylabel="loop gain (dB)", title="Loop gain, heavy range, 2 nF, tt (four blocks extracted)", ylim=(-40, 110))
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)", ylim=(-270, 45))
    for axis in (gain, phase):
        axis.grid(True, which="both", alpha=0.3)
    gain.legend()
    figure.tight_layout()
    figure.savefig(OUT / "loop_heavy_tt.png")


if __name__ == "__main__":
    wake()
    load_step()
    loop()
