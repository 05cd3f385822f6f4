`timescale 1ns/1fs

// spacing error averaged by one pole, comparator clocked by ref, order from the spacing.
// Chop rotates the four clocks a quarter turn ahead of the latches, which inverts the
// error's sign in chop 1 against every offset after the rotation. det_offset stands for
// the latches', XORs', averagers' and comparator's offsets together.
module nqc_quadrature_detector_model #(
  parameter real DELAY_NS = 0.3
) (
  input  logic \ref ,
  input  logic chop,
  input  real  spacing,
  input  real  det_gain,
  input  real  det_offset,
  input  real  det_tau,
  output logic qerr,
  output logic order,
  output real  averaged
);

  real target = 0.0;
  real state_time = 0.0;

  initial begin
    qerr = 1'b0;
    order = 1'b0;
    averaged = 0.0;
  end

  // the XOR averages null at 90 and at 270 degrees, with opposite slopes
  function automatic real error_degrees(input real degrees);
    real folded;
    folded = degrees - 360.0 * $floor(degrees / 360.0);
    error_degrees = folded < 180.0 ? folded - 90.0 : 270.0 - folded;
  endfunction

  task automatic settle();
    real now;
    now = $realtime * 1e-9;
    averaged = target + (averaged - target) * $exp(-(now - state_time) / det_tau);
    state_time = now;
  endtask

  // order is taken at the latch taps, which read the same in both chop states
  always @(spacing, chop, det_gain, det_offset) begin
    real folded;
    settle();
    target = (chop === 1'b1 ? -det_gain : det_gain) * error_degrees(spacing) + det_offset;
    folded = spacing - 360.0 * $floor(spacing / 360.0);
    order = folded >= 180.0;
  end

  always @(posedge \ref ) begin
    settle();
    qerr <= #(DELAY_NS) (averaged > 0.0);
    assert (chop !== 1'bx) else $error("detector: chop unknown");
    assert (det_tau > 0.0 && det_gain > 0.0) else $error("detector: det_tau and det_gain must be positive");
    assert (^{qerr, order} !== 1'bx) else $error("detector: output unknown");
  end

endmodule
