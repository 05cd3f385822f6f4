`timescale 1ns/1fs

// pump held up from 10 ns with the plan's filter, the loop closed or open by +closed
module nqc_pump_rail_tb;

  logic up = 1'b0;
  logic closed;
  real vctrl, vc1, seg_t0, seg_y0, seg_a1, seg_a3, seg_tau;
  integer seg_count, closed_value;

  nqc_charge_pump_model pump (
    .up(up), .dn(1'b0), .en(1'b1), .hold(1'b0), .vdd(1.8), .icp_up(400e-6), .icp_dn(400e-6),
    .pump_offset_charge(0.0), .r_filter(13.2e3), .c1(27.6e-12), .c2(1.38e-12), .closed(closed),
    .vctrl(vctrl), .vc1(vc1), .seg_t0(seg_t0), .seg_y0(seg_y0), .seg_a1(seg_a1), .seg_a3(seg_a3),
    .seg_tau(seg_tau), .seg_count(seg_count)
  );

  initial begin
    if (!$value$plusargs("closed=%d", closed_value))
      $fatal(1, "pump_rail: +closed=0 or 1 is required");
    closed = closed_value != 0;
    #10 pump.watch();
    up = 1'b1;
    #400;
    $display("vctrl_v = %.4f", vctrl);
    $display("highest_v = %.4f", pump.vctrl_highest);
    up = 1'b0;
    #20;
    $finish;
  end

endmodule
