`timescale 1ns/1fs

// injection-locked divider pair, sin(theta) = (f_inj/2 - f_free) / range, where range is
// div_lock_low below the free-running frequency and div_lock_high above it, and theta is
// the lag of the output's second harmonic against the injection, in radians of the
// injection, so the output lags by theta / 2 of its own radians
module nqc_divider_pair_model (
  input  logic       enable,
  input  logic [9:0] trim_i,
  input  logic [9:0] trim_q,
  input  real        div_f_free,
  input  real        div_coarse_step,
  input  real        div_fine_step,
  input  real        div_lock_low,
  input  real        div_lock_high,
  input  real        q_leads,
  input  real        vseg_t0,
  input  real        vseg_y0,
  input  real        vseg_a1,
  input  real        vseg_a2,
  input  real        vseg_a3,
  input  real        vseg_tau,
  input  integer     vseg_count,
  output real        seg_t0,
  output real        seg_y0,
  output real        seg_a1,
  output real        seg_a2,
  output real        seg_a3,
  output real        seg_tau,
  output integer     seg_count,
  output real        theta_i,
  output real        theta_q,
  output real        spacing,
  output logic       locked_i,
  output logic       locked_q
);

  localparam real PI = 3.14159265358979323846;

  nqc_segment segment();

  integer published = 0;

  // divider Q's phase, held as its own segment
  real q_t0 = 0.0;
  real q_y0 = 0.0;
  real q_a1 = 0.0;
  real q_a2 = 0.0;
  real q_a3 = 0.0;
  real i_shift = 0.0;
  logic was_active = 1'b0;

  initial begin
    seg_count = 0;
    seg_t0 = 0.0;
    seg_y0 = 0.0;
    seg_a1 = 0.0;
    seg_a2 = 0.0;
    seg_a3 = 0.0;
    seg_tau = 0.0;
    theta_i = 0.0;
    theta_q = 0.0;
    spacing = 90.0;
    locked_i = 1'b0;
    locked_q = 1'b0;
  end

  function automatic real free_frequency(input logic [9:0] trim);
    free_frequency = div_f_free - div_coarse_step * ($itor(trim[9:6]) - 8.0)
                     - div_fine_step * ($itor(trim[5:0]) - 32.0);
  endfunction

  // the phase slope is clipped at the edge of the locking range, where it diverges
  function automatic real cosine_squared(input real sine);
    cosine_squared = 1.0 - sine * sine;
    if (cosine_squared < 1e-4)
      cosine_squared = 1e-4;
  endfunction

  // the circuit holds lock further on one side than the other
  function automatic real side_range(input real offset);
    side_range = offset < 0.0 ? div_lock_low : div_lock_high;
  endfunction

  function automatic real wrap(input real cycles);
    wrap = cycles - $floor(cycles);
  endfunction

  always @(vseg_count, trim_i, trim_q, enable, q_leads) if (vseg_count > 0) begin
    real start, span, vco_phase, vco_rate, vco_a1, vco_a3, injection;
    real detune_i, detune_q, gain_i, gain_q, phase_i, phase_q, locked_phase, next_spacing;
    logic was_locked_i, was_locked_q, active;

    start = $realtime * 1e-9;
    phase_i = segment.value(seg_y0, seg_a1, seg_a2, seg_a3, seg_tau, start - seg_t0);
    phase_q = segment.value(q_y0, q_a1, q_a2, q_a3, seg_tau, start - q_t0);

    // vco segment moved to this instant
    span = start - vseg_t0;
    vco_phase = segment.value(vseg_y0, vseg_a1, vseg_a2, vseg_a3, vseg_tau, span);
    vco_rate = segment.rate(vseg_a1, vseg_a2, vseg_a3, vseg_tau, span);
    vco_a1 = segment.shifted_a1(vseg_a1, vseg_a2, span);
    vco_a3 = segment.shifted_a3(vseg_a3, vseg_tau, span);
    injection = vco_rate;

    active = enable === 1'b1 && injection > 0.0 && ^{trim_i, trim_q} !== 1'bx;
    was_locked_i = locked_i;
    was_locked_q = locked_q;
    detune_i = (0.5 * injection - free_frequency(trim_i)) / side_range(0.5 * injection - free_frequency(trim_i));
    detune_q = (0.5 * injection - free_frequency(trim_q)) / side_range(0.5 * injection - free_frequency(trim_q));
    locked_i = active && detune_i >= -1.0 && detune_i <= 1.0;
    locked_q = active && detune_q >= -1.0 && detune_q <= 1.0;

    seg_t0 = start;
    seg_tau = vseg_tau;
    q_t0 = start;

    // divider i, the one the feedback divider counts
    if (locked_i) begin
      theta_i = $asin(detune_i);
      gain_i = 1.0 / (2.0 * side_range(detune_i) * $sqrt(cosine_squared(detune_i)));
      locked_phase = 0.5 * vco_phase - theta_i / (4.0 * PI);
      // on acquiring lock the half cycle nearest the free-running phase is taken
      if (!was_locked_i)
        i_shift = $floor(2.0 * (phase_i - locked_phase) + 0.5) / 2.0;
      seg_y0 = locked_phase + i_shift;
      seg_a1 = 0.5 * vco_a1 - gain_i * vseg_a2 / (2.0 * PI);
      seg_a2 = 0.5 * vseg_a2;
      seg_a3 = vseg_tau > 0.0 ? 0.5 * vco_a3 + gain_i * vco_a3 / (4.0 * PI * vseg_tau) : 0.0;
    end else begin
      theta_i = 0.0;
      seg_y0 = phase_i;
      seg_a1 = active ? free_frequency(trim_i) : 0.0;
      seg_a2 = 0.0;
      seg_a3 = 0.0;
    end

    // divider q, a quarter cycle after i, in the half-cycle state q_leads gives
    if (locked_q) begin
      theta_q = $asin(detune_q);
      gain_q = 1.0 / (2.0 * side_range(detune_q) * $sqrt(cosine_squared(detune_q)));
      q_y0 = 0.5 * vco_phase - theta_q / (4.0 * PI) - 0.25 - 0.5 * (q_leads > 0.5 ? 1.0 : 0.0);
      q_a1 = 0.5 * vco_a1 - gain_q * vseg_a2 / (2.0 * PI);
      q_a2 = 0.5 * vseg_a2;
      q_a3 = vseg_tau > 0.0 ? 0.5 * vco_a3 + gain_q * vco_a3 / (4.0 * PI * vseg_tau) : 0.0;
    end else begin
      theta_q = 0.0;
      q_y0 = phase_q;
      q_a1 = active ? free_frequency(trim_q) : 0.0;
      q_a2 = 0.0;
      q_a3 = 0.0;
    end

    // I-to-Q rising-edge spacing at the divider outputs, degrees. It moves by
    // microdegrees with every pump pulse, far below a trim step, so smaller
    // changes are held back to save events downstream.
    next_spacing = 360.0 * wrap(seg_y0 - q_y0);
    if (next_spacing - spacing > 1e-4 || spacing - next_spacing > 1e-4)
      spacing = next_spacing;
    // every update gets its own count, so that none is lost within a time step
    published = published + 1;
    seg_count <= published;

    // once for each time a divider leaves its locking range or starts outside it
    if (active) begin
      assert (locked_i || (was_active && !was_locked_i))
        else $error("divider I out of lock: detuning %g of the locking range", detune_i);
      assert (locked_q || (was_active && !was_locked_q))
        else $error("divider Q out of lock: detuning %g of the locking range", detune_q);
      assert (div_lock_low > 0.0 && div_lock_high > 0.0 && div_coarse_step > 0.0 && div_fine_step > 0.0)
        else $error("divider: locking range and trim steps must be positive");
    end
    assert (enable !== 1'b1 || ^{trim_i, trim_q} !== 1'bx)
      else $error("divider: trim code unknown");
    was_active = active;
  end

endmodule
