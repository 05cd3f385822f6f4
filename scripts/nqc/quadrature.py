"""Quadrature, duty and trim of the four output clocks."""

import math

from . import edges

CODES = 64
OUTPUTS = ("ck_i", "ck_q", "ck_ib", "ck_qb")


def falling_edges(time, values, threshold):
    return edges.rising_edges(time, [-value for value in values], -threshold)


def window_edges(found, start, stop):
    return [edge for edge in found if start <= edge <= stop]


def outside(found, keep_out):
    """The edges that lie in none of the (start, stop) intervals of keep_out."""
    return [edge for edge in found if not any(start <= edge <= stop for start, stop in keep_out)]


def duty(time, values, threshold, start, stop, keep_out=()):
    """High time over period between start and stop, in percent: each rising
    edge paired with the next falling edge, over whole periods. A cycle whose
    rising or falling edge lies in one of the keep_out intervals is left out."""
    rising = window_edges(edges.rising_edges(time, values, threshold), start, stop)
    falling = window_edges(falling_edges(time, values, threshold), start, stop)
    if len(rising) < 3:
        raise edges.MeasurementError(f"too few edges between {start:.4e} and {stop:.4e} s for a duty cycle")
    period = 1 / edges.train_frequency(rising)
    kept = set(outside(rising + falling, keep_out))
    highs = []
    for edge in rising[:-1]:
        later = [fall for fall in falling if fall > edge]
        if later and later[0] - edge < period and edge in kept and later[0] in kept:
            highs.append(later[0] - edge)
    if len(highs) < 2:
        raise edges.MeasurementError(f"too few edges between {start:.4e} and {stop:.4e} s for a duty cycle")
    value = 100 * sum(highs) / len(highs) / period
    if not 0 < value < 100:
        raise edges.MeasurementError(f"duty cycle {value:.2f}% is not a clock's")
    return value


def spacing_deg(reference, later, start, stop, keep_out=()):
    """Mean delay from each rising edge of `reference` to the next one of
    `later`, in degrees of the reference's own period. A pair with an edge in
    one of the keep_out intervals is left out."""
    found = window_edges(reference, start, stop)
    if len(found) < 3:
        raise edges.MeasurementError(f"{len(found)} reference edges between {start:.4e} and {stop:.4e} s")
    period = 1 / edges.train_frequency(found)
    delays = []
    for edge in found:
        after = [moment for moment in later if moment > edge]
        if after and after[0] - edge < period and len(outside([edge, after[0]], keep_out)) == 2:
            delays.append((after[0] - edge) / period)
    if len(delays) < 2:
        raise edges.MeasurementError("too few edge pairs for a spacing")
    # unwrapped about the first, so a spacing near 0 or 360 degrees averages properly
    first = delays[0]
    unwrapped = [first + ((value - first + 0.5) % 1.0) - 0.5 for value in delays]
    return (360 * sum(unwrapped) / len(unwrapped)) % 360


def spacings(rising, start, stop, keep_out=()):
    """The four rising-edge spacings in order I to Q, Q to Ibar, Ibar to Qbar
    and Qbar to I, from the rising edges of each output."""
    missing = [name for name in OUTPUTS if name not in rising]
    if missing:
        raise edges.MeasurementError(f"no edges for {', '.join(missing)}")
    chain = ("ck_i", "ck_q", "ck_ib", "ck_qb", "ck_i")
    return [spacing_deg(rising[first], rising[second], start, stop, keep_out)
            for first, second in zip(chain, chain[1:])]


def largest_error(values, target=90.0):
    """The value furthest from target, as a magnitude."""
    if not values:
        raise edges.MeasurementError("no values to pick the worst from")
    if any(not math.isfinite(value) for value in values):
        raise edges.MeasurementError("a spacing is not a finite number")
    return max(abs(value - target) for value in values)


def quadrature_error(spacing_list):
    """The larger of |I to Q - 90| and |Ibar to Qbar - 90|."""
    if len(spacing_list) != 4:
        raise edges.MeasurementError(f"{len(spacing_list)} spacings, expected 4")
    return largest_error([spacing_list[0], spacing_list[2]])


