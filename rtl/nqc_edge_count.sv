module nqc_edge_count (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       request,
  output logic [8:0] count,
  output logic       acknowledge
);

  logic reset_n_sync;
  logic request_sync;

  nqc_reset_sync u_reset (
    .clock       (clock),
    .reset_n     (reset_n),
    .reset_n_sync(reset_n_sync)
  );

  nqc_sync u_request (
    .clock  (clock),
    .reset_n(reset_n_sync),
    .d      (request),
    .q      (request_sync)
  );

  // the count restarts on the first edge of each request and saturates
  always_ff @(posedge clock or negedge reset_n_sync) begin
    if (!reset_n_sync) begin
      count <= '0;
      acknowledge <= 1'b0;
    end else begin
      acknowledge <= request_sync;
      if (request_sync) begin
        if (!acknowledge) count <= 9'd1;
        else if (count != '1) count <= count + 9'd1;
      end
    end
  end

endmodule
