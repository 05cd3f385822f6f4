`timescale 1ns/1fs

module nqc_loop_model (
  input  logic       \ref ,
  input  logic       en,
  input  logic       hold,
  input  logic       fb_rst,
  input  logic       chop,
  input  logic       iq_swap,
  input  logic       wide,
  input  logic [3:0] band,
  input  logic [9:0] trim_i,
  input  logic [9:0] trim_q,
  output logic       fb,
  output logic       fb4,
  output logic       clk,
  output logic       vc_low,
  output logic       vc_high,
  output logic       qerr,
  output logic       order,
  output real        vctrl
);

  // Parameters come from +NAME=value, else from the defaults below. The initialisers
  // run before any initial block, so a bench that overwrites one hierarchically
  // must do so after time 0.
  function automatic real argument(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value))
      return value;
    return fallback;
  endfunction

  // supply, pump and filter
  real vdd = argument("vdd", 1.8);
  real icp_up = argument("icp_up", 400e-6);
  real icp_dn = argument("icp_dn", 400e-6);
  real pump_offset_charge = argument("pump_offset_charge", 0.0);
  real r_filter = argument("r_filter", 13.2e3);
  real c1 = argument("c1", 27.6e-12);
  real c2 = argument("c2", 1.38e-12);
  real pfd_reset = argument("pfd_reset", 200e-12);

  // vco
  real kvco = argument("kvco", 80e6);
  real vco_v0 = argument("vco_v0", 0.9);
  real vco_f_band8 = argument("vco_f_band8", 4.0e9);
  real vco_band_step = argument("vco_band_step", 32e6);
  real vco_tune_low = argument("vco_tune_low", -48e6);
  real vco_tune_high = argument("vco_tune_high", 48e6);

  // vctrl window
  real vc_low_set = argument("vc_low_set", 0.50);
  real vc_low_clear = argument("vc_low_clear", 0.535);
  real vc_high_set = argument("vc_high_set", 1.30);
  real vc_high_clear = argument("vc_high_clear", 1.265);
  real vc_low_set_wide = argument("vc_low_set_wide", 0.40);
  real vc_low_clear_wide = argument("vc_low_clear_wide", 0.435);
  real vc_high_set_wide = argument("vc_high_set_wide", 1.40);
  real vc_high_clear_wide = argument("vc_high_clear_wide", 1.365);

  // quadrature detector
  real det_gain = argument("det_gain", 26.4e-3);
  real det_offset = argument("det_offset", 0.0);
  real det_tau = argument("det_tau", 10e-9);

  // divider pair
  real div_f_free = argument("div_f_free", 2.0e9);
  real div_coarse_step = argument("div_coarse_step", 16e6);
  real div_fine_step = argument("div_fine_step", 0.333e6);
  real div_lock_low = argument("div_lock_low", 45e6);
  real div_lock_high = argument("div_lock_high", 45e6);
  real q_leads = argument("q_leads", 0.0);

  // feedback path
  real fb_delay = argument("fb_delay", 465e-12);
  real fb_dead = argument("fb_dead", 0.0);

  // release retimer, and its state at time 0
  real retime_delay = argument("retime_delay", 150e-12);
  real hold_start = argument("hold_start", 1.0);
  real fb_rst_start = argument("fb_rst_start", 0.0);

  logic up, dn, alive, fb_count;
  logic hold_ref, fb_rst_ref, hold_pump, fb_rst_divider;
  real vc1, f_vco, theta_i, theta_q, spacing, pin_spacing, averaged;
  logic locked_i, locked_q;

  real vseg_t0, vseg_y0, vseg_a1, vseg_a3, vseg_tau;
  integer vseg_count;
  real pseg_t0, pseg_y0, pseg_a1, pseg_a2, pseg_a3, pseg_tau;
  integer pseg_count;
  real iseg_t0, iseg_y0, iseg_a1, iseg_a2, iseg_a3, iseg_tau;
  integer iseg_count;

  always_comb alive = en === 1'b1 && !(fb_dead > 0.5);

  // iq_swap inverts the Q pair in the output buffers
  assign pin_spacing = iq_swap === 1'b1 ? spacing + 180.0 : spacing;

  nqc_prescaler_model reference_prescaler (.in(\ref ), .out(clk));

  // hold and fb_rst reach the pump and the feedback divider retime_delay after a ref
  // edge. While en is low the retimer holds hold set and fb_rst clear, and it keeps that
  // state after en rises until the next ref edge. A bench that starts with en high gives
  // the state at time 0 as hold_start and fb_rst_start, as a deck pins it.
  initial begin
    hold_ref = hold_start > 0.5;
    fb_rst_ref = fb_rst_start > 0.5;
  end

  always @(posedge \ref )
    if (en === 1'b1) begin
      hold_ref <= #(retime_delay * 1e9) hold;
      fb_rst_ref <= #(retime_delay * 1e9) fb_rst;
    end

  always @(en, hold_ref, fb_rst_ref)
    if (en !== 1'b1 && (hold_ref !== 1'b1 || fb_rst_ref !== 1'b0)) begin
      hold_ref <= 1'b1;
      fb_rst_ref <= 1'b0;
    end

  always_comb begin
    hold_pump = en === 1'b1 ? hold_ref : 1'b1;
    fb_rst_divider = en === 1'b1 ? fb_rst_ref : 1'b0;
  end

  nqc_pfd_model pfd (
    .\ref (\ref ), .fb(fb), .en(en), .pfd_reset(pfd_reset), .up(up), .dn(dn)
  );

  nqc_charge_pump_model pump (
    .up(up), .dn(dn), .en(en), .hold(hold_pump),
    .vdd(vdd), .icp_up(icp_up), .icp_dn(icp_dn),
    .pump_offset_charge(pump_offset_charge), .r_filter(r_filter), .c1(c1), .c2(c2), .closed(alive),
    .vctrl(vctrl), .vc1(vc1),
    .seg_t0(vseg_t0), .seg_y0(vseg_y0), .seg_a1(vseg_a1), .seg_a3(vseg_a3),
    .seg_tau(vseg_tau), .seg_count(vseg_count)
  );

  nqc_vco_model vco (
    .enable(alive), .band(band),
    .kvco(kvco), .vco_v0(vco_v0), .vco_f_band8(vco_f_band8), .vco_band_step(vco_band_step),
    .vco_tune_low(vco_tune_low), .vco_tune_high(vco_tune_high),
    .vseg_t0(vseg_t0), .vseg_y0(vseg_y0), .vseg_a1(vseg_a1), .vseg_a3(vseg_a3),
    .vseg_tau(vseg_tau), .vseg_count(vseg_count),
    .seg_t0(pseg_t0), .seg_y0(pseg_y0), .seg_a1(pseg_a1), .seg_a2(pseg_a2), .seg_a3(pseg_a3),
    .seg_tau(pseg_tau), .seg_count(pseg_count), .frequency(f_vco)
  );

  nqc_divider_pair_model dividers (
    .enable(alive), .trim_i(trim_i), .trim_q(trim_q),
    .div_f_free(div_f_free), .div_coarse_step(div_coarse_step), .div_fine_step(div_fine_step),
    .div_lock_low(div_lock_low), .div_lock_high(div_lock_high), .q_leads(q_leads),
    .vseg_t0(pseg_t0), .vseg_y0(pseg_y0), .vseg_a1(pseg_a1), .vseg_a2(pseg_a2),
    .vseg_a3(pseg_a3), .vseg_tau(pseg_tau), .vseg_count(pseg_count),
    .seg_t0(iseg_t0), .seg_y0(iseg_y0), .seg_a1(iseg_a1), .seg_a2(iseg_a2), .seg_a3(iseg_a3),
    .seg_tau(iseg_tau), .seg_count(iseg_count),
    .theta_i(theta_i), .theta_q(theta_q), .spacing(spacing),
    .locked_i(locked_i), .locked_q(locked_q)
  );

  nqc_feedback_divider_model feedback_divider (
    .rst(fb_rst_divider), .fb_delay(fb_delay),
    .seg_t0(iseg_t0), .seg_y0(iseg_y0), .seg_a1(iseg_a1), .seg_a2(iseg_a2), .seg_a3(iseg_a3),
    .seg_tau(iseg_tau), .seg_count(iseg_count), .fb(fb_count)
  );

  // a dead VCO or bias leaves fb low whatever the divider's last state
  always_comb fb = fb_count && !(fb_dead > 0.5);

  nqc_prescaler_model feedback_prescaler (.in(fb), .out(fb4));

  nqc_vctrl_window_model window (
    .wide(wide),
    .vc_low_set(vc_low_set), .vc_low_clear(vc_low_clear),
    .vc_high_set(vc_high_set), .vc_high_clear(vc_high_clear),
    .vc_low_set_wide(vc_low_set_wide), .vc_low_clear_wide(vc_low_clear_wide),
    .vc_high_set_wide(vc_high_set_wide), .vc_high_clear_wide(vc_high_clear_wide),
    .vseg_t0(vseg_t0), .vseg_y0(vseg_y0), .vseg_a1(vseg_a1), .vseg_a3(vseg_a3),
    .vseg_tau(vseg_tau), .vseg_count(vseg_count),
    .vc_low(vc_low), .vc_high(vc_high)
  );

  nqc_quadrature_detector_model detector (
    .\ref (\ref ), .chop(chop), .spacing(pin_spacing),
    .det_gain(det_gain), .det_offset(det_offset), .det_tau(det_tau),
    .qerr(qerr), .order(order), .averaged(averaged)
  );

  // input codes
  always @(posedge \ref ) begin
    assert (^{en, hold, fb_rst, chop, iq_swap, wide} !== 1'bx)
      else $error("loop model: unknown control input");
    assert (en !== 1'b1 || ^{band, trim_i, trim_q} !== 1'bx)
      else $error("loop model: unknown band or trim code");
    assert (^{fb, fb4, clk, vc_low, vc_high, qerr, order} !== 1'bx)
      else $error("loop model: unknown output");
  end

endmodule
