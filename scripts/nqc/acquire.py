"""The pump's first pulse and vctrl's excursion after hold and fb_rst fall."""

import bisect

from . import edges


def falling_edges(time, values, threshold):
    return edges.rising_edges(time, [-value for value in values], -threshold)


def high_intervals(time, values, threshold):
    """(start, stop) of each stretch above threshold. A stretch that is high
    at the first sample starts there, and one still high at the end has no
    stop (None)."""
    rises = edges.rising_edges(time, values, threshold)
    falls = falling_edges(time, values, threshold)
    if values[0] >= threshold:
        rises = [time[0]] + rises
    intervals = []
    for start in rises:
        stop = next((fall for fall in falls if fall > start), None)
        intervals.append((start, stop))
    return intervals


def release_moment(time, values, threshold):
    """The one falling crossing of a release pin, which must be high at the start."""
    if values[0] < threshold:
        raise edges.MeasurementError("the release pin is low at the start")
    falls = falling_edges(time, values, threshold)
    if len(falls) != 1:
        raise edges.MeasurementError(f"{len(falls)} falling edges on the release pin, expected 1")
    return falls[0]


def pulse_after(time, values, threshold, release, what):
    """Width of the first stretch above threshold that ends after release,
    counted from release where it began before, and whether it did."""
    for start, stop in high_intervals(time, values, threshold):
        if stop is None:
            raise edges.MeasurementError(f"{what} is still high at the end of the run")
        if stop > release:
            return stop - max(start, release), start <= release
    raise edges.MeasurementError(f"no {what} pulse after the release")


def first_pulse(time, up, dn, threshold, release):
    """Up and dn widths of the pump's first comparison after hold falls, and
    whether up was already high then (set by a reference edge while fb was
    held). A pump that is enabled with up high conducts from that moment."""
    up_width, pending = pulse_after(time, up, threshold, release, "up")
    dn_width, _ = pulse_after(time, dn, threshold, release, "dn")
    return up_width, dn_width, pending


def running_mean(time, values, window, moments):
    """Mean of a sampled signal over `window` centred on each moment, from
    its running integral (trapezoids)."""
    if window <= 0:
        raise edges.MeasurementError("the averaging window is empty")
    integral = [0.0]
    for index in range(1, len(time)):
        integral.append(integral[-1] + 0.5 * (values[index] + values[index - 1]) * (time[index] - time[index - 1]))

    def area(moment):
        index = bisect.bisect_right(time, moment)
        if index <= 0 or moment > time[-1]:
            raise edges.MeasurementError(f"{moment:.4e} s is outside the waveform")
        if index >= len(time):
            return integral[-1]
        before = time[index - 1]
        slope = (values[index] - values[index - 1]) / (time[index] - before)
        span = moment - before
        return integral[index - 1] + (values[index - 1] + 0.5 * slope * span) * span

    return [(area(moment + window / 2) - area(moment - window / 2)) / window for moment in moments]


def excursion(time, values, release, stop, window, step):
    """vctrl's level just before release and its largest excursion from it
    up to stop, signed, with the lowest and highest levels, all from its
    running mean over `window` (one ripple period)."""
    if not time[0] + 2 * window <= release < stop <= time[-1] - window / 2:
        raise edges.MeasurementError(f"release {release:.4e} s and stop {stop:.4e} s do not fit the waveform")
    before = running_mean(time, values, window, [release - window / 2])[0]
    count = int((stop - release) / step) + 1
    levels = running_mean(time, values, window, [release + index * step for index in range(count)])
    lowest, highest = min(levels), max(levels)
    largest = highest - before if highest - before >= before - lowest else lowest - before
    return before, largest, lowest, highest


def first_edge_after(found, moment, what):
    later = [edge for edge in found if edge > moment]
    if not later:
        raise edges.MeasurementError(f"no {what} edge after {moment:.4e} s")
    return later[0]
