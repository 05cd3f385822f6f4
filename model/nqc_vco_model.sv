`timescale 1ns/1fs

// f = vco_f_band8 - vco_band_step*(band - 8) + kvco*(vctrl - vco_v0), phase in vco cycles
module nqc_vco_model (
  input  logic       enable,
  input  logic [3:0] band,
  input  real        kvco,
  input  real        vco_v0,
  input  real        vco_f_band8,
  input  real        vco_band_step,
  input  real        vseg_t0,
  input  real        vseg_y0,
  input  real        vseg_a1,
  input  real        vseg_a3,
  input  real        vseg_tau,
  input  integer     vseg_count,
  output real        seg_t0,
  output real        seg_y0,
  output real        seg_a1,
  output real        seg_a2,
  output real        seg_a3,
  output real        seg_tau,
  output integer     seg_count,
  output real        frequency
);

  nqc_segment segment();

  integer published = 0;

  real band_frequency;

  initial begin
    seg_count = 0;
    seg_t0 = 0.0;
    seg_y0 = 0.0;
    seg_a1 = 0.0;
    seg_a2 = 0.0;
    seg_a3 = 0.0;
    seg_tau = 0.0;
    frequency = 0.0;
  end

  always @(vseg_count, band, enable) if (vseg_count > 0) begin
    real start, phase, span, vctrl_now, vctrl_a3;
    start = $realtime * 1e-9;
    phase = segment.value(seg_y0, seg_a1, seg_a2, seg_a3, seg_tau, start - seg_t0);

    // vctrl segment moved to this instant
    span = start - vseg_t0;
    vctrl_now = segment.value(vseg_y0, vseg_a1, 0.0, vseg_a3, vseg_tau, span);
    vctrl_a3 = segment.shifted_a3(vseg_a3, vseg_tau, span);

    band_frequency = vco_f_band8 - vco_band_step * ($itor(band) - 8.0);
    seg_t0 = start;
    seg_y0 = phase;
    seg_tau = vseg_tau;
    if (enable === 1'b1 && ^(band) !== 1'bx) begin
      seg_a1 = band_frequency + kvco * (vctrl_now + vctrl_a3 - vco_v0);
      seg_a2 = 0.5 * kvco * vseg_a1;
      seg_a3 = -kvco * vctrl_a3 * vseg_tau;
      frequency = band_frequency + kvco * (vctrl_now - vco_v0);
    end else begin
      seg_a1 = 0.0;
      seg_a2 = 0.0;
      seg_a3 = 0.0;
      frequency = 0.0;
    end
    // every update gets its own count, so that none is lost within a time step
    published = published + 1;
    seg_count <= published;

    if (enable === 1'b1) begin
      assert (^(band) !== 1'bx) else $error("vco: band code unknown");
      assert (frequency > 0.5 * vco_f_band8 && frequency < 1.5 * vco_f_band8)
        else $error("vco: frequency %g Hz out of range at vctrl %g V", frequency, vctrl_now);
      assert (kvco > 0.0 && vco_band_step > 0.0)
        else $error("vco: kvco and vco_band_step must be positive");
    end
  end

endmodule
