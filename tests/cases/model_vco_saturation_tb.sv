`timescale 1ns/1fs

// vco alone on a hand-made vctrl segment: 0.9 V rising at 0.1 V/ns from 10 ns, with the
// tuning ending 10 MHz above the frequency at 0.9 V, so at 1.025 V and 11.25 ns
module nqc_vco_saturation_tb;

  real vseg_t0 = 0.0;
  real vseg_y0 = 0.9;
  real vseg_a1 = 0.0;
  real vseg_a3 = 0.0;
  real vseg_tau = 1e-9;
  integer vseg_count = 0;
  real seg_t0, seg_y0, seg_a1, seg_a2, seg_a3, seg_tau, frequency;
  integer seg_count;
  real tune_high;

  nqc_vco_model vco (
    .enable(1'b1), .band(4'd8), .kvco(80e6), .vco_v0(0.9), .vco_f_band8(4.0e9), .vco_band_step(32e6),
    .vco_tune_low(-40e6), .vco_tune_high(tune_high),
    .vseg_t0(vseg_t0), .vseg_y0(vseg_y0), .vseg_a1(vseg_a1), .vseg_a3(vseg_a3), .vseg_tau(vseg_tau),
    .vseg_count(vseg_count),
    .seg_t0(seg_t0), .seg_y0(seg_y0), .seg_a1(seg_a1), .seg_a2(seg_a2), .seg_a3(seg_a3),
    .seg_tau(seg_tau), .seg_count(seg_count), .frequency(frequency)
  );

  always @(seg_count) $display("note: %.4f ns frequency %.6e", $realtime, frequency);

  initial begin
    if (!$value$plusargs("tune_high=%f", tune_high))
      tune_high = 10e6;
    #1 vseg_count = 1;
    #9;
    vseg_t0 = 10e-9;
    vseg_a1 = 1e8;
    vseg_count = 2;
    #5;
    $display("frequency_hz = %.6e", frequency);
    $display("phase_rate_hz = %.6e", seg_a1);
    $finish;
  end

endmodule
