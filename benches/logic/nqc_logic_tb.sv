`timescale 1ns/1fs

module nqc_logic_tb;

  localparam real PI = 3.14159265358979323846;
  localparam real TARGET_HZ = 4.0e9;

  // capture window around a synchroniser's clock edge, inside which the first stage resolves at random
  localparam real APERTURE_NS = 0.25;

  localparam logic [2:0] ADDR_CONTROL = 3'd0;
  localparam logic [2:0] ADDR_BAND = 3'd1;
  localparam logic [2:0] ADDR_TRIM_I = 3'd2;
  localparam logic [2:0] ADDR_TRIM_Q = 3'd3;
  localparam logic [2:0] ADDR_WINDOW = 3'd4;
  localparam logic [2:0] ADDR_COUNT = 3'd5;
  localparam logic [2:0] ADDR_STATUS = 3'd6;
  localparam logic [2:0] ADDR_TRIM_RESULT = 3'd7;

  string case_name;
  integer seed = 1;
  int checks = 0;
  int failed = 0;

  logic ref_clock = 1'b0;
  logic ref_running = 1'b0;
  logic rst_n;
  logic clk, fb, fb4, vc_low, vc_high, qerr, order;
  real  vctrl;
  logic fb4_logic = 1'b0;
  wire  vc_high_logic = vc_high;
  real  fb4_shift_ns = 0.0;

  logic        en, hold, fb_rst, chop, iq_swap, wide;
  logic [3:0]  band;
  logic [9:0]  trim_i, trim_q;
  logic        trim_sat, cal_fail, no_fb, lol, locked;
  logic        bus_en = 1'b0;
  logic        bus_write = 1'b0;
  logic [2:0]  bus_addr = '0;
  logic [15:0] bus_wdata = '0;
  logic [15:0] bus_rdata;

  // placement of the quadrature null, as a skew between the divider outputs
  real  skew_deg = 0.0;
  real  null_code = 32.0;
  logic place_null = 1'b0;

  real  release_ns = 0.0;
  logic watch_unknown = 1'b0;
  logic unknown_seen = 1'b0;

  nqc_loop_model model (
    .\ref (ref_clock), .en(en), .hold(hold), .fb_rst(fb_rst), .chop(chop), .iq_swap(iq_swap), .wide(wide),
    .band(band), .trim_i(trim_i), .trim_q(trim_q),
    .fb(fb), .fb4(fb4), .clk(clk), .vc_low(vc_low), .vc_high(vc_high),
    .qerr(qerr), .order(order), .vctrl(vctrl)
  );

  nqc_control dut (
    .clk(clk), .rst_n(rst_n), .fb4(fb4_logic), .qerr(qerr), .order(order),
    .vc_low(vc_low), .vc_high(vc_high_logic),
    .bus_en(bus_en), .bus_write(bus_write), .bus_addr(bus_addr), .bus_wdata(bus_wdata),
    .bus_rdata(bus_rdata),
    .en(en), .hold(hold), .fb_rst(fb_rst), .chop(chop), .iq_swap(iq_swap), .wide(wide), .band(band),
    .trim_i(trim_i), .trim_q(trim_q), .trim_sat(trim_sat), .cal_fail(cal_fail),
    .no_fb(no_fb), .lol(lol), .locked(locked)
  );

  // reference, 125 MHz
  initial begin
    wait (ref_running);
    forever #4.0 ref_clock = ~ref_clock;
  end

  // fb4 reaches the logic with a phase set by the case
  always @(fb4) fb4_logic <= #(fb4_shift_ns) fb4;

  // sequencer trace with +trace
  always @(dut.state)
    if ($test$plusargs("trace"))
      $display("note: %10.3f us state %0d band %0d fine %0d vctrl %.3f count %0d", $realtime * 1e-3,
               dut.state, band, trim_i[5:0], vctrl, dut.last_count);

  // unknown outputs; Icarus 13 misreads $isunknown on a concatenation over 32 bits
  always @(posedge clk)
    if (watch_unknown && ^{bus_rdata, en, hold, fb_rst, chop, iq_swap, wide, band, trim_i, trim_q,
                           trim_sat, cal_fail, no_fb, lol, locked} === 1'bx) begin
      if (!unknown_seen)
        $display("note: unknown output at %.3f us: rdata %h en %b hold %b fb_rst %b chop %b iq_swap %b wide %b band %b trim_i %b trim_q %b flags %b%b%b%b locked %b",
                 $realtime * 1e-3, bus_rdata, en, hold, fb_rst, chop, iq_swap, wide, band, trim_i, trim_q,
                 trim_sat, cal_fail, no_fb, lol, locked);
      unknown_seen = 1'b1;
    end

  // random capture in every synchroniser that crosses between clk and fb4
  real request_change = -1.0e9;
  real ack_rise_change = -1.0e9;
  real ack_fall_change = -1.0e9;
  real fb4_rise_edge = -1.0e9;
  real fb4_fall_edge = -1.0e9;
  real clk_edge = -1.0e9;
  int  random_captures = 0;

  logic capture_rise, capture_fall, capture_ack_rise, capture_ack_fall;

  // the first draws of $random follow its seed almost linearly, so each seed is spread and one draw dropped
  task automatic reseed(input integer value);
    seed = value * 32'd2654435761;
    void'($random(seed));
  endtask

  function automatic logic coin();
    coin = $random(seed) & 1;
  endfunction

  task scramble_rise();
    capture_rise = coin();
    random_captures++;
    force dut.u_counter.u_rise.u_request.meta = capture_rise;
    #0.001 release dut.u_counter.u_rise.u_request.meta;
  endtask

  task scramble_fall();
    capture_fall = coin();
    random_captures++;
    force dut.u_counter.u_fall.u_request.meta = capture_fall;
    #0.001 release dut.u_counter.u_fall.u_request.meta;
  endtask

  task scramble_ack_rise();
    capture_ack_rise = coin();
    random_captures++;
    force dut.u_counter.u_ack_rise.meta = capture_ack_rise;
    #0.001 release dut.u_counter.u_ack_rise.meta;
  endtask

  task scramble_ack_fall();
    capture_ack_fall = coin();
    random_captures++;
    force dut.u_counter.u_ack_fall.meta = capture_ack_fall;
    #0.001 release dut.u_counter.u_ack_fall.meta;
  endtask

  always @(dut.u_counter.request) begin
    request_change = $realtime;
    #0.001;
    if (request_change - fb4_rise_edge < APERTURE_NS) scramble_rise();
    if (request_change - fb4_fall_edge < APERTURE_NS) scramble_fall();
  end

  always @(posedge fb4_logic) begin
    fb4_rise_edge = $realtime;
    #0.001;
    if (fb4_rise_edge - request_change < APERTURE_NS) scramble_rise();
  end

  always @(negedge fb4_logic) begin
    fb4_fall_edge = $realtime;
    #0.001;
    if (fb4_fall_edge - request_change < APERTURE_NS) scramble_fall();
  end

  always @(dut.u_counter.ack_rise) begin
    ack_rise_change = $realtime;
    #0.001;
    if (ack_rise_change - clk_edge < APERTURE_NS) scramble_ack_rise();
  end

  always @(dut.u_counter.ack_fall) begin
    ack_fall_change = $realtime;
    #0.001;
    if (ack_fall_change - clk_edge < APERTURE_NS) scramble_ack_fall();
  end

  always @(posedge clk) begin
    clk_edge = $realtime;
    #0.001;
    if (clk_edge - ack_rise_change < APERTURE_NS) scramble_ack_rise();
    if (clk_edge - ack_fall_change < APERTURE_NS) scramble_ack_fall();
  end

  // checks
  task automatic check(input logic condition, input string what);
    checks++;
    assert (condition === 1'b1)
      else begin
        failed++;
        $display("check failed: %s (at %.3f us)", what, $realtime * 1e-3);
      end
  endtask

  task automatic finish_case();
    check(!unknown_seen, "no unknown output after reset");
    $display("random_captures = %0d", random_captures);
    $display("checks = %0d", checks);
    $display("failed_checks = %0d", failed);
    $display("case %s %s", case_name, failed == 0 ? "pass" : "fail");
    $finish;
  endtask

  // bus
  task automatic bus_write_word(input logic [2:0] address, input logic [15:0] data);
    @(negedge clk);
    bus_en = 1'b1;
    bus_write = 1'b1;
    bus_addr = address;
    bus_wdata = data;
    @(negedge clk);
    bus_en = 1'b0;
    bus_write = 1'b0;
  endtask

  task automatic bus_read_word(input logic [2:0] address, output logic [15:0] data);
    @(negedge clk);
    bus_en = 1'b1;
    bus_write = 1'b0;
    bus_addr = address;
    @(negedge clk);
    bus_en = 1'b0;
    data = bus_rdata;
  endtask

  // parameter ranges, NAME LOW HIGH a line, shared with the model bench's range check
  string range_names [$];
  real   range_lows [$];
  real   range_highs [$];

  task automatic read_ranges();
    string path, line, name;
    integer file, fields;
    real low, high;
    if (!$value$plusargs("ranges=%s", path))
      $fatal(1, "logic bench: +ranges=PATH is required");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "logic bench: cannot open the range table %s", path);
    while ($fgets(line, file)) begin
      fields = $sscanf(line, "%s %f %f", name, low, high);
      if (fields <= 0 || name.substr(0, 0) == "#")
        continue;
      if (fields != 3 || !(low < high))
        $fatal(1, "logic bench: bad line in the range table: %s", line);
      range_names.push_back(name);
      range_lows.push_back(low);
      range_highs.push_back(high);
    end
    $fclose(file);
  endtask

  // a point of a range, 0 at its low end and 1 at its high end
  function automatic real ranged(input string name, input real position);
    foreach (range_names[i])
      if (range_names[i] == name)
        return range_lows[i] + position * (range_highs[i] - range_lows[i]);
    $fatal(1, "logic bench: no range for %s", name);
  endfunction

  function automatic real uniform(input real low, input real high);
    uniform = low + (high - low) * ($unsigned($random(seed)) % 1000001) / 1.0e6;
  endfunction

  task automatic set_window(input real position);
    model.vc_low_set = ranged("vc_low_set", position);
    model.vc_low_clear = ranged("vc_low_clear", position);
    model.vc_high_set = ranged("vc_high_set", position);
    model.vc_high_clear = ranged("vc_high_clear", position);
    model.vc_low_set_wide = ranged("vc_low_set_wide", position);
    model.vc_low_clear_wide = ranged("vc_low_clear_wide", position);
    model.vc_high_set_wide = ranged("vc_high_set_wide", position);
    model.vc_high_clear_wide = ranged("vc_high_clear_wide", position);
  endtask

  task automatic set_loop(input real vdd, input real icp, input real mismatch, input real r_filter,
                          input real c1, input real c2, input real pfd_reset, input real offset_charge);
    model.vdd = vdd;
    model.icp_up = icp;
    model.icp_dn = icp * (1.0 + mismatch);
    model.r_filter = r_filter;
    model.c1 = c1;
    model.c2 = c2;
    model.pfd_reset = pfd_reset;
    model.pump_offset_charge = offset_charge;
  endtask

  // band 8 at 0.9 V; the divider's detuning at the band nearest 4.0 GHz is given as a
  // share of its locking range on that side, and its tracking follows
  task automatic set_oscillators(input real kvco, input real f_band8, input real band_step,
                                 input real tune_low, input real tune_high, input real coarse_ratio,
                                 input real fine_step, input real lock_low, input real lock_high,
                                 input real detuning, input real fb_delay);
    real lock_band, coarse_step;
    lock_band = 8.0 + $floor((f_band8 - TARGET_HZ) / band_step + 0.5);
    coarse_step = 0.5 * band_step * coarse_ratio;
    model.kvco = kvco;
    model.vco_v0 = 0.9;
    model.vco_f_band8 = f_band8;
    model.vco_band_step = band_step;
    model.vco_tune_low = tune_low;
    model.vco_tune_high = tune_high;
    model.div_f_free = 0.5 * TARGET_HZ - detuning * (detuning < 0.0 ? lock_low : lock_high)
                       + coarse_step * (lock_band - 8.0);
    model.div_coarse_step = coarse_step;
    model.div_fine_step = fine_step;
    model.div_lock_low = lock_low;
    model.div_lock_high = lock_high;
    model.fb_delay = fb_delay;
  endtask

  // The logic needs dividers that stay locked through the trim's span and the vctrl
  // excursion after release (up to 0.6 V), so a drawn locking range is raised to that where
  // it falls short. The corner sets take the fits as they are.
  function automatic real needed_range(input string side, input real drawn, input real fine_step,
                                       input real kvco, input real detuning);
    real needed;
    needed = (32.0 * fine_step + 0.3 * kvco) / (0.9 - (detuning < 0.0 ? -detuning : detuning));
    needed_range = drawn > needed ? drawn : needed;
    if (needed_range > ranged(side, 1.0))
      needed_range = ranged(side, 1.0);
  endfunction

  // adjacent bands must overlap inside the narrow window, as the vco bench requires of the
  // circuit, so a drawn band step is cut to 85% of the window's tuning where it exceeds that
  function automatic real usable_step(input real drawn, input real kvco);
    real usable;
    usable = 0.85 * kvco * (model.vc_high_set - model.vc_low_set);
    usable_step = drawn < usable ? drawn : usable;
  endfunction

  function automatic real tracking();
    tracking = model.div_f_free / (0.5 * (model.vco_f_band8 + model.kvco * (0.9 - model.vco_v0))) - 1.0;
  endfunction

  task automatic set_detector(input real gain, input real tau);
    model.det_gain = gain;
    model.det_tau = tau;
    model.det_offset = 0.0;
  endtask

  // the model bench's fits at each corner (signoff sim ... model --corner C), schematic blocks
  // with the extracted divider pair. retime_delay comes from a later model bench run, the first
  // with the retimer in the top, and the other values were not renewed with it. The divider's
  // ranges below and above are the divider bench's sustained range at 5 ps (2.5 and 3.5% at
  // tt, 2.5 and 1.5% at ss, 0.5 and 4.5% at ff) times the set's own free-running frequency.
  task automatic set_fit(input string corner);
    if (corner == "tt") begin
      set_loop(1.80, 401.6e-6, 0.0036, 13.01e3, 27.89e-12, 1.792e-12, 197.3e-12, -5.19e-15);
      model.kvco = 71.54e6;
      model.vco_v0 = 0.9220;
      model.vco_f_band8 = 4.0e9;
      model.vco_band_step = 26.36e6;
      model.vco_tune_low = -58.58e6;
      model.vco_tune_high = 56.64e6;
      model.div_f_free = 2.00059e9;
      model.div_coarse_step = 22.32e6;
      model.div_fine_step = 0.432e6;
      model.div_lock_low = 50.01e6;
      model.div_lock_high = 70.02e6;
      model.fb_delay = 458.5e-12;
      model.retime_delay = 137.7e-12;
      model.vc_low_set = 0.5028;
      model.vc_low_clear = 0.5369;
      model.vc_high_set = 1.3050;
      model.vc_high_clear = 1.2696;
      model.vc_low_set_wide = 0.4091;
      model.vc_low_clear_wide = 0.4387;
      model.vc_high_set_wide = 1.3997;
      model.vc_high_clear_wide = 1.3656;
      set_detector(25.64e-3, 21.11e-9);
    end else if (corner == "ss") begin
      set_loop(1.71, 323.1e-6, 0.0057, 15.43e3, 31.15e-12, 1.920e-12, 251.8e-12, -5.17e-15);
      model.kvco = 67.03e6;
      model.vco_v0 = 0.9542;
      model.vco_f_band8 = 3.97159e9;
      model.vco_band_step = 28.41e6;
      model.vco_tune_low = -63.48e6;
      model.vco_tune_high = 36.00e6;
      model.div_f_free = 1.95807e9;
      model.div_coarse_step = 22.40e6;
      model.div_fine_step = 0.340e6;
      model.div_lock_low = 48.95e6;
      model.div_lock_high = 29.37e6;
      model.fb_delay = 633.9e-12;
      model.retime_delay = 174.1e-12;
      model.vc_low_set = 0.4777;
      model.vc_low_clear = 0.5107;
      model.vc_high_set = 1.2402;
      model.vc_high_clear = 1.2060;
      model.vc_low_set_wide = 0.3910;
      model.vc_low_clear_wide = 0.4198;
      model.vc_high_set_wide = 1.3271;
      model.vc_high_clear_wide = 1.2960;
      set_detector(37.41e-3, 28.29e-9);
    end else if (corner == "ff") begin
      set_loop(1.89, 504.9e-6, 0.0026, 10.81e3, 24.91e-12, 1.693e-12, 155.7e-12, -7.28e-15);
      model.kvco = 61.00e6;
      model.vco_v0 = 0.9666;
      model.vco_f_band8 = 4.02346e9;
      model.vco_band_step = 23.46e6;
      model.vco_tune_low = -57.37e6;
      model.vco_tune_high = 67.59e6;
      model.div_f_free = 2.04962e9;
      model.div_coarse_step = 19.97e6;
      model.div_fine_step = 0.464e6;
      model.div_lock_low = 10.25e6;
      model.div_lock_high = 92.23e6;
      model.fb_delay = 344.8e-12;
      model.retime_delay = 109.9e-12;
      model.vc_low_set = 0.5281;
      model.vc_low_clear = 0.5624;
      model.vc_high_set = 1.3687;
      model.vc_high_clear = 1.3320;
      model.vc_low_set_wide = 0.4284;
      model.vc_low_clear_wide = 0.4578;
      model.vc_high_set_wide = 1.4724;
      model.vc_high_clear_wide = 1.4352;
      set_detector(25.48e-3, 15.85e-9);
    end else $fatal(1, "unknown corner %s", corner);
  endtask

  // the ends of every range, the band step at the other end; the random sets draw each
  // parameter from its range, and the divider's detuning within what its trim leaves free
  task automatic apply_set(input string name);
    if (name == "tt" || name == "ss" || name == "ff") begin
      set_fit(name);
    end else if (name == "low" || name == "high") begin
      real end_point;
      end_point = name == "high" ? 1.0 : 0.0;
      set_loop(ranged("vdd", end_point), ranged("icp_r", end_point) / ranged("r_filter", end_point),
               ranged("icp_mismatch", end_point), ranged("r_filter", end_point), ranged("c1", end_point),
               ranged("c2", end_point), ranged("pfd_reset", end_point), ranged("pump_offset_charge", end_point));
      set_window(end_point);
      set_oscillators(ranged("kvco", end_point), ranged("vco_f_band8", end_point),
                      usable_step(ranged("vco_band_step", 1.0 - end_point), ranged("kvco", end_point)),
                      ranged("vco_tune_low", end_point),
                      ranged("vco_tune_high", end_point), ranged("div_coarse_ratio", end_point),
                      ranged("div_fine_step", end_point),
                      needed_range("div_lock_low", ranged("div_lock_low", end_point),
                                   ranged("div_fine_step", end_point), ranged("kvco", end_point), 0.2),
                      needed_range("div_lock_high", ranged("div_lock_high", end_point),
                                   ranged("div_fine_step", end_point), ranged("kvco", end_point), 0.2),
                      name == "high" ? 0.2 : -0.2, ranged("fb_delay", end_point));
      model.retime_delay = ranged("retime_delay", end_point);
      set_detector(ranged("det_gain", end_point), ranged("det_tau", end_point));
    end else if (name == "random") begin
      real r_filter, kvco, fine_step, detuning;
      r_filter = ranged("r_filter", uniform(0, 1));
      set_loop(ranged("vdd", uniform(0, 1)), ranged("icp_r", uniform(0, 1)) / r_filter,
               ranged("icp_mismatch", uniform(0, 1)), r_filter,
               ranged("c1", uniform(0, 1)), ranged("c2", uniform(0, 1)),
               ranged("pfd_reset", uniform(0, 1)), ranged("pump_offset_charge", uniform(0, 1)));
      kvco = ranged("kvco", uniform(0, 1));
      fine_step = ranged("div_fine_step", uniform(0, 1));
      detuning = uniform(-0.3, 0.3);
      set_window(uniform(0, 1));
      set_oscillators(kvco, ranged("vco_f_band8", uniform(0, 1)),
                      usable_step(ranged("vco_band_step", uniform(0, 1)), kvco),
                      ranged("vco_tune_low", uniform(0, 1)),
                      ranged("vco_tune_high", uniform(0, 1)), ranged("div_coarse_ratio", uniform(0, 1)),
                      fine_step,
                      needed_range("div_lock_low", ranged("div_lock_low", uniform(0, 1)), fine_step, kvco, detuning),
                      needed_range("div_lock_high", ranged("div_lock_high", uniform(0, 1)), fine_step, kvco,
                                   detuning),
                      detuning, ranged("fb_delay", uniform(0, 1)));
      set_detector(ranged("det_gain", uniform(0, 1)), ranged("det_tau", uniform(0, 1)));
      model.retime_delay = ranged("retime_delay", uniform(0, 1));
    end else $fatal(1, "unknown parameter set %s", name);
    $display("note: set %s: vdd %.3f V, icp %.0f/%.0f uA, R %.2f kohm, C1 %.2f pF, C2 %.3f pF, reset %.0f ps",
             name, model.vdd, model.icp_up * 1e6, model.icp_dn * 1e6, model.r_filter * 1e-3,
             model.c1 * 1e12, model.c2 * 1e12, model.pfd_reset * 1e12);
    $display("note: set %s: kvco %.1f MHz/V at %.3f V, band 8 %.4f GHz, step %.1f MHz, tuning %.1f to %.1f MHz",
             name, model.kvco * 1e-6, model.vco_v0, model.vco_f_band8 * 1e-9, model.vco_band_step * 1e-6,
             model.vco_tune_low * 1e-6, model.vco_tune_high * 1e-6);
    $display("note: set %s: divider %.4f GHz (tracking %.2f%%), coarse %.2f MHz, fine %.3f MHz, range %.1f and %.1f MHz, fb delay %.0f ps, release delay %.0f ps",
             name, model.div_f_free * 1e-9, 100.0 * tracking(), model.div_coarse_step * 1e-6,
             model.div_fine_step * 1e-6, model.div_lock_low * 1e-6, model.div_lock_high * 1e-6,
             model.fb_delay * 1e12,
             model.retime_delay * 1e12);
    $display("note: set %s: window %.3f to %.3f V (wide %.3f to %.3f V), detector %.1f mV/deg, %.1f ns",
             name, model.vc_low_set, model.vc_high_set, model.vc_low_set_wide, model.vc_high_set_wide,
             model.det_gain * 1e3, model.det_tau * 1e9);
  endtask

  // the divider model's phase against injection, in radians of the injection, for a fine
  // code at the present band
  function automatic real divider_theta(input real fine_code);
    real free, detune;
    free = model.div_f_free - model.div_coarse_step * ($itor(band) - 8.0)
           - model.div_fine_step * (fine_code - 32.0);
    detune = (0.5 * TARGET_HZ - free) / (0.5 * TARGET_HZ < free ? model.div_lock_low : model.div_lock_high);
    divider_theta = $asin(detune);
  endfunction

  // degrees of I-to-Q spacing per fine code at the null
  function automatic real lsb_degrees();
    lsb_degrees = (divider_theta(null_code + 0.5) - divider_theta(null_code - 0.5)) * 90.0 / PI;
  endfunction

  // the skew is fixed once acquire declares lock, which places the null at null_code
  always @(posedge wide)
    if (place_null)
      skew_deg = (divider_theta(null_code) - divider_theta(32.0)) * 90.0 / PI;

  // Icarus evaluates a forced expression once, so the force is renewed on every change
  real pin_spacing_forced;

  always @(model.spacing, skew_deg, iq_swap) begin
    pin_spacing_forced = model.spacing + skew_deg + (iq_swap === 1'b1 ? 180.0 : 0.0);
    force model.pin_spacing = pin_spacing_forced;
  end

  function automatic real quadrature_error();
    real folded;
    folded = model.pin_spacing - 360.0 * $floor(model.pin_spacing / 360.0);
    quadrature_error = folded - 90.0;
  endfunction

  function automatic real window_centre();
    window_centre = 0.5 * (model.vc_low_set + model.vc_high_set);
  endfunction

  function automatic real window_half_width();
    window_half_width = 0.5 * (model.vc_high_set - model.vc_low_set);
  endfunction

  // sequencing
  task automatic release_reset(input real offset_ns);
    ref_running = 1'b1;
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #(offset_ns);
    rst_n = 1'b1;
    release_ns = $realtime;
    watch_unknown = 1'b1;
  endtask

  task automatic wait_outcome(input int limit_cycles, output int cycles);
    cycles = 0;
    while (locked !== 1'b1 && cal_fail !== 1'b1 && cycles < limit_cycles) begin
      @(posedge clk);
      cycles++;
    end
  endtask

  function automatic real since_release_us();
    since_release_us = ($realtime - release_ns) * 1e-3;
  endfunction

  task automatic hold_lock(input int windows, input int window_cycles);
    int lost;
    lost = 0;
    repeat (windows * (window_cycles + 8)) begin
      @(posedge clk);
      if (locked !== 1'b1 || lol !== 1'b0) lost++;
    end
    check(lost == 0, $sformatf("stays locked for %0d windows", windows));
  endtask

  // checks after a calibration that must succeed
  task automatic check_calibrated(input string label, input logic saturated = 1'b0);
    real error_deg, lsb;
    logic [15:0] status;
    check(locked === 1'b1, {label, ": locked"});
    check(cal_fail === 1'b0 && no_fb === 1'b0 && lol === 1'b0 && trim_sat === saturated,
          $sformatf("%s: flags trim_sat %b cal_fail %b no_fb %b lol %b, trim_sat %b expected", label,
                    trim_sat, cal_fail, no_fb, lol, saturated));
    check(en === 1'b1 && hold === 1'b0 && wide === 1'b1 && chop === 1'b0, {label, ": enables in lock"});
    check(trim_i[9:6] === band && trim_q === {band, 6'd32}, {label, ": coarse trims follow the band"});
    check(vctrl > model.vc_low_set && vctrl < model.vc_high_set,
          $sformatf("%s: vctrl %.3f V inside the window", label, vctrl));
    check(model.order === 1'b0, {label, ": ck_q lags ck_i at the pins"});
    error_deg = quadrature_error();
    lsb = lsb_degrees();
    check(error_deg > -lsb - 1e-3 && error_deg < lsb + 1e-3,
          $sformatf("%s: quadrature error %.3f deg within one step of %.3f deg", label, error_deg, lsb));
    bus_read_word(ADDR_STATUS, status);
    check(status[4] === 1'b1 && status[3:0] === {3'd0, saturated}, {label, ": status register reads locked"});
    $display("note: %s: band %0d, trim_i fine %0d, null at %.2f, vctrl %.3f V, quadrature error %.3f deg",
             label, band, trim_i[5:0], null_code, vctrl, error_deg);
  endtask

  // vctrl from the first release of hold to the outcome, extremes solved inside the
  // pump model's segments
  task automatic watch_release(input string set, input int limit_cycles, output int cycles);
    @(negedge hold);
    model.pump.watch();
    wait_outcome(limit_cycles, cycles);
    $display("vctrl_release_high_v = %.4f", model.pump.vctrl_highest);
    $display("vctrl_release_low_v = %.4f", model.pump.vctrl_lowest);
    if (set == "tt" || set == "ss" || set == "ff")
      check(model.pump.vctrl_highest < model.vc_high_set_wide
            && model.pump.vctrl_lowest > model.vc_low_set_wide,
            $sformatf("vctrl %.3f to %.3f V after release, inside the wide window %.3f to %.3f V",
                      model.pump.vctrl_lowest, model.pump.vctrl_highest, model.vc_low_set_wide,
                      model.vc_high_set_wide));
  endtask

  task automatic normal_calibration(input string set, input real phase_ns, input string label,
                                    output real lock_us);
    int cycles;
    apply_set(set);
    null_code = uniform(8.0, 56.0);
    place_null = 1'b1;
    release_reset(phase_ns);
    watch_release(set, 1200, cycles);
    lock_us = since_release_us();
    check(locked === 1'b1, $sformatf("%s: locked within 1200 cycles", label));
    if (locked === 1'b1) begin
      check_calibrated(label);
      hold_lock(3, 64);
    end
  endtask

  // cases
  task automatic case_normal(input string set);
    real lock_us;
    normal_calibration(set, 3.0, {"normal ", set}, lock_us);
    $display("lock_time_us = %.3f", lock_us);
  endtask

  // the ff fit with both dividers free-running the given share above half of 4.0 GHz at the
  // fit's own band, where the circuit holds lock to 1% below its free-running frequency
  task automatic case_off_centre(input real share);
    int cycles, fit_band;
    real lock_us;
    apply_set("ff");
    fit_band = 8 + $rtoi($floor((model.vco_f_band8 - TARGET_HZ) / model.vco_band_step + 0.5));
    model.div_f_free = (1.0 + share) * 0.5 * TARGET_HZ + model.div_coarse_step * (fit_band - 8.0);
    null_code = uniform(8.0, 56.0);
    place_null = 1'b1;
    release_reset(3.0);
    watch_release("ff", 1200, cycles);
    lock_us = since_release_us();
    $display("note: dividers %.1f%% above centre at band %0d: locked %b in band %0d after %.3f us, dividers locked %b %b",
             100.0 * share, fit_band, locked, band, lock_us, model.dividers.locked_i, model.dividers.locked_q);
    check(locked === 1'b1, "locked within 1200 cycles");
    check(model.dividers.locked_i === 1'b1 && model.dividers.locked_q === 1'b1, "both dividers locked to the vco");
    if (locked === 1'b1) begin
      check_calibrated("off centre");
      hold_lock(3, 64);
    end
  endtask

  task automatic case_fb_dead();
    int cycles, expected;
    apply_set("tt");
    model.fb_dead = 1.0;
    expected = 5 * 64 + 138;
    release_reset(3.0);
    cycles = 0;
    while (cal_fail !== 1'b1 && cycles < 2000) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    $display("note: cal_fail after %0d cycles, %.3f us (computed %0d)", cycles, since_release_us(), expected);
    check(cycles == expected, $sformatf("cal_fail after %0d cycles, computed %0d", cycles, expected));
    repeat (2) @(posedge clk);
    check(no_fb === 1'b1 && locked === 1'b0 && hold === 1'b1, "no_fb set, hold, not locked");
    check(band === 4'd0 && trim_sat === 1'b1, "every count read 0, band 0 and trim_sat");
    repeat (500) @(posedge clk);
    check(cal_fail === 1'b1 && locked === 1'b0 && en === 1'b1 && hold === 1'b1, "stays failed");
  endtask

  task automatic case_count_phase(input int step);
    real lock_us;
    fb4_shift_ns = 4.0 * step;
    reseed(100 + step);
    normal_calibration("tt", 3.0, $sformatf("fb4 shifted %.1f ns", fb4_shift_ns), lock_us);
    hold_lock(5, 64);
  endtask

  task automatic case_offset(input real offset_steps, input real offset_volts, input real null_at);
    int cycles, free_code, offset_code;
    real offset, error_deg;
    logic [15:0] ends;
    apply_set("tt");
    null_code = null_at;
    place_null = 1'b1;
    release_reset(3.0);
    wait_outcome(1200, cycles);
    check_calibrated("offset-free");
    free_code = trim_i[5:0];

    offset = offset_volts != 0.0 ? offset_volts : offset_steps * lsb_degrees() * model.det_gain;
    model.det_offset = offset;
    release_reset(5.0);
    wait_outcome(1200, cycles);
    check(locked === 1'b1, "locked with the offset");
    offset_code = trim_i[5:0];
    bus_read_word(ADDR_TRIM_RESULT, ends);
    error_deg = quadrature_error();
    $display("note: offset %.2f mV (%.2f steps): end codes %0d and %0d, loaded %0d, offset-free %0d, null %.2f, error %.3f deg",
             offset * 1e3, offset / (lsb_degrees() * model.det_gain), ends[5:0], ends[13:8],
             offset_code, free_code, null_code, error_deg);
    check(offset_code - null_code <= 1.0 && null_code - offset_code <= 1.0,
          $sformatf("code %0d within one step of the null at %.2f", offset_code, null_code));
    check(error_deg > -lsb_degrees() - 1e-3 && error_deg < lsb_degrees() + 1e-3,
          $sformatf("quadrature error %.3f deg at the pins within one step of %.3f deg", error_deg,
                    lsb_degrees()));
    check(ends[13:8] != ends[5:0], "the two chopped passes see the offset");
  endtask

  task automatic case_drift(input logic low_side);
    int cycles, chosen;
    real lock_volts, drift_volts, start_hz, end_hz, lock_us;
    apply_set("tt");
    place_null = 1'b1;
    null_code = 27.3;
    release_reset(3.0);
    @(negedge hold);
    chosen = band;

    // lock 45 mV inside a narrow threshold, then drift out past it
    lock_volts = low_side ? model.vc_low_set + 0.045 : model.vc_high_set - 0.045;
    drift_volts = low_side ? 0.5 * (model.vc_low_set + model.vc_low_set_wide)
                           : 0.5 * (model.vc_high_set + model.vc_high_set_wide);
    start_hz = TARGET_HZ - model.kvco * (lock_volts - model.vco_v0)
               + model.vco_band_step * ($itor(chosen) - 8.0);
    model.vco_f_band8 = start_hz;
    wait_outcome(1200, cycles);
    check(locked === 1'b1 && band === chosen, "locked near the threshold in the searched band");
    $display("note: locked at %.3f V, narrow thresholds %.3f and %.3f V", vctrl, model.vc_low_set,
             model.vc_high_set);
    end_hz = start_hz + model.kvco * (lock_volts - drift_volts);
    for (int i = 1; i <= 20; i++) begin
      model.vco_f_band8 = start_hz + (end_hz - start_hz) * i / 20.0;
      repeat (16) @(posedge clk);
    end
    hold_lock(3, 64);
    check(low_side ? vctrl < model.vc_low_set : vctrl > model.vc_high_set,
          $sformatf("vctrl %.3f V beyond the narrow threshold after the drift", vctrl));
    check(lol === 1'b0 && locked === 1'b1, "no lol after the drift");
  endtask

  task automatic case_window(input logic [7:0] written, input logic [7:0] expected);
    int cycles, limit;
    logic [15:0] readback;
    real lock_us;
    apply_set("tt");
    null_code = 40.6;
    place_null = 1'b1;
    release_reset(3.0);
    repeat (3) @(posedge clk);
    bus_write_word(ADDR_WINDOW, {8'd0, written});
    bus_read_word(ADDR_WINDOW, readback);
    check(readback[7:0] === expected, $sformatf("window reads %0d after writing %0d", readback[7:0], written));
    limit = 40 + 4 * (8 + expected + 20) + 2 * 3 * (expected + 16) + 40 + 14 * 14 + 100;
    wait_outcome(limit, cycles);
    lock_us = since_release_us();
    $display("note: window %0d: locked %b after %.3f us", expected, locked, lock_us);
    check(locked === 1'b1, $sformatf("locked within %0d cycles", limit));
    if (locked === 1'b1) begin
      check_calibrated($sformatf("window %0d", expected));
      hold_lock(3, expected);
    end
  endtask

  task automatic case_rail(input real half_widths, input real shift_fraction, input logic expect_step);
    int cycles, chosen, expected_band;
    real lock_us, centre_hz;
    apply_set("tt");
    null_code = 33.7;
    place_null = 1'b1;
    release_reset(3.0);
    @(negedge hold);
    chosen = band;
    repeat ($rtoi(shift_fraction * 64.0)) @(posedge clk);

    // 4.0 GHz placed the given number of window half-widths from the band's centre
    centre_hz = TARGET_HZ - model.kvco * (window_centre() - model.vco_v0 + half_widths * window_half_width());
    model.vco_f_band8 = centre_hz + model.vco_band_step * ($itor(chosen) - 8.0);
    expected_band = expect_step ? (half_widths > 0.0 ? chosen - 1 : chosen + 1) : chosen;
    wait_outcome(1600, cycles);
    lock_us = since_release_us();
    $display("note: searched band %0d, locked %b in band %0d at %.3f V after %.3f us", chosen, locked,
             band, vctrl, lock_us);
    check(band === expected_band[3:0], $sformatf("band %0d, expected %0d", band, expected_band));
    check(locked === 1'b1, "locked");
    if (locked === 1'b1) begin
      check_calibrated("rail");
      hold_lock(3, 64);
    end
    if (expect_step && shift_fraction == 0.0) $display("lock_time_retry_us = %.3f", lock_us);
  endtask

  // the tt set moved so that the band search ends one band from an end of the bank. Both
  // dividers sit 60% of their locking range from half of 4.0 GHz at the end band, on the side
  // the step takes them to, so that they hold lock over every band the search visits. Acquire
  // must then step onto the end band and flag it. With clamp set the VCO moves again after that
  // step, so the next railed reading is clamped at the end band and the third gives cal_fail.
  task automatic case_rail_end(input logic top, input logic clamp);
    int cycles, chosen, end_band;
    real lock_us, centre_hz, half_widths;
    apply_set("tt");
    end_band = top ? 15 : 0;
    half_widths = top ? -1.3 : 1.3;
    centre_hz = TARGET_HZ - model.kvco * (window_centre() - model.vco_v0);
    model.vco_f_band8 = centre_hz + model.vco_band_step * ($itor(end_band) + (top ? -1.0 : 1.0) - 8.0);
    model.div_f_free = 0.5 * TARGET_HZ + (top ? -0.6 * model.div_lock_high : 0.6 * model.div_lock_low)
                       + model.div_coarse_step * ($itor(end_band) - 8.0);
    null_code = 33.7;
    place_null = 1'b1;
    release_reset(3.0);
    @(negedge hold);
    chosen = band;
    check(chosen == end_band + (top ? -1 : 1), $sformatf("band search ends at %0d, one from %0d", chosen, end_band));

    // 4.0 GHz placed 1.3 window half-widths beyond the searched band's centre
    centre_hz = TARGET_HZ - model.kvco * (window_centre() - model.vco_v0 + half_widths * window_half_width());
    model.vco_f_band8 = centre_hz + model.vco_band_step * ($itor(chosen) - 8.0);
    if (clamp) begin
      wait (band === end_band[3:0] || cal_fail === 1'b1);
      model.vco_f_band8 = model.vco_f_band8 + (top ? 1.0 : -1.0) * model.vco_band_step;
    end
    wait_outcome(1600, cycles);
    lock_us = since_release_us();
    $display("note: searched band %0d, locked %b, cal_fail %b, trim_sat %b in band %0d at %.3f V after %.3f us",
             chosen, locked, cal_fail, trim_sat, band, vctrl, lock_us);
    check(band === end_band[3:0], $sformatf("band %0d, expected %0d", band, end_band));
    if (clamp) begin
      check(cal_fail === 1'b1 && locked === 1'b0, "cal_fail after a clamped step");
      check(trim_sat === 1'b1, $sformatf("trim_sat %b with cal_fail at band %0d", trim_sat, band));
    end else begin
      check(locked === 1'b1, "locked");
      if (locked === 1'b1) begin
        check_calibrated("end band", 1'b1);
        hold_lock(3, 64);
      end
    end
  endtask

  task automatic case_restart();
    int cycles;
    apply_set("tt");
    model.q_leads = 1.0;
    null_code = 29.4;
    place_null = 1'b1;
    release_reset(3.0);
    wait_outcome(1200, cycles);
    check_calibrated("first calibration, Q leading");
    check(iq_swap === 1'b1, "iq_swap set with Q leading");

    for (int restart = 0; restart < 2; restart++) begin
      force vc_high_logic = 1'b1;
      @(negedge en);
      #1;
      release vc_high_logic;
      check(lol === 1'b1, "lol raised");
      bus_write_word(ADDR_STATUS, 16'h0008);
      @(posedge clk);
      #1;
      check(lol === 1'b0, "lol clears on writing one");
      check(iq_swap === 1'b0 && band === 4'd8 && trim_i === {4'd8, 6'd32} && hold === 1'b1,
            "restart reloads the reset values");
      if (restart == 1) model.q_leads = 0.0;
      cycles = 0;
      while (locked !== 1'b1 && cycles < 1200) begin
        @(posedge clk);
        cycles++;
      end
      check_calibrated(restart == 0 ? "restart with Q kept" : "restart with Q flipped");
      check(iq_swap === (restart == 0 ? 1'b1 : 1'b0), "iq_swap follows divider Q's state");
    end
  endtask

  task automatic case_halt();
    int cycles;
    logic [3:0] band_locked;
    logic [9:0] trim_locked;
    logic [15:0] status;
    apply_set("tt");
    null_code = 41.3;
    place_null = 1'b1;
    release_reset(3.0);
    repeat (3) @(posedge clk);
    bus_write_word(ADDR_CONTROL, 16'h0000);
    wait_outcome(1200, cycles);
    check_calibrated("before lol");
    band_locked = band;
    trim_locked = trim_i;

    force vc_high_logic = 1'b1;
    @(posedge lol);
    repeat (4) @(posedge clk);
    release vc_high_logic;
    repeat (200) @(posedge clk);
    bus_read_word(ADDR_STATUS, status);
    check(status[11:8] === 4'd10 && locked === 1'b0, "halted after lol without auto_restart");
    check(en === 1'b1 && hold === 1'b0 && wide === 1'b0, "pump on and narrow window in halt");
    check(band === band_locked && trim_i === trim_locked && iq_swap === 1'b0, "codes held in halt");

    bus_write_word(ADDR_CONTROL, 16'h0002);
    @(negedge en);
    #1;
    check(lol === 1'b0 && band === 4'd8, "a written restart clears lol and reloads the codes");
    cycles = 0;
    while (locked !== 1'b1 && cal_fail !== 1'b1 && cycles < 1200) begin
      @(posedge clk);
      cycles++;
    end
    check_calibrated("after a written restart");
  endtask

  task automatic case_registers();
    logic [15:0] value;
    apply_set("tt");
    model.fb_dead = 1.0;
    release_reset(3.0);
    repeat (3) @(posedge clk);
    bus_read_word(ADDR_CONTROL, value);
    check(value === 16'h0001, "control resets with auto_restart");
    bus_read_word(ADDR_WINDOW, value);
    check(value === 16'd64, "window resets to 64");
    bus_read_word(ADDR_BAND, value);
    check(value === 16'd8, "band reads 8");
    bus_read_word(ADDR_TRIM_I, value);
    check(value === {6'd0, 4'd8, 6'd32}, "trim_i reads its reset value");
    bus_read_word(ADDR_TRIM_Q, value);
    check(value === {6'd0, 4'd8, 6'd32}, "trim_q reads its reset value");
    bus_write_word(ADDR_WINDOW, 16'd5);
    bus_read_word(ADDR_WINDOW, value);
    check(value === 16'd32, "window clamps at 32");
    bus_write_word(ADDR_WINDOW, 16'd255);
    bus_read_word(ADDR_WINDOW, value);
    check(value === 16'd128, "window clamps at 128");
    bus_write_word(ADDR_WINDOW, 16'd48);
    bus_read_word(ADDR_WINDOW, value);
    check(value === 16'd48, "window takes 48");
    bus_write_word(ADDR_CONTROL, 16'h0000);
    bus_read_word(ADDR_CONTROL, value);
    check(value === 16'h0000, "auto_restart clears");
    wait (cal_fail === 1'b1);
    bus_read_word(ADDR_COUNT, value);
    check(value === 16'h8000, "last count reads a timeout");
    bus_read_word(ADDR_STATUS, value);
    check(value[3:0] === 4'b0111 && value[11:8] === 4'd11, "status shows trim_sat, cal_fail, no_fb and the fail state");
    bus_write_word(ADDR_STATUS, 16'h0002);
    bus_read_word(ADDR_STATUS, value);
    check(value[3:0] === 4'b0101 && cal_fail === 1'b0, "cal_fail clears on writing one");
    bus_write_word(ADDR_WINDOW, 16'd64);
    bus_write_word(ADDR_CONTROL, 16'h0003);
    repeat (2) @(posedge clk);
    #1;
    check(trim_sat === 1'b0 && no_fb === 1'b0 && en === 1'b0, "a written restart clears the flags");

    // the vco returns once the restart has reloaded band 8, since at band 0 the dividers
    // lie outside their locking range
    @(posedge en);
    model.fb_dead = 0.0;
    bus_read_word(ADDR_CONTROL, value);
    check(value === 16'h0001, "restart bit reads 0");
    place_null = 1'b1;
    null_code = 18.2;
    wait (locked === 1'b1 || cal_fail === 1'b1);
    check_calibrated("calibration after a written restart");
  endtask

  // a case that hangs fails on simulated time
  localparam real WATCHDOG_NS = 200000.0;

  initial begin
    #(WATCHDOG_NS);
    check(1'b0, "finished within 200 us of simulated time");
    finish_case();
  end

  // every case, by index
  task automatic run_case(input int index, input logic execute, output string name);
    name = "";
    case (index)
      0: begin name = "normal_tt"; if (execute) case_normal("tt"); end
      1: begin name = "normal_ss"; if (execute) case_normal("ss"); end
      2: begin name = "normal_ff"; if (execute) case_normal("ff"); end
      3: begin name = "normal_low"; if (execute) case_normal("low"); end
      4: begin name = "normal_high"; if (execute) case_normal("high"); end
      5: begin name = "normal_random_1"; if (execute) begin reseed(11); case_normal("random"); end end
      6: begin name = "normal_random_2"; if (execute) begin reseed(12); case_normal("random"); end end
      7: begin name = "normal_random_3"; if (execute) begin reseed(13); case_normal("random"); end end
      8: begin name = "normal_random_4"; if (execute) begin reseed(14); case_normal("random"); end end
      9: begin name = "fb_dead"; if (execute) case_fb_dead(); end
      10: begin name = "registers"; if (execute) case_registers(); end
      11: begin name = "fb4_phase_00ns"; if (execute) case_count_phase(0); end
      12: begin name = "fb4_phase_04ns"; if (execute) case_count_phase(1); end
      13: begin name = "fb4_phase_08ns"; if (execute) case_count_phase(2); end
      14: begin name = "fb4_phase_12ns"; if (execute) case_count_phase(3); end
      15: begin name = "fb4_phase_16ns"; if (execute) case_count_phase(4); end
      16: begin name = "fb4_phase_20ns"; if (execute) case_count_phase(5); end
      17: begin name = "fb4_phase_24ns"; if (execute) case_count_phase(6); end
      18: begin name = "fb4_phase_28ns"; if (execute) case_count_phase(7); end
      19: begin name = "offset_steps_plus"; if (execute) case_offset(1.3, 0.0, 20.1); end
      20: begin name = "offset_steps_minus"; if (execute) case_offset(-1.3, 0.0, 20.1); end
      21: begin name = "offset_12mv_plus"; if (execute) case_offset(0.0, 12e-3, 37.6); end
      22: begin name = "offset_12mv_minus"; if (execute) case_offset(0.0, -12e-3, 37.6); end
      23: begin name = "drift_low"; if (execute) case_drift(1'b1); end
      24: begin name = "drift_high"; if (execute) case_drift(1'b0); end
      25: begin name = "window_min"; if (execute) case_window(8'd32, 8'd32); end
      26: begin name = "window_max"; if (execute) case_window(8'd128, 8'd128); end
      27: begin name = "restart_q_leading"; if (execute) case_restart(); end
      28: begin name = "rail_high_step"; if (execute) case_rail(1.3, 0.0, 1'b1); end
      29: begin name = "rail_low_step"; if (execute) case_rail(-1.3, 0.0, 1'b1); end
      30: begin name = "rail_high_step_phase_1"; if (execute) case_rail(1.3, 0.33, 1'b1); end
      31: begin name = "rail_high_step_phase_2"; if (execute) case_rail(1.3, 0.67, 1'b1); end
      32: begin name = "rail_high_hold"; if (execute) case_rail(0.7, 0.0, 1'b0); end
      33: begin name = "rail_low_hold"; if (execute) case_rail(-0.7, 0.0, 1'b0); end
      34: begin name = "halt_after_lol"; if (execute) case_halt(); end
      35: begin name = "divider_off_centre_ff"; if (execute) case_off_centre(0.015); end
      36: begin name = "rail_low_step_onto_band_15"; if (execute) case_rail_end(1'b1, 1'b0); end
      37: begin name = "rail_high_step_onto_band_0"; if (execute) case_rail_end(1'b0, 1'b0); end
      38: begin name = "rail_low_clamped_at_band_15"; if (execute) case_rail_end(1'b1, 1'b1); end
      39: begin name = "rail_high_clamped_at_band_0"; if (execute) case_rail_end(1'b0, 1'b1); end
      default: ;
    endcase
  endtask

  initial begin
    string name;
    int found;
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "logic bench: +case=NAME or +case=list is required");
    if (case_name == "list") begin
      for (int index = 0; index < 100; index++) begin
        run_case(index, 1'b0, name);
        if (name != "") $display("listed case %s", name);
      end
      $finish;
    end
    found = -1;
    for (int index = 0; index < 100; index++) begin
      run_case(index, 1'b0, name);
      if (name == case_name) found = index;
    end
    if (found < 0)
      $fatal(1, "logic bench: unknown case %s", case_name);
    $display("case %s begin", case_name);
    read_ranges();
    reseed(1000 + found);
    run_case(found, 1'b1, name);
    finish_case();
  end

endmodule
