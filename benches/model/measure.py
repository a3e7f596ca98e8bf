"""Wake-up time of a recorded output, by the rule of the transistor wake-up bench."""

import math


def read_wave(path):
    """Rows of 'time value', in rising time."""
    times, values = [], []
    with open(path) as wave:
        for number, line in enumerate(wave, 1):
            fields = line.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 'time value', got {line.strip()!r}")
            time, value = float(fields[0]), float(fields[1])
            if not (math.isfinite(time) and math.isfinite(value)):
                raise ValueError(f"{path}:{number}: not a finite number")
            if times and time <= times[-1]:
                raise ValueError(f"{path}:{number}: time does not rise")
            times.append(time)
            values.append(value)
    if len(times) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    return times, values


def wake_time(times, values, t_enable, final_from, final_to, band=0.02):
    """Time from t_enable until the output last enters band (a fraction) around its final value.

    The final value is the time average over [final_from, final_to]. The entry is interpolated
    linearly between the samples on either side of it.
    """
    if not times[0] <= final_from < final_to <= times[-1]:
        raise ValueError("the final window lies outside the record")
    if not times[0] <= t_enable < final_from:
        raise ValueError("the enable time lies outside the record or after the final window")

    area = 0.0
    for k in range(1, len(times)):
        start, end = max(times[k - 1], final_from), min(times[k], final_to)
        if end > start:
            slope = (values[k] - values[k - 1]) / (times[k] - times[k - 1])
            middle = values[k - 1] + slope * ((start + end) / 2 - times[k - 1])
            area += middle * (end - start)
    final = area / (final_to - final_from)
    limit = band * abs(final)

    def distance(k):
        return abs(values[k] - final) - limit

    last_outside = None
    for k in range(len(times)):
        if times[k] > final_to:
            break
        if distance(k) > 0:
            last_outside = k
    if last_outside is None:
        raise ValueError("the output never lies outside the band: no wake-up to time")
    if last_outside + 1 >= len(times) or times[last_outside + 1] > final_to:
        raise ValueError("the output is still outside the band at the end of the final window")

    k = last_outside
    before, after = distance(k), distance(k + 1)
    entry = times[k] + (times[k + 1] - times[k]) * before / (before - after)
    if entry < t_enable:
        raise ValueError("the output settled before enable")
    return entry - t_enable


def wake_error(t_model, t_circuit):
    """Disagreement of the model's wake-up time with the circuit's, in percent of the circuit's."""
    if not (t_circuit > 0 and t_model > 0):
        raise ValueError("wake-up times must be positive")
    return 100.0 * abs(t_model - t_circuit) / t_circuit


def peak(times, values, start, stop):
    """Highest value in [start, stop], the window's ends interpolated."""
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError("the peak window lies outside the record")
    highest = None
    for k in range(len(times)):
        if start <= times[k] <= stop:
            highest = values[k] if highest is None else max(highest, values[k])
    for edge in (start, stop):
        k = next(k for k in range(1, len(times)) if times[k] >= edge)
        share = (edge - times[k - 1]) / (times[k] - times[k - 1])
        edge_value = values[k - 1] + share * (values[k] - values[k - 1])
        highest = edge_value if highest is None else max(highest, edge_value)
    return highest


def peak_error_mv(v_model, v_circuit):
    """Model peak less the circuit's, in mV."""
    if not (math.isfinite(v_model) and math.isfinite(v_circuit)):
        raise ValueError("peaks must be finite")
    return 1000.0 * (v_model - v_circuit)
