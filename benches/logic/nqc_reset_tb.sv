`timescale 1ns / 1ps

module nqc_reset_tb;

  logic        clk = 1'b0;
  logic        fb4 = 1'b0;
  logic        rst_n;
  logic        qerr = 1'bx;
  logic        order = 1'bx;
  logic        vc_low = 1'bx;
  logic        vc_high = 1'bx;
  logic        bus_en = 1'bx;
  logic        bus_write = 1'bx;
  logic [2:0]  bus_addr = 'x;
  logic [15:0] bus_wdata = 'x;
  logic [15:0] bus_rdata;
  logic        en, hold, fb_rst, chop, iq_swap, wide;
  logic [3:0]  band;
  logic [9:0]  trim_i, trim_q;
  logic        trim_sat, cal_fail, no_fb, lol, locked;

  logic        clocks_on = 1'b0;
  logic [50:0] outputs;
  logic [50:0] ever_unknown = '0;
  int          value_errors = 0;
  int          unknown_count;
  string       names [51];

  nqc_control dut (.*);

  always #16 if (clocks_on) clk = ~clk;
  always #16.0137 if (clocks_on) fb4 = ~fb4;

  assign outputs = {bus_rdata, en, hold, fb_rst, chop, iq_swap, wide, band, trim_i, trim_q,
                    trim_sat, cal_fail, no_fb, lol, locked};

  task automatic name_bits();
    int position = 50;
    for (int i = 15; i >= 0; i--) names[position--] = $sformatf("bus_rdata[%0d]", i);
    names[position--] = "en";
    names[position--] = "hold";
    names[position--] = "fb_rst";
    names[position--] = "chop";
    names[position--] = "iq_swap";
    names[position--] = "wide";
    for (int i = 3; i >= 0; i--) names[position--] = $sformatf("band[%0d]", i);
    for (int i = 9; i >= 0; i--) names[position--] = $sformatf("trim_i[%0d]", i);
    for (int i = 9; i >= 0; i--) names[position--] = $sformatf("trim_q[%0d]", i);
    names[position--] = "trim_sat";
    names[position--] = "cal_fail";
    names[position--] = "no_fb";
    names[position--] = "lol";
    names[position--] = "locked";
  endtask

  task automatic check_outputs();
    for (int i = 0; i < 51; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) ever_unknown[i] = 1'b1;
  endtask

  task automatic check_reset_values();
    if ({en, hold, fb_rst, chop, iq_swap, wide} !== 6'b010000) value_errors++;
    if (band !== 4'd8 || trim_i !== {4'd8, 6'd32} || trim_q !== {4'd8, 6'd32}) value_errors++;
    if ({trim_sat, cal_fail, no_fb, lol, locked} !== 5'b0) value_errors++;
    if (bus_rdata !== 16'd0) value_errors++;
  endtask

  initial begin
    // reset asserted with no clock and every input unknown
    #1 rst_n = 1'b0;
    #4;
    check_outputs();
    check_reset_values();

    // clocks running, inputs still unknown
    clocks_on = 1'b1;
    repeat (8) @(posedge clk);
    #1;
    check_outputs();
    check_reset_values();

    // inputs driven, reset released between clock edges
    {qerr, order, vc_low, vc_high} = 4'b0000;
    {bus_en, bus_write, bus_addr, bus_wdata} = '0;
    #7 rst_n = 1'b1;
    repeat (200) begin
      @(negedge clk);
      check_outputs();
    end

    // reset asserted again in the middle of a calibration, away from a clock edge
    #5 rst_n = 1'b0;
    #1;
    check_outputs();
    check_reset_values();

    name_bits();
    unknown_count = 0;
    for (int i = 50; i >= 0; i--)
      if (ever_unknown[i]) begin
        unknown_count++;
        $display("unknown output: %s", names[i]);
      end
    $display("reset_value_errors = %0d", value_errors);
    $display("unknown_outputs = %0d", unknown_count);
    $finish;
  end

endmodule
