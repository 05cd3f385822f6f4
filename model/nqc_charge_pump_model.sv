`timescale 1ns/1fs

// pump into r in series with c1, and c2, solved exactly between pump events
module nqc_charge_pump_model (
  input  logic   up,
  input  logic   dn,
  input  logic   en,
  input  logic   hold,
  input  real    vdd,
  input  real    icp_up,
  input  real    icp_dn,
  input  real    pump_offset_charge,
  input  real    r_filter,
  input  real    c1,
  input  real    c2,
  input  logic   closed,
  output real    vctrl,
  output real    vc1,
  output real    seg_t0,
  output real    seg_y0,
  output real    seg_a1,
  output real    seg_a3,
  output real    seg_tau,
  output integer seg_count
);

  nqc_segment segment();

  integer published = 0;

  real state_time = 0.0;
  real state_vctrl = 0.0;
  real state_vc1 = 0.0;
  real current = 0.0;
  real rail_time = -1.0;
  integer railed = 0;
  logic recheck = 1'b0;
  logic paired = 1'b0;
  logic ready = 1'b0;
  logic tick = 1'b0;
  logic running = 1'b0;
  logic reported = 1'b0;
  event replan;

  // extremes of vctrl since watch() was last called, found inside every segment
  real vctrl_highest = 0.0;
  real vctrl_lowest = 0.0;

  function automatic real now();
    now = $realtime * 1e-9;
  endfunction

  function automatic real total_c();
    total_c = c1 + c2;
  endfunction

  function automatic real filter_tau();
    filter_tau = r_filter * c1 * c2 / (c1 + c2);
  endfunction

  // capacitor voltages after span at the present current
  task automatic evaluate(input real span, output real v_out, output real v1_out);
    real mean, difference, final_difference;
    if (railed != 0) begin
      v_out = railed > 0 ? vdd : 0.0;
      v1_out = v_out + (state_vc1 - v_out) * $exp(-span / (r_filter * c1));
    end else begin
      mean = (c1 * state_vc1 + c2 * state_vctrl) / total_c() + current * span / total_c();
      final_difference = current * r_filter * c1 / total_c();
      difference = final_difference
                   + (state_vctrl - state_vc1 - final_difference) * $exp(-span / filter_tau());
      v_out = mean + c1 / total_c() * difference;
      v1_out = mean - c2 / total_c() * difference;
    end
  endtask

  task automatic track(input real span);
    real v_out, v1_out, a1, a3, tau, ratio, turn;
    evaluate(span, v_out, v1_out);
    if (v_out > vctrl_highest) vctrl_highest = v_out;
    if (v_out < vctrl_lowest) vctrl_lowest = v_out;
    if (railed == 0) begin
      a1 = current / total_c();
      a3 = c1 / total_c() * (current * r_filter * c1 / total_c() - (state_vctrl - state_vc1));
      tau = filter_tau();
      ratio = a3 != 0.0 ? -a1 * tau / a3 : -1.0;
      if (ratio > 0.0 && ratio < 1.0) begin
        turn = -tau * $ln(ratio);
        if (turn < span) begin
          evaluate(turn, v_out, v1_out);
          if (v_out > vctrl_highest) vctrl_highest = v_out;
          if (v_out < vctrl_lowest) vctrl_lowest = v_out;
        end
      end
    end
  endtask

  task automatic watch();
    real v_out, v1_out;
    evaluate(now() - state_time, v_out, v1_out);
    vctrl_highest = v_out;
    vctrl_lowest = v_out;
  endtask

  task automatic advance();
    real v_out, v1_out;
    track(now() - state_time);
    evaluate(now() - state_time, v_out, v1_out);
    state_vctrl = v_out;
    state_vc1 = v1_out;
    state_time = now();
  endtask

  // once for each run of the pump, since a closed loop never takes vctrl to a rail
  task automatic hit_rail(input integer side);
    state_vctrl = side > 0 ? vdd : 0.0;
    railed = side;
    if (running && closed === 1'b1 && !reported)
      $error("pump: vctrl reached the rail at %g V with the loop closed", state_vctrl);
    reported = reported || running;
  endtask

  // a railed output stays there while the net current still pushes it outwards
  task automatic check_rail();
    real net;
    if (railed != 0) begin
      net = current + (state_vc1 - state_vctrl) / r_filter;
      if ((railed > 0 && net <= 0.0) || (railed < 0 && net >= 0.0))
        railed = 0;
    end
  endtask

  task automatic publish();
    real to_top, to_bottom, horizon;
    seg_t0 = state_time;
    seg_y0 = state_vctrl;
    seg_tau = filter_tau();
    if (railed != 0) begin
      seg_a1 = 0.0;
      seg_a3 = 0.0;
    end else begin
      seg_a1 = current / total_c();
      seg_a3 = c1 / total_c() * (current * r_filter * c1 / total_c() - (state_vctrl - state_vc1));
    end
    vctrl = state_vctrl;
    vc1 = state_vc1;

    rail_time = -1.0;
    recheck = 0;
    if (railed == 0 && (seg_a1 != 0.0 || seg_a3 != 0.0)) begin
      horizon = segment.reach(seg_a1, seg_a3, seg_tau);
      to_top = segment.level_crossing(seg_y0, seg_a1, seg_a3, seg_tau, vdd, horizon);
      to_bottom = segment.level_crossing(seg_y0, seg_a1, seg_a3, seg_tau, 0.0, horizon);
      if (to_top > 0.0)
        rail_time = state_time + to_top;
      if (to_bottom > 0.0 && (rail_time < 0.0 || state_time + to_bottom < rail_time))
        rail_time = state_time + to_bottom;
      if (rail_time < 0.0 && horizon < 1e-3) begin
        rail_time = state_time + horizon;
        recheck = 1;
      end
    end
    // every update gets its own count, so that none is lost within a time step
    published = published + 1;
    seg_count <= published;
    -> replan;
  endtask

  task automatic preset(input real vctrl_start, input real vc1_start);
    state_time = now();
    state_vctrl = vctrl_start;
    state_vc1 = vc1_start;
    railed = 0;
    check_rail();
    publish();
  endtask

  initial begin
    seg_count = 0;
    state_vctrl = 0.5 * vdd;
    state_vc1 = 0.5 * vdd;
    ready = 1'b1;
    publish();
  end

  // pump and hold
  always @(up, dn, en, hold) if (ready) begin
    real next;
    logic preset_now, reset_done;
    preset_now = hold === 1'b1 && (state_vctrl != 0.5 * vdd || state_vc1 != 0.5 * vdd);
    next = 0.0;
    if (hold !== 1'b1 && en === 1'b1) begin
      if (up === 1'b1)
        next = next + icp_up;
      if (dn === 1'b1)
        next = next - icp_dn;
    end

    // the switches' net charge, measured with ref and fb aligned, lands as
    // both pulses end
    if (up === 1'b1 && dn === 1'b1)
      paired = 1'b1;
    reset_done = paired && up !== 1'b1 && dn !== 1'b1;
    if (reset_done)
      paired = 1'b0;

    running = hold !== 1'b1 && en === 1'b1;
    if (!running)
      reported = 1'b0;

    // unchanged current keeps the segment
    if (next != current || preset_now || (reset_done && pump_offset_charge != 0.0)) begin
      advance();
      current = next;
      // the offset charge can itself take vctrl to a rail
      if (reset_done && running && railed == 0) begin
        state_vctrl = state_vctrl + pump_offset_charge / c2;
        if (state_vctrl <= 0.0)
          hit_rail(-1);
        else if (state_vctrl >= vdd)
          hit_rail(1);
      end
      if (preset_now) begin
        state_vctrl = 0.5 * vdd;
        state_vc1 = 0.5 * vdd;
        railed = 0;
      end
      check_rail();
      publish();
    end
  end

  // rails
  initial forever begin
    if (rail_time >= 0.0) begin
      fork
        #((rail_time > now() ? rail_time - now() : 0.0) * 1e9) begin
          advance();
          if (!recheck) begin
            hit_rail(state_vctrl > 0.5 * vdd ? 1 : -1);
            check_rail();
          end
          publish();
        end
        @(replan);
      join_any
      disable fork;
    end else
      @(replan);
  end

  // vctrl readout and checks every 8 ns, besides each new segment
  always #4 tick = ~tick;

  always @(posedge tick) if (ready) begin
    real v_out, v1_out;
    evaluate(now() - state_time, v_out, v1_out);
    vctrl = v_out;
    vc1 = v1_out;
    track(now() - state_time);
    assert (^{en, hold} !== 1'bx && (hold === 1'b1 || en === 1'b0 || ^{up, dn} !== 1'bx))
      else $error("pump: unknown control input");
    assert (icp_up > 0.0 && icp_dn > 0.0 && r_filter > 0.0 && c1 > 0.0 && c2 > 0.0)
      else $error("pump: non-positive pump or filter parameter");
  end

endmodule