def order(spacing_list):
    """0 where Q lags I by about 90 degrees, 1 where it leads (about 270)."""
    value = spacing_list[0]
    if abs(value - 90) < 45:
        return 0
    if abs(value - 270) < 45:
        return 1
    raise edges.MeasurementError(f"I-to-Q spacing {value:.1f} degrees is near neither 90 nor 270")


def mean_over_periods(time, values, clock_edges, start, stop):
    """Mean of a signal over the whole clock periods that lie between start and stop."""
    found = window_edges(clock_edges, start, stop)
    if len(found) < 3:
        raise edges.MeasurementError(f"fewer than two whole periods between {start:.4e} and {stop:.4e} s")
    return edges.mean_between(time, values, found[0], found[-1])


def pass_null(codes, readings, threshold, sense):
    """Fine code at which one chop state's decision changes: the reading
    less the comparator's threshold, signed by the decision's sense, must
    fall as the code rises."""
    if sense not in (1, -1):
        raise edges.MeasurementError(f"a decision's sense is +1 or -1, not {sense}")
    return null_code(codes, [sense * (value - threshold) for value in readings])


def rebuilt_signals(means, half_difference):
    """Each chop state's signal at each code, as the two states' mean at that
    code plus (chop 0) or minus (chop 1) one half-difference. The mean holds
    the error, and the half-difference the offsets that the rotation turns
    against it."""
    if not means or any(not math.isfinite(value) for value in list(means) + [half_difference]):
        raise edges.MeasurementError("a chop state's signal is missing or not a finite number")
    return [[value + half_difference for value in means], [value - half_difference for value in means]]


def null_code(codes, readings, level=0.0):
    """Fine code at which the detector's reading equals `level`, piecewise
    linear through the readings, extended along the outer segments. The
    reading must fall as the code rises (ck_i later)."""
    if len(codes) != len(readings) or len(codes) < 2:
        raise edges.MeasurementError("the null needs two or more codes, each with a reading")
    if any(not math.isfinite(value) for value in list(codes) + list(readings)):
        raise edges.MeasurementError("a reading is not a finite number")
    pairs = sorted(zip(codes, readings))
    if any(later[0] == earlier[0] for earlier, later in zip(pairs, pairs[1:])):
        raise edges.MeasurementError("two readings at one code")
    if any(later[1] >= earlier[1] for earlier, later in zip(pairs, pairs[1:])):
        listed = ", ".join(f"{code}: {value * 1e3:.2f} mV" for code, value in pairs)
        raise edges.MeasurementError(f"the detector's reading does not fall as the code rises ({listed})")
    segments = list(zip(pairs, pairs[1:]))
    chosen = segments[0] if level > pairs[0][1] else segments[-1]
    for (low_code, low_value), (high_code, high_value) in segments:
        if high_value <= level <= low_value:
            chosen = ((low_code, low_value), (high_code, high_value))
            break
    (low_code, low_value), (high_code, high_value) = chosen
    return low_code + (level - low_value) * (high_code - low_code) / (high_value - low_value)


def local_slope(codes, values, at):
    """Slope of values against code on the segment of the sorted codes that holds `at`."""
    pairs = sorted(zip(codes, values))
    if len(pairs) < 2:
        raise edges.MeasurementError("a slope needs two codes")
    segments = list(zip(pairs, pairs[1:]))
    chosen = segments[0] if at < pairs[0][0] else segments[-1]
    for low, high in segments:
        if low[0] <= at <= high[0]:
            chosen = (low, high)
            break
    (low_code, low_value), (high_code, high_value) = chosen
    return (high_value - low_value) / (high_code - low_code)


def sar(raise_at):
    """One pass of the logic's SAR on a 6-bit code: bits 5 to 0 from code 32,
    a trial bit kept where the decision at the trial code is raise."""
    code = 0
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        if raise_at(trial):
            code = trial
    return code


def trim_with(raise_chop0, raise_chop1):
    """The logic's two chopped SAR passes, the rounded mean of their end
    codes and the final decision in both chop states, for decisions given as
    functions of the code (True for raise)."""
    end0, end1 = sar(raise_chop0), sar(raise_chop1)
    code = (end0 + end1 + 1) // 2
    up0, up1 = raise_chop0(code), raise_chop1(code)
    if up0 and up1:
        code += 1
    elif not up0 and not up1:
        code -= 1
    return end0, end1, min(max(code, 0), CODES - 1)


