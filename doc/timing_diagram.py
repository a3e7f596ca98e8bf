#!/usr/bin/env python3
import bisect
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TRACE = Path("build/timing/trace.txt")
OUT = Path("doc/timing.png")
NAMES = ["time", "EN", "RANGE", "bias_en", "boost", "range_hi", "gate_en", "seg_en", "preload", "pgcmp", "PG",
         "VOUT", "ILOAD"]
BITS = ["EN", "RANGE", "bias_en", "boost", "range_hi", "gate_en", "seg_en", "preload", "pgcmp", "PG"]
TICK = 125e-9  # s, 8 MHz sequencer clock

plt.rcParams["axes.titlesize"] = "medium"


def fail(message):
    sys.exit(f"timing_diagram: {message}")


# TRACE
def read_trace(path):
    try:
        lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    except OSError as error:
        fail(f"cannot read {path} ({error.strerror})")
    if not lines or lines[0] != NAMES:
        fail(f"{path} does not begin with the header line: {' '.join(NAMES)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in fields]
        except ValueError:
            fail(f"{path} line {number} is not numbers")
        if len(row) != len(NAMES) or not all(map(math.isfinite, row)):
            fail(f"{path} line {number} does not hold {len(NAMES)} finite numbers")
        rows.append(row)
    if len(rows) < 2:
        fail(f"{path} holds no samples")
    trace = {name: [row[k] for row in rows] for k, name in enumerate(NAMES)}

    if any(later <= earlier for earlier, later in zip(trace["time"], trace["time"][1:])):
        fail(f"{path} has time running backwards")
    for name in BITS:
        allowed = range(32) if name == "seg_en" else (0, 1)
        if any(value not in allowed for value in trace[name]):
            fail(f"{path} has a {name} value out of range")
    trace["segments"] = [bin(int(value)).count("1") for value in trace["seg_en"]]
    return trace


# PHASES
def first(trace, condition, after, what):
    for index, time in enumerate(trace["time"]):
        if time >= after and index > 0 and condition(index):
            return time
    fail(f"the trace has no {what} after {after * 1e6:.3f} us")


def phases(trace):
    def rises(name):
        return lambda k: trace[name][k - 1] == 0 and trace[name][k] == 1

    def falls(name):
        return lambda k: trace[name][k - 1] == 1 and trace[name][k] == 0

    def segments_reach(count):
        return lambda k: trace["segments"][k - 1] < count and trace["segments"][k] == count

    enable = first(trace, rises("EN"), 0.0, "EN rise")
    ramp = first(trace, rises("gate_en"), enable, "gate_en rise")
    segments = first(trace, lambda k: trace["segments"][k] == 2, ramp, "second segment")

    # The sequencer leaves Segments on the edge after seg4 joins
    boost = first(trace, segments_reach(5), segments, "fifth segment") + TICK

    settle = first(trace, falls("boost"), boost, "boost fall")
    to_light = first(trace, lambda k: trace["segments"][k] < trace["segments"][k - 1], settle, "segment leaving")
    on_light = first(trace, falls("range_hi"), to_light, "range_hi fall")
    to_heavy = first(trace, rises("range_hi"), on_light, "range_hi rise")
    on_heavy = first(trace, segments_reach(5), to_heavy, "fifth segment of the hand-over")
    off = first(trace, falls("EN"), on_heavy, "EN fall")
    starts = [0.0, enable, ramp, segments, boost, settle, to_light, on_light, to_heavy, on_heavy, off]
    labels = ["Off", "Bias", "Ramp", "Segments", "Boost", "Settle", "To light", "On", "To heavy", "On", "Off"]
    ends = starts[1:] + [trace["time"][-1]]
    return list(zip(labels, starts, ends))


# DRAWING
def draw(trace, spans):
    micro = [t * 1e6 for t in trace["time"]]
    figure, (strip, digital, vout, zoom) = plt.subplots(
        4, 1, figsize=(8, 6), dpi=100, sharex=True, gridspec_kw={"height_ratios": (1.3, 5.0, 1.4, 1.4)})

    # Phase bars, three rows, so that the short wake-up steps keep their labels apart
    for index, (label, start, end) in enumerate(spans):
        row = 2 - index % 3
        strip.plot([start * 1e6, end * 1e6], [row, row], color="0.55", linewidth=3, solid_capstyle="butt")
        strip.text((start + end) / 2 * 1e6, row + 0.12, label, ha="center", va="bottom", fontsize=7)
    strip.set_ylim(-0.2, 2.7)
    strip.axis("off")
    strip.set_title("Light wake-up, hand-over to heavy, EN low: real-number model, typical parameters, VIN 5 V")

    # Digital rows, drawn from the bottom up; the segment count takes a double row
    base, ticks, names = 0.0, [], []
    for name in reversed(BITS):
        if name == "seg_en":
            level = [count / 5 * 1.6 for count in trace["segments"]]
            height = 2.0
            for label, start, end in spans:
                if label == "On":
                    middle = bisect.bisect_left(trace["time"], (start + end) / 2)
                    digital.text(micro[middle], base + level[middle] + 0.08, str(trace["segments"][middle]),
                                 fontsize=7, ha="center", va="bottom")
        else:
            level = [value * 0.7 for value in trace[name]]
            height = 1.0
        color = "C1" if name in ("EN", "RANGE") else "C0"
        digital.step(micro, [base + value for value in level], where="post", color=color, linewidth=1)
        digital.fill_between(micro, base, [base + value for value in level], step="post", color=color,
                             alpha=0.15, linewidth=0)
        ticks.append(base + (0.8 if name == "seg_en" else 0.35))
        names.append("seg_en, count" if name == "seg_en" else name)
        base += height
    digital.set_yticks(ticks, names, fontsize=8)
    digital.tick_params(axis="y", length=0)
    digital.set_ylim(-0.2, base)
    for side in ("top", "right", "left"):
        digital.spines[side].set_visible(False)

    # Output, whole swing and near 3.3 V
    vout.plot(micro, trace["VOUT"], color="C2", linewidth=1)
    vout.set(ylabel="VOUT (V)", ylim=(-0.2, 3.6), yticks=(0, 1, 2, 3))
    zoom.plot(micro, trace["VOUT"], color="C2", linewidth=1)
    zoom.set(ylabel="VOUT (V)", ylim=(3.21, 3.33), xlabel="time (us)", xlim=(0, micro[-1]))
    to_heavy = next(start for label, start, _ in spans if label == "To heavy")
    step = first(trace, lambda k: trace["ILOAD"][k - 1] < 1e-3 <= trace["ILOAD"][k], to_heavy, "load step")
    index = trace["time"].index(step)
    before, after = trace["ILOAD"][index - 1] * 1e3, trace["ILOAD"][index] * 1e3
    zoom.text(step * 1e6 + 0.25, 3.225, f"ILOAD {before:.1f} to {after:.0f} mA", fontsize=7, va="center")
    for axis in (vout, zoom):
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=8)
        axis.yaxis.label.set_size(8)
    zoom.xaxis.label.set_size(8)

    for _, start, _ in spans[1:]:
        for axis in (digital, vout, zoom):
            axis.axvline(start * 1e6, color="0.75", linewidth=0.6, zorder=0)

    figure.tight_layout(h_pad=0.3)
    figure.savefig(OUT)
    plt.close(figure)


if __name__ == "__main__":
    trace = read_trace(TRACE)
    draw(trace, phases(trace))
    print(f"timing_diagram: wrote {OUT}")
