`timescale 1ns/1fs

// window comparators with hysteresis, crossings solved inside each vctrl segment
module nqc_vctrl_window_model (
  input  logic   wide,
  input  real    vc_low_set,
  input  real    vc_low_clear,
  input  real    vc_high_set,
  input  real    vc_high_clear,
  input  real    vc_low_set_wide,
  input  real    vc_low_clear_wide,
  input  real    vc_high_set_wide,
  input  real    vc_high_clear_wide,
  input  real    vseg_t0,
  input  real    vseg_y0,
  input  real    vseg_a1,
  input  real    vseg_a3,
  input  real    vseg_tau,
  input  integer vseg_count,
  output logic   vc_low,
  output logic   vc_high
);

  nqc_segment segment();

  initial begin
    vc_low = 1'b0;
    vc_high = 1'b0;
  end

  function automatic real now();
    now = $realtime * 1e-9;
  endfunction

  function automatic real low_threshold(input logic state);
    if (wide === 1'b1)
      low_threshold = state ? vc_low_clear_wide : vc_low_set_wide;
    else
      low_threshold = state ? vc_low_clear : vc_low_set;
  endfunction

  function automatic real high_threshold(input logic state);
    if (wide === 1'b1)
      high_threshold = state ? vc_high_clear_wide : vc_high_set_wide;
    else
      high_threshold = state ? vc_high_clear : vc_high_set;
  endfunction

  // state from vctrl now, then the time of the next change, or -1
  function automatic real update();
    real vctrl, span, low_level, high_level, a3, horizon, travel, low_span, high_span;
    span = now() - vseg_t0;
    vctrl = segment.value(vseg_y0, vseg_a1, 0.0, vseg_a3, vseg_tau, span);
    if (!vc_low && vctrl <= low_threshold(1'b0))
      vc_low = 1'b1;
    else if (vc_low && vctrl >= low_threshold(1'b1))
      vc_low = 1'b0;
    if (!vc_high && vctrl >= high_threshold(1'b0))
      vc_high = 1'b1;
    else if (vc_high && vctrl <= high_threshold(1'b1))
      vc_high = 1'b0;

    update = -1.0;
    if (vseg_a1 == 0.0 && vseg_a3 == 0.0)
      return update;
    a3 = vseg_tau > 0.0 ? vseg_a3 * $exp(-span / vseg_tau) : 0.0;
    horizon = segment.reach(vseg_a1, a3, vseg_tau);
    update = horizon < 1e-3 ? now() + horizon : -1.0;

    // thresholds beyond the segment's travel need no search
    low_level = low_threshold(vc_low);
    high_level = high_threshold(vc_high);
    travel = (vseg_a1 > 0.0 ? vseg_a1 : -vseg_a1) * horizon
             + (a3 > 0.0 ? a3 : -a3) * (horizon < vseg_tau ? horizon / vseg_tau : 1.0);
    if ((vctrl - low_level > travel || low_level - vctrl > travel)
        && (vctrl - high_level > travel || high_level - vctrl > travel))
      return update;

    low_span = segment.level_crossing(vctrl, vseg_a1, a3, vseg_tau, low_level, horizon);
    high_span = segment.level_crossing(vctrl, vseg_a1, a3, vseg_tau, high_level, horizon);
    if (low_span > 0.0)
      update = now() + low_span;
    if (high_span > 0.0 && (update < 0.0 || now() + high_span < update))
      update = now() + high_span;
  endfunction

  initial forever begin
    real wake;
    wake = vseg_count > 0 ? update() : -1.0;
    if (wake >= 0.0) begin
      fork
        #((wake - now() > 1e-15 ? wake - now() : 1e-15) * 1e9);
        @(vseg_count, wide);
      join_any
      disable fork;
    end else
      @(vseg_count, wide);
  end

  always @(vc_low, vc_high) begin
    assert (^{vc_low, vc_high} !== 1'bx) else $error("window: output unknown");
    assert (vc_low_set < vc_low_clear && vc_high_clear < vc_high_set
            && vc_low_set_wide < vc_low_clear_wide && vc_high_clear_wide < vc_high_set_wide)
      else $error("window: thresholds without hysteresis");
  end

endmodule