def reading_at(codes, readings, code):
    """The detector's reading at a code, piecewise linear through the
    readings and extended along the outer segments."""
    pairs = sorted(zip(codes, readings))
    if len(pairs) < 2 or any(later[0] == earlier[0] for earlier, later in zip(pairs, pairs[1:])):
        raise edges.MeasurementError("the reading needs two or more distinct codes")
    segments = list(zip(pairs, pairs[1:]))
    chosen = segments[0] if code < pairs[0][0] else segments[-1]
    for low, high in segments:
        if low[0] <= code <= high[0]:
            chosen = (low, high)
            break
    (low_code, low_value), (high_code, high_value) = chosen
    return low_value + (code - low_code) * (high_value - low_value) / (high_code - low_code)


def comparator_decision(decisions, chop, level):
    """Raise (True) or lower as the comparator decided with `chop` at the
    nearest level it was tried at, from (difference, chop, qerr) records."""
    tried = [(abs(difference - level), qerr ^ chop) for difference, state, qerr in decisions if state == chop]
    if not tried:
        raise edges.MeasurementError(f"no comparator decision with chop {chop}")
    return bool(min(tried)[1])


def comparator_sense(decisions, chop):
    """+1 where the raise decision with `chop` is taken above the crossing
    (it follows the difference), -1 where it is taken below it."""
    found = sorted((difference, qerr ^ chop) for difference, state, qerr in decisions if state == chop)
    if len(found) < 2:
        raise edges.MeasurementError(f"fewer than two comparator decisions with chop {chop}")
    if found[0][1] == found[-1][1]:
        raise edges.MeasurementError(f"the comparator decided the same at both ends of the levels with chop {chop}")
    return 1 if found[-1][1] else -1


def comparator_crossings(decisions, chop):
    """Levels, halfway between tried levels, where the raise decision with
    `chop` changes as the difference rises. A sound comparator has exactly one."""
    found = sorted((difference, qerr ^ chop) for difference, state, qerr in decisions if state == chop)
    if len(found) < 2:
        raise edges.MeasurementError(f"fewer than two comparator decisions with chop {chop}")
    return [0.5 * (a[0] + b[0]) for a, b in zip(found, found[1:]) if a[1] != b[1]]


def detuning_pct(free_frequency, vco_frequency):
    """Free-running divider frequency against half the VCO's, in percent."""
    if free_frequency <= 0 or vco_frequency <= 0:
        raise edges.MeasurementError("frequencies must be positive")
    return 100 * (2 * free_frequency / vco_frequency - 1)


def period_means(time, values, clock_edges, start, stop):
    """Mean of a signal over each clock period between start and stop, with the period's centre."""
    found = window_edges(clock_edges, start, stop)
    if len(found) < 3:
        raise edges.MeasurementError(f"fewer than two whole periods between {start:.4e} and {stop:.4e} s")
    moments = [0.5 * (a + b) for a, b in zip(found, found[1:])]
    means = [edges.mean_between(time, values, a, b) for a, b in zip(found, found[1:])]
    return moments, means


def cycle_spacings(reference, later, start, stop, keep_out=()):
    """Delay from each rising edge of `reference` in the window to the next
    one of `later`, in degrees of the window's mean period, with the
    reference edge's time. A pair with an edge in one of the keep_out
    intervals is left out."""
    found = window_edges(reference, start, stop)
    if len(found) < 3:
        raise edges.MeasurementError(f"{len(found)} reference edges between {start:.4e} and {stop:.4e} s")
    period = 1 / edges.train_frequency(found)
    moments, values = [], []
    for edge in found:
        after = [moment for moment in later if moment > edge]
        if after and after[0] - edge < period and len(outside([edge, after[0]], keep_out)) == 2:
            moments.append(edge)
            values.append(360 * (after[0] - edge) / period)
    if len(values) < 3:
        raise edges.MeasurementError("too few edge pairs for a spacing")
    first = values[0]
    return moments, [first + ((value - first + 180) % 360) - 180 for value in values]


