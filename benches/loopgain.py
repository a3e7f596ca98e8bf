#!/usr/bin/env python3
"""Phase and gain margin from the loop gain that a loop bench writes with wrdata."""

import math
import os
import sys


class MeasureError(Exception):
    pass


def read_loop(path):
    """Rows of (frequency, gain in dB, phase in degrees) from wrdata's columns f, dB, f, deg."""
    rows = []
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 4:
            raise MeasureError(f"{path}:{number}: expected 4 columns, found {len(words)}")
        try:
            freq, gain, freq_again, phase = map(float, words)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        if not all(map(math.isfinite, (freq, gain, phase))) or freq <= 0 or freq_again != freq:
            raise MeasureError(f"{path}:{number}: bad row")
        rows.append((freq, gain, phase))
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise MeasureError(f"{path}: frequencies do not rise")
    return rows


def _crossings(rows, column, level):
    """Points where a column crosses a level, interpolated in log frequency."""
    found = []
    for a, b in zip(rows, rows[1:]):
        ya, yb = a[column] - level, b[column] - level
        if ya == 0 or ya * yb < 0:
            share = ya / (ya - yb)
            freq = 10 ** (math.log10(a[0]) + share * (math.log10(b[0]) - math.log10(a[0])))
            found.append((freq, *(a[k] + share * (b[k] - a[k]) for k in (1, 2))))
    return found


def margins(rows):
    """Worst phase margin over every unity crossing, its frequency, and the gain margin."""
    if abs(rows[0][2]) > 45:
        raise MeasureError(f"phase at {rows[0][0]:g} Hz is {rows[0][2]:.0f} deg, so the loop is not negative feedback there")
    if rows[0][1] <= 0:
        raise MeasureError("loop gain is below 0 dB at the lowest frequency")
    unity = _crossings(rows, 1, 0.0)
    if not unity:
        raise MeasureError("the loop gain never crosses 0 dB")
    phase_margin, crossing = min((180 + phase, freq) for freq, _, phase in unity)
    inverted = _crossings(rows, 2, -180.0)
    gain_margin = min((-gain for _, gain, _ in inverted), default=math.inf)
    return phase_margin, crossing, gain_margin, len(unity)


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loop.txt")
    try:
        phase_margin, crossing, gain_margin, count = margins(read_loop(path))
    except MeasureError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    print(f"pm = {phase_margin:.2f}")
    print(f"f_cross_mhz = {crossing / 1e6:.4g}")
    print(f"unity_crossings = {count}")
    if math.isfinite(gain_margin):
        print(f"gain_margin_db = {gain_margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
