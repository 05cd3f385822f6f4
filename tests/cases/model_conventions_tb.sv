`timescale 1ns/1fs

// signs and states at the default parameters, as NAME = VALUE lines
module nqc_model_conventions_tb;

  logic ref_clock = 1'b0;
  logic en = 1'b1;
  logic hold = 1'b1;
  logic fb_rst = 1'b1;
  logic chop = 1'b0;
  logic iq_swap = 1'b0;
  logic wide = 1'b0;
  logic [3:0] band = 4'd8;
  logic [5:0] fine_i = 6'd32;
  logic fb, fb4, clk, vc_low, vc_high, qerr, order;
  real vctrl;
  integer fb_edges = 0;

  nqc_loop_model model (
    .\ref (ref_clock), .en(en), .hold(hold), .fb_rst(fb_rst), .chop(chop), .iq_swap(iq_swap), .wide(wide),
    .band(band), .trim_i({band, fine_i}), .trim_q({band, 6'd32}),
    .fb(fb), .fb4(fb4), .clk(clk), .vc_low(vc_low), .vc_high(vc_high),
    .qerr(qerr), .order(order), .vctrl(vctrl)
  );

  always #4 ref_clock = ~ref_clock;
  always @(posedge fb) fb_edges = fb_edges + 1;

  initial begin
    // band curve under hold, vctrl at vdd/2
    #200;
    $display("vco_band8_hz = %.6e", model.f_vco);
    band = 4'd9;
    #200;
    $display("vco_band9_hz = %.6e", model.f_vco);
    band = 4'd8;

    // locked loop, divider trim and detector
    #100;
    hold = 1'b0;
    fb_rst = 1'b0;
    #3000;
    $display("locked_vctrl = %.6f", vctrl);
    $display("spacing_fine32 = %.6f", model.pin_spacing);
    fine_i = 6'd40;
    #300;
    $display("spacing_fine40 = %.6f", model.pin_spacing);
    $display("qerr_below_chop0 = %0d", qerr);
    chop = 1'b1;
    #50;
    $display("qerr_below_chop1 = %0d", qerr);
    fine_i = 6'd24;
    #300;
    $display("spacing_fine24 = %.6f", model.pin_spacing);
    $display("qerr_above_chop1 = %0d", qerr);
    chop = 1'b0;
    #50;
    $display("qerr_above_chop0 = %0d", qerr);
    fine_i = 6'd32;

    // order against the start-up state of divider Q and the output swap
    #300;
    $display("order_q_lagging = %0d", order);
    model.q_leads = 1.0;
    #300;
    $display("order_q_leading = %0d", order);
    $display("spacing_q_leading = %.6f", model.pin_spacing);
    iq_swap = 1'b1;
    #300;
    $display("order_q_leading_swapped = %0d", order);
    model.q_leads = 0.0;
    iq_swap = 1'b0;

    // window thresholds and hysteresis, vctrl placed by presets with the pump off
    en = 1'b0;
    #100;
    model.vc_high_set_wide = 0.95;
    model.vc_high_clear_wide = 0.85;
    wide = 1'b1;
    #10;
    $display("vc_high_below_set = %0d", vc_high);
    model.vc_high_set_wide = 0.88;
    model.pump.preset(0.9, 0.9);
    #10;
    $display("vc_high_above_set = %0d", vc_high);
    model.vc_high_set_wide = 0.95;
    model.pump.preset(0.9, 0.9);
    #10;
    $display("vc_high_held = %0d", vc_high);
    model.pump.preset(0.84, 0.84);
    #10;
    $display("vc_high_cleared = %0d", vc_high);
    model.vc_low_set = 0.92;
    model.vc_low_clear = 0.95;
    wide = 1'b0;
    model.pump.preset(0.9, 0.9);
    #10;
    $display("vc_low_below_set = %0d", vc_low);
    model.pump.preset(0.93, 0.93);
    #10;
    $display("vc_low_held = %0d", vc_low);
    model.pump.preset(0.96, 0.96);
    #10;
    $display("vc_low_cleared = %0d", vc_low);
    model.vc_low_set = 0.50;
    model.vc_low_clear = 0.535;

    // a dead VCO leaves fb low and the pump drives vctrl to the top rail
    model.fb_dead = 1.0;
    en = 1'b1;
    #100 fb_edges = 0;
    #3000;
    $display("dead_fb_edges = %0d", fb_edges);
    $display("dead_vctrl = %.6f", vctrl);
    $display("dead_vc_high = %0d", vc_high);
    $display("done");
    $finish;
  end

endmodule
