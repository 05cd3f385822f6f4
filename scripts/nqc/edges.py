"""Edge timing and loop phase error from sampled waveforms."""

import math


class MeasurementError(Exception):
    pass


def read_columns(path, names):
    """Read an ngspice wrdata file (written with wr_singlescale) whose
    vectors are `names`, in order after the time column."""
    columns = {name: [] for name in names}
    time = []
    width = 1 + len(names)
    try:
        handle = open(path)
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {width}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise MeasurementError(f"{path}:{number}: {error}") from error
            if any(math.isnan(value) or math.isinf(value) for value in values):
                raise MeasurementError(f"{path}:{number}: not a finite number")
            time.append(values[0])
            for index, name in enumerate(names):
                columns[name].append(values[index + 1])
    if len(time) < 2:
        raise MeasurementError(f"{path}: no waveform")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError(f"{path}: time does not increase")
    return time, columns


def rising_edges(time, values, threshold):
    """Times where values cross threshold upwards, interpolated linearly."""
    edges = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            fraction = (threshold - before) / (after - before)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


def edge_errors(reference_edges, feedback_edges):
    """Feedback edge minus reference edge, pairing each reference edge
    with the nearest feedback edge. Positive means feedback lags."""
    if not reference_edges or not feedback_edges:
        raise MeasurementError("no edges to pair")
    errors = []
    for reference in reference_edges:
        nearest = min(feedback_edges, key=lambda edge: abs(edge - reference))
        errors.append(nearest - reference)
    return errors


def settled_figures(errors, window):
    """Peak-to-peak and mean magnitude of the last `window` errors."""
    if len(errors) < window:
        raise MeasurementError(f"{len(errors)} cycles, fewer than the window of {window}")
    tail = errors[-window:]
    return max(tail) - min(tail), abs(sum(tail) / window)


def mean_between(time, values, start, stop):
    """Time average of a sampled signal between start and stop (trapezoids)."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start} to {stop} is outside the waveform")
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]

        def at(moment):
            return values[index - 1] + (values[index] - values[index - 1]) * (moment - time[index - 1]) / span

        area += 0.5 * (at(left) + at(right)) * (right - left)
    return area / (stop - start)