def exponential_fit(moments, values, start, tau):
    """Least-squares final value, amplitude and residual of v + a exp(-(t - start) / tau)."""
    if len(moments) != len(values) or len(values) < 3:
        raise edges.MeasurementError("an exponential fit needs three or more points")
    shape = [math.exp(-(moment - start) / tau) for moment in moments]
    count = len(values)
    mean_shape = sum(shape) / count
    mean_value = sum(values) / count
    spread = sum((x - mean_shape) ** 2 for x in shape)
    amplitude = 0.0 if spread < 1e-30 else sum(
        (x - mean_shape) * (y - mean_value) for x, y in zip(shape, values)) / spread
    final = mean_value - amplitude * mean_shape
    residual = sum((final + amplitude * x - y) ** 2 for x, y in zip(shape, values))
    return final, amplitude, residual


def settled_together(series, start, shortest=0.3e-9, longest=20e-9, timing=None):
    """Final values of several records that settle with one time constant
    after `start`, each record given as (moments, values). The time constant
    minimises the sum of the residuals of the records listed in `timing` (all
    of them where it is None), each record's weighted by the inverse of the
    least residual it reaches alone, so a flat, noisy record cannot pull it.
    A record of three or four points fits some time constant almost exactly
    and would take the choice over, so such records are left out of `timing`
    and take the time constant that the longer records give. Returns the
    finals, the time constant and, for each record, the correction still to
    come after its last point."""
    if not series:
        raise edges.MeasurementError("no records to fit")
    for moments, values in series:
        if len(values) < 3 or len(moments) != len(values):
            raise edges.MeasurementError("an exponential fit needs three or more points")
        if any(not math.isfinite(value) for value in values):
            raise edges.MeasurementError("a record holds a value that is not finite")
    chosen = list(range(len(series))) if timing is None else list(timing)
    if not chosen or any(not 0 <= index < len(series) for index in chosen) or len(set(chosen)) != len(chosen):
        raise edges.MeasurementError(f"the records that set the time constant, {chosen}, are not among the {len(series)} given")
    grid = []
    tau = shortest
    while tau <= longest * 1.0001:
        grid.append((tau, [exponential_fit(moments, values, start, tau) for moments, values in series]))
        tau *= 1.05
    weights = {}
    for index in chosen:
        moments, values = series[index]
        least = min(fits[index][2] for _, fits in grid)
        spread = max(values) - min(values)
        weights[index] = 1 / (least + 1e-6 * len(values) * spread ** 2 + 1e-30)
    tau, fits = min(grid, key=lambda entry: sum(weight * entry[1][index][2] for index, weight in weights.items()))
    remaining = [abs(fit[1]) * math.exp(-(moments[-1] - start) / tau) for fit, (moments, _) in zip(fits, series)]
    return [fit[0] for fit in fits], tau, remaining


def second_code(centre, reading, step=16):
    """The second code, `step` from the centre towards the null: a positive
    reading means the null lies at a higher code."""
    if not math.isfinite(reading):
        raise edges.MeasurementError("the reading is not a finite number")
    return centre + step if reading > 0 else centre - step


def third_code(codes, readings, least_gap=3):
    """The third code, at the null that the first two readings give, held
    inside the code range and at least `least_gap` codes from both. A null
    near one of the two codes moves `least_gap` past it on the null's side,
    so that the three codes still bracket it; the midpoint of the two where
    that is not possible."""
    if len(codes) != 2 or len(readings) != 2 or codes[0] == codes[1]:
        raise edges.MeasurementError("the third code needs two codes with readings")
    slope = (readings[1] - readings[0]) / (codes[1] - codes[0])
    if slope >= 0:
        raise edges.MeasurementError("the detector's reading does not fall as the code rises")
    estimate = codes[0] - readings[0] / slope
    code = min(max(int(round(estimate)), 0), CODES - 1)
    if min(abs(code - value) for value in codes) >= least_gap:
        return code
    nearest = min(codes, key=lambda value: abs(estimate - value))
    code = nearest + least_gap if estimate >= nearest else nearest - least_gap
    if 0 <= code < CODES and min(abs(code - value) for value in codes) >= least_gap:
        return code
    return (codes[0] + codes[1]) // 2


def toggles(time, values, threshold):
    """Moments at which a logic signal crosses threshold either way."""
    return sorted(edges.rising_edges(time, values, threshold) + falling_edges(time, values, threshold))


