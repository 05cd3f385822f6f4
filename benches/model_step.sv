`timescale 1ns/1fs

// phase step from the state a transistor run measured at its first edge pair
module nqc_model_step_tb;

  localparam logic [9:0] TRIM_CENTRE = {4'd8, 6'd32};

  real init_error, init_vctrl, init_vc1;
  real ref_period = 8e-9;
  real first_ref, first_fb;
  integer cycles;
  logic ref_clock = 1'b0;
  logic fb, fb4, clk, vc_low, vc_high, qerr, order;
  real vctrl;
  real ref_edges[$];
  real fb_edges[$];
  real ref_offsets[$];
  string ref_file;
  integer handle;
  real offset;

  nqc_loop_model model (
    .\ref (ref_clock), .en(1'b1), .hold(1'b0), .fb_rst(1'b0), .chop(1'b0), .iq_swap(1'b0), .wide(1'b1),
    .band(4'd8), .trim_i(TRIM_CENTRE), .trim_q(TRIM_CENTRE),
    .fb(fb), .fb4(fb4), .clk(clk), .vc_low(vc_low), .vc_high(vc_high),
    .qerr(qerr), .order(order), .vctrl(vctrl)
  );

  always @(posedge fb) fb_edges.push_back($realtime * 1e-9);

  initial begin
    if (!$value$plusargs("init_error=%f", init_error) || !$value$plusargs("init_vctrl=%f", init_vctrl)
        || !$value$plusargs("init_vc1=%f", init_vc1) || !$value$plusargs("cycles=%d", cycles))
      $fatal(1, "model_step: init_error, init_vctrl, init_vc1 and cycles are required");
    // the retimer's start state must be the one the transistor run pinned
    if (!$test$plusargs("hold_start=") || !$test$plusargs("fb_rst_start="))
      $fatal(1, "model_step: hold_start and fb_rst_start are required");
    void'($value$plusargs("ref_period=%f", ref_period));
    if (cycles < 1 || init_error <= -0.5 * ref_period || init_error >= 0.5 * ref_period)
      $fatal(1, "model_step: cycles %0d or init_error %g s out of range", cycles, init_error);

    // reference edges of the transistor run, as seconds after its first edge
    if ($value$plusargs("ref_edges=%s", ref_file)) begin
      handle = $fopen(ref_file, "r");
      if (handle == 0)
        $fatal(1, "model_step: cannot open ref_edges file %s", ref_file);
      while ($fscanf(handle, "%f", offset) == 1)
        ref_offsets.push_back(offset);
      if (!$feof(handle))
        $fatal(1, "model_step: %s holds something other than numbers", ref_file);
      $fclose(handle);
      if (ref_offsets.size() < cycles + 1 || ref_offsets[0] != 0.0)
        $fatal(1, "model_step: %s needs %0d edges from 0, it has %0d", ref_file, cycles + 1, ref_offsets.size());
      for (int k = 1; k <= cycles; k++)
        if (ref_offsets[k] - ref_offsets[k - 1] <= 0.5 * ref_period)
          $fatal(1, "model_step: reference edges %0d and %0d of %s are too close", k - 1, k, ref_file);
    end else
      for (int k = 0; k <= cycles; k++)
        ref_offsets.push_back(k * ref_period);

    // loaded at the start as well, so that the oscillators run at the measured
    // state's frequency before the first pair. The divider's locked phase
    // follows the VCO frequency, and a start at vdd/2 would shift ck_i.
    #0.001;
    model.pump.preset(init_vctrl, init_vc1);

    // first edge pair, 10 ns in
    first_ref = 10e-9 + (init_error < 0.0 ? -init_error : 0.0);
    first_fb = first_ref + init_error;
    model.feedback_divider.first_edge(first_fb);

    // the measured state applies at the earlier edge of the pair
    #(((first_ref < first_fb ? first_ref : first_fb) - $realtime * 1e-9) * 1e9);
    model.pump.preset(init_vctrl, init_vc1);
    #((first_ref - $realtime * 1e-9) * 1e9);

    for (int k = 0; k <= cycles; k++) begin
      #((first_ref + ref_offsets[k] - $realtime * 1e-9) * 1e9);
      ref_edges.push_back($realtime * 1e-9);
      ref_clock = 1'b1;
      #(0.5 * ref_period * 1e9);
      ref_clock = 1'b0;
    end
    #(0.5 * ref_period * 1e9);

    // each reference edge against the nearest feedback edge
    for (int k = 0; k < cycles; k++) begin
      real best;
      int found;
      found = 0;
      foreach (fb_edges[j])
        if (found == 0 || (fb_edges[j] - ref_edges[k]) ** 2 < best ** 2) begin
          best = fb_edges[j] - ref_edges[k];
          found = 1;
        end
      if (found == 0)
        $fatal(1, "model_step: no feedback edge");
      $display("error %0d %.9e", k, best);
    end
    $display("done");
    $finish;
  end

endmodule
