"""Reference spur, ripple and pump charge from the pump bench's waveforms."""

import bisect
import cmath
import math

from . import edges


class Record:
    """A sampled signal, linear between samples, with its running integral."""

    def __init__(self, time, values):
        if len(time) < 2 or len(time) != len(values):
            raise edges.MeasurementError("a record needs two or more samples, one value each")
        if any(later <= earlier for earlier, later in zip(time, time[1:])):
            raise edges.MeasurementError("the record's time does not increase")
        if not all(math.isfinite(value) for value in values):
            raise edges.MeasurementError("the record holds a value that is not finite")
        self.time = time
        self.values = values
        self.running = [0.0]
        for index in range(1, len(time)):
            self.running.append(self.running[-1] + 0.5 * (values[index] + values[index - 1]) * (time[index] - time[index - 1]))

    def covers(self, start, stop):
        return self.time[0] <= start and stop <= self.time[-1]

    def integral(self, moment):
        """Integral of the signal from the record's start, exact for the linear pieces."""
        if not self.time[0] <= moment <= self.time[-1]:
            raise edges.MeasurementError(f"{moment:.4e} s is outside the record")
        index = min(max(bisect.bisect_right(self.time, moment) - 1, 0), len(self.time) - 2)
        span = self.time[index + 1] - self.time[index]
        into = moment - self.time[index]
        slope = (self.values[index + 1] - self.values[index]) / span
        return self.running[index] + self.values[index] * into + 0.5 * slope * into * into

    def average(self, moment, width):
        """Mean over `width` centred on `moment`. A width of one ripple period
        removes that ripple and its harmonics."""
        if width <= 0:
            raise edges.MeasurementError("an average needs a positive width")
        return (self.integral(moment + width / 2) - self.integral(moment - width / 2)) / width


def boxcar_gain(frequency, width):
    """Gain of a moving average of `width` at `frequency`."""
    angle = math.pi * frequency * width
    return 1.0 if angle == 0 else math.sin(angle) / angle


def period_charges(current, starts, period, smoothing=0.0):
    """Charge of a current over one period from each start. With a smoothing
    width, the running charge is averaged over that width at both ends, so a
    ripple current of that period carries no charge into the figure."""
    running = Record(current.time, current.running) if smoothing > 0 else None
    charges = []
    for start in starts:
        stop = start + period
        if running is None:
            charges.append(current.integral(stop) - current.integral(start))
            continue
        if not current.covers(start - smoothing / 2, stop + smoothing / 2):
            raise edges.MeasurementError(f"the period from {start:.4e} s is not inside the record")
        charges.append(running.average(stop, smoothing) - running.average(start, smoothing))
    return charges


def ripple_periods(signal, start, period, count, points, smoothing):
    """`count` whole periods of a signal from `start`, each as `points`
    samples of its moving average over `smoothing` less its moving average
    over one period. The second average is constant for a ripple that repeats
    every period, and follows a drift or a slow settling, which it takes out."""
    if count < 1 or points < 8:
        raise edges.MeasurementError("the ripple needs one or more periods of eight or more points")
    stop = start + count * period
    reach = max(period, smoothing) / 2
    if not signal.covers(start - reach, stop + reach):
        raise edges.MeasurementError(
            f"{count} periods from {start:.4e} s are not inside the record ({signal.time[0]:.4e} to {signal.time[-1]:.4e} s)"
        )
    step = period / points
    return [[signal.average(moment, smoothing) - signal.average(moment, period)
             for moment in (start + number * period + index * step for index in range(points))]
            for number in range(count)]


def components(periods, harmonics, period, smoothing):
    """Complex amplitude of harmonics 1 to `harmonics` of the reference over
    the given periods (a list of equal sample lists), with the moving
    average's gain taken out."""
    if not periods or harmonics < 1:
        raise edges.MeasurementError("no periods or harmonics to analyse")
    points = len(periods[0])
    if any(len(samples) != points for samples in periods):
        raise edges.MeasurementError("the periods hold different numbers of samples")
    if 2 * harmonics >= points:
        raise edges.MeasurementError(f"{points} samples a period cannot resolve harmonic {harmonics}")
    result = []
    for harmonic in range(1, harmonics + 1):
        total = 0j
        for samples in periods:
            total += sum(value * cmath.exp(-2j * math.pi * harmonic * index / points)
                         for index, value in enumerate(samples))
        gain = boxcar_gain(harmonic / period, smoothing)
        result.append(2 * total / (points * len(periods)) / gain)
    return result


def repeat_change(periods, harmonics, period, smoothing):
    """Largest change of any harmonic's complex amplitude from one period to
    the next over the given periods."""
    if len(periods) < 2:
        raise edges.MeasurementError("a repeat needs two or more periods")
    each = [components([samples], harmonics, period, smoothing) for samples in periods]
    return max(abs(now - before) for earlier, later in zip(each, each[1:]) for before, now in zip(earlier, later))


def ripple_harmonics(signal, start, count, period, smoothing, harmonics, points):
    """Harmonics of the ripple over `count` periods from `start`, and the
    largest change of one from a period to the next."""
    periods = ripple_periods(signal, start, period, count, points, smoothing)
    return components(periods, harmonics, period, smoothing), repeat_change(periods, harmonics, period, smoothing)


def repeats(amplitudes, change, tolerance, floor):
    """Whether a ripple repeats: no harmonic moves by more than `tolerance`
    of the largest, or by more than `floor` volts where that is more."""
    if not amplitudes or not 0 < tolerance < 1 or floor <= 0:
        raise edges.MeasurementError("a repeat test needs amplitudes, a tolerance below 1 and a floor")
    return change <= max(tolerance * max(abs(value) for value in amplitudes), floor)


