`timescale 1ns/1fs

// feedback divider on a ck_i phase of 2 GHz from time 0, held in reset from 3 to 10.1 ns
module nqc_feedback_reset_tb;

  logic rst = 1'b0;
  logic fb;
  integer seg_count = 0;

  nqc_feedback_divider_model divider (
    .rst(rst), .fb_delay(450e-12), .seg_t0(0.0), .seg_y0(0.0), .seg_a1(2e9), .seg_a2(0.0), .seg_a3(0.0),
    .seg_tau(0.0), .seg_count(seg_count), .fb(fb)
  );

  always @(fb) $display("fb %b at %.4f ns", fb, $realtime);

  initial begin
    #0.001 seg_count = 1;
    #2.999 rst = 1'b1;
    #7.1 rst = 1'b0;
    #20;
    $finish;
  end

endmodule
