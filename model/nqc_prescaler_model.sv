`timescale 1ns/1fs

// divide-by-4, output delay in ns
module nqc_prescaler_model #(
  parameter real DELAY_NS = 0.2
) (
  input  logic in,
  output logic out
);

  logic [1:0] count = 2'd0;

  initial out = 1'b0;

  always @(posedge in) begin
    count = count + 2'd1;
    out <= #(DELAY_NS) count[1];
    assert (^count !== 1'bx) else $error("prescaler: state unknown");
  end

endmodule