def chopped_period_means(time, values, clock_edges, chop, threshold, start, stop, guard):
    """Means of a signal over whole clock periods between start and stop,
    sorted by the chop state that each lay in, as {state: (moments, means)}.
    The periods are laid back to back from `guard` after each toggle of chop,
    since the latches take up to half a period to follow the rotated inputs,
    and none holds a toggle."""
    found = window_edges(clock_edges, start, stop)
    if len(found) < 3:
        raise edges.MeasurementError(f"fewer than two whole periods between {start:.4e} and {stop:.4e} s")
    period = 1 / edges.train_frequency(found)
    flips = toggles(time, chop, threshold)
    bounds = [start] + [moment for moment in flips if start < moment < stop] + [stop]
    records = {0: ([], []), 1: ([], [])}
    for early, late in zip(bounds, bounds[1:]):
        recent = [moment for moment in flips if moment <= early]
        if recent:
            early = max(early, recent[-1] + guard)
        count = int((late - early) / period + 1e-9)
        if count < 1:
            continue
        state = int(edges.value_at(time, chop, 0.5 * (early + late)) > threshold)
        for index in range(count):
            first = early + index * period
            records[state][0].append(first + 0.5 * period)
            records[state][1].append(edges.mean_between(time, values, first, first + period))
    for state, (_, means) in records.items():
        if len(means) < 2:
            raise edges.MeasurementError(
                f"{len(means)} whole periods with chop {state} between {start:.4e} and {stop:.4e} s")
    return records


def rail_step(needed, low, high):
    """The logic's band step where vctrl would rail: -1 (a lower code, a
    faster VCO) where the vctrl needed lies above the window, +1 below it and
    0 inside it."""
    if not math.isfinite(needed):
        raise edges.MeasurementError("the vctrl needed is not a finite number")
    if needed > high:
        return -1
    if needed < low:
        return 1
    return 0


def next_band(band, needed, low, high, bands=16):
    """The band after one rail step, clamped at 0 and bands - 1; a step that
    the clamp stops fails, since the loop cannot reach the target there."""
    step = rail_step(needed, low, high)
    if step == 0:
        return band
    moved = min(max(band + step, 0), bands - 1)
    if moved == band:
        raise edges.MeasurementError(f"band {band} is at its limit and needs vctrl {needed:.3f} V")
    return moved


def first_pull(duty_now, target, per_point):
    """The first current pushed into ck_i for `target` duty, from the duty
    without a push and the corner's gain in amperes a point."""
    if any(not math.isfinite(value) for value in (duty_now, target, per_point)):
        raise edges.MeasurementError("a duty or the gain is not a finite number")
    if per_point <= 0:
        raise edges.MeasurementError(f"the gain of the push must be positive, not {per_point}")
    return (target - duty_now) * per_point


def next_pull(pulls, duties, target):
    """The next current pushed into ck_i for `target` duty, on the secant
    through the last two (pull, duty) points."""
    if len(pulls) != len(duties) or len(pulls) < 2:
        raise edges.MeasurementError("the pull needs two or more (pull, duty) points")
    if any(not math.isfinite(value) for value in list(pulls[-2:]) + list(duties[-2:]) + [target]):
        raise edges.MeasurementError("a pull or duty is not a finite number")
    (first_pull, first_duty), (last_pull, last_duty) = zip(pulls[-2:], duties[-2:])
    if last_duty == first_duty or last_pull == first_pull:
        raise edges.MeasurementError("the duty did not move with the pull")
    return last_pull + (target - last_duty) * (last_pull - first_pull) / (last_duty - first_duty)


def edge_errors_deg(spacing_list):
    """Signed I-to-Q and Ibar-to-Qbar rising-edge errors against 90 degrees."""
    if len(spacing_list) != 4:
        raise edges.MeasurementError(f"{len(spacing_list)} spacings, expected 4")
    return spacing_list[0] - 90.0, spacing_list[2] - 90.0


def differential_swing(time, positive, negative, start, stop):
    """Peak-to-peak of positive minus negative between start and stop."""
    inside = [a - b for moment, a, b in zip(time, positive, negative) if start <= moment <= stop]
    if len(inside) < 2:
        raise edges.MeasurementError(f"no samples between {start:.4e} and {stop:.4e} s for a swing")
    return max(inside) - min(inside)
