`timescale 1ns/1fs

// y(s) = y0 + a1*s + a2*s^2 + a3*(1 - exp(-s/tau)), s seconds after the segment starts
module nqc_segment;

  function automatic real value(input real y0, input real a1, input real a2,
                                input real a3, input real tau, input real span);
    value = y0 + a1 * span + a2 * span * span;
    if (tau > 0.0 && a3 != 0.0)
      value = value + a3 * (1.0 - $exp(-span / tau));
  endfunction

  function automatic real rate(input real a1, input real a2, input real a3,
                               input real tau, input real span);
    rate = a1 + 2.0 * a2 * span;
    if (tau > 0.0 && a3 != 0.0)
      rate = rate + a3 / tau * $exp(-span / tau);
  endfunction

  // moving the origin by span keeps a2 and tau
  function automatic real shifted_a1(input real a1, input real a2, input real span);
    shifted_a1 = a1 + 2.0 * a2 * span;
  endfunction

  function automatic real shifted_a3(input real a3, input real tau, input real span);
    if (tau > 0.0 && a3 != 0.0)
      shifted_a3 = a3 * $exp(-span / tau);
    else
      shifted_a3 = 0.0;
  endfunction

  // root on a monotonic piece, Newton steps kept inside the bracket
  function automatic real root(input real y0, input real a1, input real a3, input real tau,
                               input real level, input real low, input real high);
    real guess, error, slope, side, previous;
    side = value(y0, a1, 0.0, a3, tau, low) - level;
    guess = 0.5 * (low + high);
    for (int step = 0; step < 100 && high - low > 1e-16; step++) begin
      error = value(y0, a1, 0.0, a3, tau, guess) - level;
      if (error * side > 0.0)
        low = guess;
      else
        high = guess;
      slope = rate(a1, 0.0, a3, tau, guess);
      previous = guess;
      guess = slope != 0.0 ? guess - error / slope : low;
      if (guess <= low || guess >= high)
        guess = 0.5 * (low + high);
      if (guess - previous < 1e-17 && previous - guess < 1e-17) begin
        high = guess;
        break;
      end
    end
    root = high;
  endfunction

  // A segment without a ramp is searched to its end, any other over about 0.1 V of
  // travel at its starting rate. Searching further would find the far end of every
  // pump pulse, which the next PFD edge ends long before.
  function automatic real reach(input real a1, input real a3, input real tau);
    real speed;
    if (a1 == 0.0)
      return 1e-3;
    speed = (a1 > 0.0 ? a1 : -a1) + (tau > 0.0 ? (a3 > 0.0 ? a3 : -a3) / tau : 0.0);
    reach = 0.1 / speed;
    if (reach > 64e-9)
      reach = 64e-9;
    if (reach < 10e-12)
      reach = 10e-12;
  endfunction

  // Earliest span in (0, horizon] at which a segment with a2 = 0 meets level, or -1.
  // Such a segment has at most one extremum, so it is searched on two monotonic pieces.
  function automatic real level_crossing(input real y0, input real a1, input real a3,
                                         input real tau, input real level, input real horizon);
    real split, start, first, middle, last, ratio, travel;

    // out of reach, the common case, decided without an exponential
    travel = (a1 > 0.0 ? a1 : -a1) * horizon + (a3 > 0.0 ? a3 : -a3)
             * (tau > 0.0 && horizon < tau ? horizon / tau : 1.0);
    if (y0 - level > travel || level - y0 > travel)
      return -1.0;

    split = horizon;
    if (tau > 0.0 && a3 != 0.0 && a1 != 0.0) begin
      ratio = -a1 * tau / a3;
      if (ratio > 0.0 && ratio < 1.0)
        split = -tau * $ln(ratio);
      if (split > horizon)
        split = horizon;
    end

    // an exact touch at the start does not count as a crossing
    start = 0.0;
    first = y0 - level;
    if (first == 0.0) begin
      start = 1e-15;
      first = value(y0, a1, 0.0, a3, tau, start) - level;
    end

    level_crossing = -1.0;
    middle = value(y0, a1, 0.0, a3, tau, split) - level;
    if (first * middle <= 0.0 && first != 0.0)
      level_crossing = root(y0, a1, a3, tau, level, start, split);
    else if (split < horizon) begin
      last = value(y0, a1, 0.0, a3, tau, horizon) - level;
      if (middle * last <= 0.0 && middle != 0.0)
        level_crossing = root(y0, a1, a3, tau, level, split, horizon);
    end
  endfunction

  // Span at which a rising segment (a phase) reaches target, or -1 if it does not move.
  // Newton steps inside a bracket that shrinks by bisection where Newton leaves it.
  function automatic real rising_crossing(input real y0, input real a1, input real a2,
                                          input real a3, input real tau, input real target);
    real low, high, guess, previous, error, slope;
    if (y0 >= target)
      return 0.0;
    slope = rate(a1, a2, a3, tau, 0.0);
    if (slope <= 0.0)
      return -1.0;

    low = 0.0;
    high = (target - y0) / slope;
    while (value(y0, a1, a2, a3, tau, high) < target) begin
      low = high;
      high = 2.0 * high;
      if (high > 1e-3)
        return -1.0;
    end

    guess = high;
    for (int step = 0; step < 100; step++) begin
      error = value(y0, a1, a2, a3, tau, guess) - target;
      if (error >= 0.0)
        high = guess;
      else
        low = guess;
      if (high - low < 1e-17 || error == 0.0)
        break;
      slope = rate(a1, a2, a3, tau, guess);
      previous = guess;
      if (slope > 0.0)
        guess = guess - error / slope;
      if (!(slope > 0.0) || guess <= low || guess >= high)
        guess = 0.5 * (low + high);
      if (guess - previous < 1e-18 && previous - guess < 1e-18) begin
        high = guess;
        break;
      end
    end
    rising_crossing = high;
  endfunction

endmodule
