`timescale 1ns/1fs

// divide-by-16 from ck_i, one toggle every 8 cycles of its phase
module nqc_feedback_divider_model (
  input  logic   rst,
  input  real    fb_delay,
  input  real    seg_t0,
  input  real    seg_y0,
  input  real    seg_a1,
  input  real    seg_a2,
  input  real    seg_a3,
  input  real    seg_tau,
  input  integer seg_count,
  output logic   fb
);

  nqc_segment segment();

  // rst to fb through the masking nor (tspc bench, 0.065 to 0.090 ns over the corners)
  localparam real RELEASE_DELAY = 80e-12;

  real target = 0.0;
  real pinned = -1.0;
  logic started = 1'b0;
  logic held = 1'b0;
  logic level = 1'b0;
  event replan;

  initial fb = 1'b0;

  function automatic real now();
    now = $realtime * 1e-9;
  endfunction

  function automatic real phase_now();
    phase_now = segment.value(seg_y0, seg_a1, seg_a2, seg_a3, seg_tau, now() - seg_t0);
  endfunction

  function automatic real next_toggle();
    real span;
    if (pinned >= 0.0)
      return pinned;
    span = segment.rising_crossing(seg_y0, seg_a1, seg_a2, seg_a3, seg_tau, target);
    next_toggle = span < 0.0 ? -1.0 : seg_t0 + span;
  endfunction

  // Places the next rising edge of fb at edge_time, whatever the ck_i phase, and
  // counts on from the ck_i phase fb_delay before it. A phase-step bench uses this
  // to start from a measured edge pair.
  task automatic first_edge(input real edge_time);
    pinned = edge_time - fb_delay;
    level = 1'b0;
    started = 1'b1;
    -> replan;
  endtask

  // Reset masks fb low with the count two input cycles past its terminal state. Release
  // raises fb at once, which ends the up pulse that ref edges during reset leave in the
  // pfd, and the count's first rising edge follows on the 15th rising edge of ck_i, so
  // that it lands near the next ref edge despite the feedback path's delay.
  always @(rst) begin
    if (rst === 1'b1 && !held) begin
      held = 1'b1;
      level = 1'b0;
      pinned = -1.0;
      fb <= #(fb_delay * 1e9) 1'b0;
      -> replan;
    end else if (rst !== 1'b1 && held) begin
      held = 1'b0;
      level = 1'b1;
      fb <= #(RELEASE_DELAY * 1e9) 1'b1;
      if (seg_count > 0) begin
        target = $floor(phase_now()) + 7.0;
        started = 1'b1;
      end else
        started = 1'b0;
      -> replan;
    end
  end

  task automatic toggle();
    level = ~level;
    fb <= #(fb_delay * 1e9) level;
    if (pinned >= 0.0)
      target = phase_now() + 8.0;
    else
      target = target + 8.0;
    pinned = -1.0;
  endtask

  initial forever begin
    real wake;
    if (!started && !held && seg_count > 0 && seg_a1 > 0.0) begin
      target = phase_now() + 8.0;
      started = 1'b1;
    end
    wake = started && !held ? next_toggle() : -1.0;
    if (wake >= 0.0) begin
      fork
        #((wake > now() ? wake - now() : 0.0) * 1e9) toggle();
        @(seg_count);
        @(replan);
      join_any
      disable fork;
    end else begin
      fork
        @(seg_count);
        @(replan);
      join_any
      disable fork;
    end
  end

  always @(fb) begin
    assert (fb !== 1'bx) else $error("feedback divider: fb unknown");
    assert (fb_delay >= 0.0) else $error("feedback divider: negative fb_delay");
  end

endmodule
