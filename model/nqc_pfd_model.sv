`timescale 1ns/1fs

// tri-state pfd, both outputs cleared pfd_reset after both are high
module nqc_pfd_model (
  input  logic \ref ,
  input  logic fb,
  input  logic en,
  input  real  pfd_reset,
  output logic up,
  output logic dn
);

  logic reset = 1'b0;

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge \ref or posedge reset)
    if (reset)
      up <= 1'b0;
    else if (en === 1'b1)
      up <= 1'b1;

  always @(posedge fb or posedge reset)
    if (reset)
      dn <= 1'b0;
    else if (en === 1'b1)
      dn <= 1'b1;

  always @(up, dn)
    if (up && dn)
      reset <= #(pfd_reset * 1e9) 1'b1;
    else if (!up && !dn)
      reset <= 1'b0;

  always @(negedge en) begin
    up <= 1'b0;
    dn <= 1'b0;
  end

  always @(posedge \ref ) begin
    assert (^{up, dn} !== 1'bx) else $error("pfd: up or dn unknown");
    assert (pfd_reset > 0.0 && pfd_reset < 2e-9) else $error("pfd: reset pulse %g s", pfd_reset);
  end

endmodule
