`timescale 1ns/1fs

// the loop model's release retimer: ref rising every 8 ns from 2 ns, en low until 15 ns
// (or high from the start with +en_start=1) and again from 31 ns, with the logic's hold
// and fb_rst opposite to the state from en
module nqc_retimer_tb;

  localparam logic [9:0] TRIM_CENTRE = {4'd8, 6'd32};

  logic ref_clock = 1'b0;
  logic en = 1'b0;
  logic hold = 1'b0;
  logic fb_rst = 1'b1;
  logic fb, fb4, clk, vc_low, vc_high, qerr, order;
  real vctrl;

  nqc_loop_model model (
    .\ref (ref_clock), .en(en), .hold(hold), .fb_rst(fb_rst), .chop(1'b0), .iq_swap(1'b0), .wide(1'b0),
    .band(4'd8), .trim_i(TRIM_CENTRE), .trim_q(TRIM_CENTRE),
    .fb(fb), .fb4(fb4), .clk(clk), .vc_low(vc_low), .vc_high(vc_high),
    .qerr(qerr), .order(order), .vctrl(vctrl)
  );

  initial begin
    #2;
    forever begin
      ref_clock = 1'b1;
      #4 ref_clock = 1'b0;
      #4;
    end
  end

  always @(model.hold_pump) $display("hold %b at %.4f ns", model.hold_pump, $realtime);
  always @(model.fb_rst_divider) $display("fb_rst %b at %.4f ns", model.fb_rst_divider, $realtime);

  initial begin
    integer start;
    if ($value$plusargs("en_start=%d", start))
      en = start != 0;
    #15 en = 1'b1;
    #16 en = 1'b0;
    #9;
    $finish;
  end

endmodule
