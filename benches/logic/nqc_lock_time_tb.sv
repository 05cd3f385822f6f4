`timescale 1ns/1fs

module nqc_lock_time_tb;

  // 48 us at 31.25 MHz, twice a calibration with one band step
  localparam int LIMIT_CYCLES = 1500;

  logic ref_clock = 1'b0;
  logic rst_n;
  logic clk, fb, fb4, vc_low, vc_high, qerr, order;
  real  vctrl;
  logic        en, hold, fb_rst, chop, iq_swap, wide;
  logic [3:0]  band;
  logic [9:0]  trim_i, trim_q;
  logic        trim_sat, cal_fail, no_fb, lol, locked;
  logic [15:0] bus_rdata;
  real  release_ns;
  int   cycles;

  nqc_loop_model model (
    .\ref (ref_clock), .en(en), .hold(hold), .fb_rst(fb_rst), .chop(chop), .iq_swap(iq_swap), .wide(wide),
    .band(band), .trim_i(trim_i), .trim_q(trim_q),
    .fb(fb), .fb4(fb4), .clk(clk), .vc_low(vc_low), .vc_high(vc_high),
    .qerr(qerr), .order(order), .vctrl(vctrl)
  );

  nqc_control dut (
    .clk(clk), .rst_n(rst_n), .fb4(fb4), .qerr(qerr), .order(order),
    .vc_low(vc_low), .vc_high(vc_high),
    .bus_en(1'b0), .bus_write(1'b0), .bus_addr(3'd0), .bus_wdata(16'd0), .bus_rdata(bus_rdata),
    .en(en), .hold(hold), .fb_rst(fb_rst), .chop(chop), .iq_swap(iq_swap), .wide(wide), .band(band),
    .trim_i(trim_i), .trim_q(trim_q), .trim_sat(trim_sat), .cal_fail(cal_fail),
    .no_fb(no_fb), .lol(lol), .locked(locked)
  );

  always #4.0 ref_clock = ~ref_clock;

  // reset from time 0; an initialiser would give no edge to the asynchronous reset
  initial begin
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #3.0;
    rst_n = 1'b1;
    release_ns = $realtime;

    cycles = 0;
    while (locked !== 1'b1 && cal_fail !== 1'b1 && cycles < LIMIT_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    if (locked !== 1'b1)
      $fatal(1, "lock_time: not locked within %0d cycles (cal_fail %b, no_fb %b, band %0d)",
             LIMIT_CYCLES, cal_fail, no_fb, band);
    $display("lock_time_us = %.3f", ($realtime - release_ns) * 1e-3);
    $finish;
  end

endmodule
