"""Edge timing and loop phase error from sampled waveforms."""

import bisect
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


def train_frequency(found, what="edges"):
    """Mean frequency of a train of edge times, by a least-squares fit of
    edge time against edge number."""
    if len(found) < 3:
        raise MeasurementError(f"{len(found)} {what}, too few for a frequency")
    count = len(found)
    middle = (count - 1) / 2
    mean_time = sum(found) / count
    slope = sum((index - middle) * (edge - mean_time) for index, edge in enumerate(found))
    slope /= sum((index - middle) ** 2 for index in range(count))
    return 1 / slope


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

    def at(index, moment):
        span = time[index] - time[index - 1]
        return values[index - 1] + (values[index] - values[index - 1]) * (moment - time[index - 1]) / span

    first = max(1, bisect.bisect_right(time, start))
    last = min(len(time) - 1, bisect.bisect_left(time, stop))
    area = 0.0
    for index in range(first, last + 1):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        area += 0.5 * (at(index, left) + at(index, right)) * (right - left)
    return area / (stop - start)


def value_at(time, values, moment):
    """Linear interpolation of a sampled signal at one moment."""
    if not time[0] <= moment <= time[-1]:
        raise MeasurementError(f"{moment:.4e} s is outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    return values[low] + (values[high] - values[low]) * (moment - time[low]) / span


def cycle_count(crossings, start, stop):
    """Cycles between two moments, fractional at both ends, from a
    signal's rising crossings."""
    if stop <= start:
        raise MeasurementError("the count window is empty")
    if len(crossings) < 2 or start < crossings[0] or stop > crossings[-1]:
        raise MeasurementError("the count window is not covered by crossings")

    def index(moment):
        for number in range(len(crossings) - 1):
            if crossings[number] <= moment <= crossings[number + 1]:
                return number + (moment - crossings[number]) / (crossings[number + 1] - crossings[number])
        raise MeasurementError(f"no crossing pair around {moment:.4e} s")

    return index(stop) - index(start)


def line_at(time, values, start, stop, moment, period):
    """Least-squares line through the means of a signal over whole periods of
    its ripple between two moments, evaluated at another moment. The means
    remove the ripple, and the line carries a slow drift across a gap."""
    count = int((stop - start) / period + 1e-6)
    if count < 3 or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"fewer than three ripple periods between {start:.4e} and {stop:.4e} s")
    middles = [start + (index + 0.5) * period for index in range(count)]
    means = [mean_between(time, values, middle - period / 2, middle + period / 2) for middle in middles]
    mean_time = sum(middles) / count
    mean_value = sum(means) / count
    spread = sum((middle - mean_time) ** 2 for middle in middles)
    slope = sum((middle - mean_time) * (value - mean_value) for middle, value in zip(middles, means)) / spread
    return mean_value + slope * (moment - mean_time)


def step_response(errors, steps, least_spread):
    """Slope and zero of a least-squares line of per-pair vctrl steps against
    the pairs' errors: the pump's gain and the error at which its charge
    balances."""
    if len(errors) != len(steps) or len(errors) < 3:
        raise MeasurementError("need at least three pairs, each with a step")
    if max(errors) - min(errors) < least_spread:
        raise MeasurementError(f"errors span {max(errors) - min(errors):.3e} s, too little for a slope")
    count = len(errors)
    mean_error = sum(errors) / count
    mean_step = sum(steps) / count
    spread = sum((error - mean_error) ** 2 for error in errors)
    slope = sum((error - mean_error) * (step - mean_step) for error, step in zip(errors, steps)) / spread
    if slope == 0:
        raise MeasurementError("the steps do not follow the errors")
    return slope, mean_error - mean_step / slope
