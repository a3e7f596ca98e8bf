#!/usr/bin/env python3
"""Writes the datasheet's plots from the runs that `make plots` leaves in build/plots."""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUNS = Path("build/plots")
OUT = Path("doc")

# 10 pt titles, so that the longest fits in 600 px
plt.rcParams["axes.titlesize"] = "medium"


def columns(path, count):
    """wrdata's pairs of columns: the scale, then each vector."""
    try:
        rows = [list(map(float, line.split())) for line in path.read_text().split("\n") if line.strip()]
    except OSError as error:
        sys.exit(f"plots: cannot read {path} ({error.strerror})")
    except ValueError:
        sys.exit(f"plots: {path} holds a line that is not numbers")
    if not rows or any(len(row) != 2 * count or not all(map(math.isfinite, row)) for row in rows):
        sys.exit(f"plots: {path} does not hold {count} vectors")
    return [row[0] for row in rows], [[row[2 * k + 1] for row in rows] for k in range(count)]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name)
    plt.close(figure)


def wake():
    time, (vout, enable, good) = columns(RUNS / "wake/spec/wake/tt/wave.txt", 3)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot([t * 1e6 for t in time], vout, label="VOUT")
    axis.plot([t * 1e6 for t in time], enable, label="EN")
    axis.plot([t * 1e6 for t in time], good, label="PG")
    axis.set(xlabel="time (us)", ylabel="V", title="Wake-up, heavy range, 1 mA, 2 nF, tt (four blocks extracted)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="right")
    save(figure, "wake_tt.png")


def load_step():
    time, (vout,) = columns(RUNS / "load_step/spec/load_step/tt/wave.txt", 1)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot([t * 1e6 for t in time], vout)
    axis.set(xlabel="time (us)", ylabel="VOUT (V)", xlim=(15, 50),
             title="Load step 0.5 to 10 mA and back, 100 ns edges, tt (four blocks extracted)")
    axis.grid(True, alpha=0.3)
    save(figure, "load_step_tt.png")


def loop(bench, loads, title, name):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    for load, label in loads:
        freq, (magnitude, degrees) = columns(RUNS / f"{bench}/spec/{bench}/tt_iload_{load}/loop.txt", 2)
        gain.semilogx(freq, magnitude, label=label)
        phase.semilogx(freq, degrees, label=label)
    gain.set(ylabel="loop gain (dB)", title=title, ylim=(-40, 110))
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)", ylim=(-270, 45))
    for axis in (gain, phase):
        axis.grid(True, which="both", alpha=0.3)
    gain.legend()
    save(figure, name)


def loop_heavy():
    loads = (("0.0005", "0.5 mA"), ("0.003", "3 mA"), ("0.01", "10 mA"))
    loop("loop_heavy", loads, "Loop gain, heavy range, 2 nF, tt (four blocks extracted)", "loop_heavy_tt.png")


def loop_light():
    loads = (("1e-05", "10 uA"), ("0.0001", "100 uA"), ("0.001", "1 mA"))
    loop("loop_light", loads, "Loop gain, light range, 2 nF, tt (four blocks extracted)", "loop_light_tt.png")


def line():
    time, (vin, light, heavy) = columns(RUNS / "line/spec/line/tt/wave.txt", 3)
    micro = [t * 1e6 for t in time]
    figure, (supply, output) = plt.subplots(2, 1, figsize=(6, 3.6), dpi=100, sharex=True,
                                            gridspec_kw={"height_ratios": (1, 2)})
    supply.plot(micro, vin, color="C2")
    supply.set(ylabel="VIN (V)", ylim=(3.7, 5.8),
               title="Line step 4 to 5.5 V in 10 us and back, 2 nF, tt (four blocks extracted)")
    output.plot(micro, light, label="VOUT, light, 100 uA")
    output.plot(micro, heavy, label="VOUT, heavy, 3 mA")
    output.set(xlabel="time (us)", ylabel="VOUT (V)", xlim=(20, 110), ylim=(3.27, 3.325))
    for axis in (supply, output):
        axis.grid(True, alpha=0.3)
    output.legend(loc="upper right", ncol=2)
    save(figure, "line_tt.png")


def psrr():
    freq, (rejection,) = columns(RUNS / "psrr/spec/psrr/tt/psrr.txt", 1)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.semilogx(freq, rejection)
    axis.set(xlabel="frequency (Hz)", ylabel="PSRR (dB)", ylim=(0, None),
             title="PSRR from VIN, heavy range, 3 mA, 2 nF, tt (four blocks extracted)")
    axis.grid(True, which="both", alpha=0.3)
    save(figure, "psrr_tt.png")


def dropout():
    _, (vin, vout) = columns(RUNS / "dropout/spec/dropout/ss_cold/wave.txt", 2)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(vin, vout)
    axis.set(xlabel="VIN (V)", ylabel="VOUT (V)",
             title="Dropout, heavy range, 10 mA, VIN falling, ss_cold (four blocks extracted)")
    axis.grid(True, alpha=0.3)
    save(figure, "dropout_ss_cold.png")


if __name__ == "__main__":
    wake()
    load_step()
    loop_heavy()
    loop_light()
    line()
    psrr()
    dropout()
