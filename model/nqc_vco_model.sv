`timescale 1ns/1fs

// f = vco_f_band8 - vco_band_step*(band - 8) + kvco*(vctrl - vco_v0), phase in vco cycles.
// The gain term stops at vco_tune_low and vco_tune_high, where the varactor saturates.
module nqc_vco_model (
  input  logic       enable,
  input  logic [3:0] band,
  input  real        kvco,
  input  real        vco_v0,
  input  real        vco_f_band8,
  input  real        vco_band_step,
  input  real        vco_tune_low,
  input  real        vco_tune_high,
  input  real        vseg_t0,
  input  real        vseg_y0,
  input  real        vseg_a1,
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
  output real        frequency
);

  nqc_segment segment();

  integer published = 0;
  real band_frequency;
  real wake = -1.0;
  logic saturated = 1'b0;
  logic reported = 1'b0;

  initial begin
    seg_count = 0;
    seg_t0 = 0.0;
    seg_y0 = 0.0;
    seg_a1 = 0.0;
    seg_a2 = 0.0;
    seg_a3 = 0.0;
    seg_tau = 0.0;
    frequency = 0.0;
  end

  function automatic real now();
    now = $realtime * 1e-9;
  endfunction

  function automatic real saturation_low();
    saturation_low = vco_v0 + vco_tune_low / kvco;
  endfunction

  function automatic real saturation_high();
    saturation_high = vco_v0 + vco_tune_high / kvco;
  endfunction

  function automatic real vctrl_at(input real moment);
    vctrl_at = segment.value(vseg_y0, vseg_a1, 0.0, vseg_a3, vseg_tau, moment - vseg_t0);
  endfunction

  function automatic logic beyond(input real level);
    beyond = level < saturation_low() || level > saturation_high();
  endfunction

  // next crossing of a saturation point inside the vctrl segment, or a recheck at the
  // end of the search horizon
  task automatic plan();
    real start, vctrl_now, vctrl_a3, horizon, low_span, high_span;
    start = now();
    vctrl_now = vctrl_at(start);
    vctrl_a3 = segment.shifted_a3(vseg_a3, vseg_tau, start - vseg_t0);
    wake = -1.0;
    if (vseg_a1 != 0.0 || vctrl_a3 != 0.0) begin
      horizon = segment.reach(vseg_a1, vctrl_a3, vseg_tau);
      low_span = segment.level_crossing(vctrl_now, vseg_a1, vctrl_a3, vseg_tau, saturation_low(), horizon);
      high_span = segment.level_crossing(vctrl_now, vseg_a1, vctrl_a3, vseg_tau, saturation_high(), horizon);
      if (low_span > 0.0)
        wake = start + low_span;
      if (high_span > 0.0 && (wake < 0.0 || start + high_span < wake))
        wake = start + high_span;
      if (wake < 0.0 && horizon < 1e-3)
        wake = start + horizon;
    end
  endtask

  task automatic update();
    real start, phase, span, vctrl_now, vctrl_a3, vctrl_soon, limit;
    start = now();
    phase = segment.value(seg_y0, seg_a1, seg_a2, seg_a3, seg_tau, start - seg_t0);

    // vctrl segment moved to this instant; the side of a saturation point is taken
    // 0.1 ps on, so that a wake exactly on a crossing sees where vctrl goes
    span = start - vseg_t0;
    vctrl_now = segment.value(vseg_y0, vseg_a1, 0.0, vseg_a3, vseg_tau, span);
    vctrl_a3 = segment.shifted_a3(vseg_a3, vseg_tau, span);
    vctrl_soon = vctrl_at(start + 1e-13);
    saturated = beyond(vctrl_soon);

    band_frequency = vco_f_band8 - vco_band_step * ($itor(band) - 8.0);
    seg_t0 = start;
    seg_y0 = phase;
    seg_tau = vseg_tau;
    if (enable === 1'b1 && ^(band) !== 1'bx) begin
      if (saturated) begin
        limit = vctrl_soon < saturation_low() ? vco_tune_low : vco_tune_high;
        seg_a1 = band_frequency + limit;
        seg_a2 = 0.0;
        seg_a3 = 0.0;
        frequency = band_frequency + limit;
      end else begin
        seg_a1 = band_frequency + kvco * (vctrl_now + vctrl_a3 - vco_v0);
        seg_a2 = 0.5 * kvco * vseg_a1;
        seg_a3 = -kvco * vctrl_a3 * vseg_tau;
        frequency = band_frequency + kvco * (vctrl_now - vco_v0);
      end
    end else begin
      seg_a1 = 0.0;
      seg_a2 = 0.0;
      seg_a3 = 0.0;
      frequency = 0.0;
    end
    // every update gets its own count, so that none is lost within a time step
    published = published + 1;
    seg_count <= published;

    plan();

    // once for each time vctrl leaves the tuning range while the vco runs
    if (enable === 1'b1) begin
      assert (^(band) !== 1'bx) else $error("vco: band code unknown");
      assert (kvco > 0.0 && vco_band_step > 0.0 && vco_tune_low < 0.0 && vco_tune_high > 0.0)
        else $error("vco: kvco and vco_band_step must be positive, vco_tune_low negative and vco_tune_high positive");
      if (saturated && !reported)
        $error("vco: vctrl %g V beyond the varactor's tuning range, %g to %g V", vctrl_soon,
               saturation_low(), saturation_high());
    end
    reported = enable === 1'b1 && saturated;
  endtask

  // a timed wake publishes only where vctrl passes a saturation point
  initial forever begin
    logic timed;
    timed = 1'b0;
    if (wake >= 0.0) begin
      fork
        begin
          #((wake - now() > 1e-15 ? wake - now() : 1e-15) * 1e9);
          timed = 1'b1;
        end
        @(vseg_count, band, enable);
      join_any
      disable fork;
    end else
      @(vseg_count, band, enable);
    if (vseg_count > 0) begin
      if (timed && beyond(vctrl_at(now() + 1e-13)) == saturated)
        plan();
      else
        update();
    end
  end

endmodule