def spur_dbc(kvco, amplitude, harmonic, f_ref):
    """Sideband of a ripple of `amplitude` volts at harmonic `harmonic` of
    f_ref on a VCO of gain `kvco` Hz/V, narrowband FM."""
    if kvco <= 0 or harmonic < 1 or f_ref <= 0:
        raise edges.MeasurementError("a spur needs a positive gain, harmonic and reference")
    deviation = kvco * amplitude / (2 * harmonic * f_ref)
    if deviation <= 0:
        raise edges.MeasurementError("the ripple has no component at this harmonic")
    return 20 * math.log10(deviation)


def worst_spur(kvco, amplitudes, f_ref):
    """Highest spur over harmonics 1, 2 and so on, and its harmonic."""
    spurs = [(spur_dbc(kvco, abs(amplitude), index + 1, f_ref), index + 1)
             for index, amplitude in enumerate(amplitudes) if abs(amplitude) > 0]
    if not spurs:
        raise edges.MeasurementError("the ripple has no component at any harmonic")
    return max(spurs)


def tone_amplitude(signal, frequency, start, stop):
    """Amplitude of one tone over the whole cycles between start and stop,
    from the signal's linear pieces."""
    cycles = math.floor((stop - start) * frequency + 1e-9)
    if cycles < 1 or frequency <= 0:
        raise edges.MeasurementError("the window holds no whole cycle of the tone")
    stop = start + cycles / frequency
    if not signal.covers(start, stop):
        raise edges.MeasurementError(f"{start:.4e} to {stop:.4e} s is outside the record")
    omega = 2 * math.pi * frequency
    time, values = signal.time, signal.values
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    moments = [start] + time[first:last] + [stop]
    levels = [edges.value_at(time, values, start)] + values[first:last] + [edges.value_at(time, values, stop)]
    total = 0j
    for (t0, v0), (t1, v1) in zip(zip(moments, levels), zip(moments[1:], levels[1:])):
        span = t1 - t0
        if span <= 0:
            continue
        slope = (v1 - v0) / span
        e0, e1 = cmath.exp(-1j * omega * t0), cmath.exp(-1j * omega * t1)
        # exact integral of (v0 + slope (t - t0)) exp(-j omega t) over the piece
        total += (v0 * e0 - v1 * e1) / (1j * omega) + slope * (e1 - e0) / (omega * omega)
    return abs(2 * total / (stop - start))


def quiet_tone(signal, frequency, reference, period, after, before):
    """Largest amplitude of a tone between comparisons, from `after` past
    each reference edge to `before` the next."""
    if not reference:
        raise edges.MeasurementError("no reference edges for the quiet windows")
    return max(tone_amplitude(signal, frequency, edge + after, edge + period - before) for edge in reference)


def interpolate(points, offset):
    """Charge at an offset, along the line through the nearest pair of
    (offset, charge) points that brackets it, or else the two nearest."""
    ordered = sorted(set(points))
    if len(ordered) < 2 or len({x for x, _ in ordered}) < 2:
        raise edges.MeasurementError("an interpolation needs two points at different offsets")
    pairs = [(low, high) for low, high in zip(ordered, ordered[1:]) if low[0] <= offset <= high[0] and low[0] < high[0]]
    if pairs:
        (x0, y0), (x1, y1) = pairs[0]
    else:
        nearest = sorted(ordered, key=lambda point: abs(point[0] - offset))
        (x0, y0) = nearest[0]
        (x1, y1) = next(point for point in nearest[1:] if point[0] != x0)
    return y0 + (y1 - y0) * (offset - x0) / (x1 - x0)


def charge_slope(points, offset):
    """Charge a comparison per second of offset, along the line through the two
    points nearest `offset` at different offsets."""
    nearest = sorted(set(points), key=lambda point: abs(point[0] - offset))
    if len(nearest) < 2:
        raise edges.MeasurementError("a slope needs two points")
    (x0, y0) = nearest[0]
    others = [point for point in nearest[1:] if point[0] != x0]
    if not others:
        raise edges.MeasurementError("a slope needs two points at different offsets")
    (x1, y1) = others[0]
    slope = (y1 - y0) / (x1 - x0)
    if slope <= 0:
        raise edges.MeasurementError("the charge falls as the feedback edge lags, against the pump's sign")
    return slope


def zero_crossing(points):
    """Offset where the charge a comparison crosses zero, from (offset, charge)
    points: between the nearest pair that brackets zero, or along the line
    through the two points of least charge."""
    if len(points) < 2:
        raise edges.MeasurementError("a zero needs two or more points")
    ordered = sorted(points)
    brackets = [(low, high) for low, high in zip(ordered, ordered[1:]) if low[1] <= 0 <= high[1] or high[1] <= 0 <= low[1]]
    if brackets:
        (x0, y0), (x1, y1) = min(brackets, key=lambda pair: pair[1][0] - pair[0][0])
    else:
        (x0, y0), (x1, y1) = sorted(sorted(points, key=lambda point: abs(point[1]))[:2])
    if y1 == y0 or x1 == x0:
        raise edges.MeasurementError("the charge does not change with the offset")
    slope = (y1 - y0) / (x1 - x0)
    if slope <= 0:
        raise edges.MeasurementError("the charge falls as the feedback edge lags, against the pump's sign")
    return x0 - y0 / slope
