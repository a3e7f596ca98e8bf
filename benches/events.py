#!/usr/bin/env python3
"""Output peak and power-good faults of a supply-event bench, from the columns its deck writes."""

import math
import os
import sys

# PG WINDOW
# The comparator's trips with their allowances (93 % less 0.28 %, 105.3 % plus 0.3 %) of the set
# output, and the time that the 8-tick filter and the synchronizer may keep PG up after the output
# has left the window.
WINDOW_LOW = 0.927
WINDOW_HIGH = 1.056
FILTER_TIME = 1.25e-6


class MeasureError(Exception):
    pass


def read_events(path):
    """Rows of (time, vout, pg as a share of VDD18, set output) from wrdata's six columns."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 6:
            raise MeasureError(f"{path}:{number}: expected 6 columns, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        if not all(map(math.isfinite, values)) or values[0] != values[2] or values[0] != values[4]:
            raise MeasureError(f"{path}:{number}: bad row")
        rows.append((values[0], values[1], values[3], values[5]))
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    if any(b[0] < a[0] for a, b in zip(rows, rows[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return rows


def peak(rows, start=0.0):
    """Highest output from start on."""
    values = [vout for time, vout, _, _ in rows if time >= start]
    if not values:
        raise MeasureError(f"no point after {start:g} s")
    return max(values)


def pg_faults(rows, start=0.0):
    """Times that PG rose with the output outside its window, plus stretches in which PG stayed
    up while the output had been outside the window for longer than the filter allows."""
    faults = 0
    outside_since = None
    stretch_counted = False
    pg_was_high = None
    for time, vout, pg, vset in rows:
        if time < start:
            continue
        if vset <= 0:
            outside = True
        else:
            outside = not (WINDOW_LOW * vset <= vout <= WINDOW_HIGH * vset)
        pg_high = pg > 0.5
        if outside:
            if outside_since is None:
                outside_since = time
                stretch_counted = False
        else:
            outside_since = None
        if pg_high and not pg_was_high and pg_was_high is not None and outside:
            faults += 1
            stretch_counted = True
        elif pg_high and outside and not stretch_counted and time - outside_since > FILTER_TIME:
            faults += 1
            stretch_counted = True
        pg_was_high = pg_high
    return faults


def main(argv):
    if len(argv) != 3:
        print("usage: events.py PREFIX START_SECONDS", file=sys.stderr)
        return 2
    prefix = argv[1]
    try:
        start = float(argv[2])
        folder = os.environ["SIGNOFF_DIR"]
    except (ValueError, KeyError):
        print("events: a start time and SIGNOFF_DIR are needed", file=sys.stderr)
        return 2
    try:
        rows = read_events(os.path.join(folder, "events.txt"))
        print(f"{prefix}_peak = {peak(rows, start):.4f}")
        print(f"{prefix}_pg = {pg_faults(rows, start)}")
    except MeasureError as error:
        print(f"events: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
