module nqc_freq_counter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fb4_rst_n,
  input  logic       fb4,
  input  logic       start,
  input  logic       cancel,
  input  logic [7:0] window,
  output logic       busy,
  output logic       done,
  output logic       timed_out,
  output logic [9:0] count,
  output logic [7:0] count_window
);

  typedef enum logic [1:0] {IDLE, ARM, GATE, DRAIN} state_t;

  state_t     state;
  logic       request;
  logic [7:0] gate_cycles;
  logic [8:0] elapsed;
  logic       seen_rise, seen_fall;
  logic [8:0] count_rise, count_fall;
  logic       ack_rise, ack_fall;
  logic       ack_rise_sync, ack_fall_sync;
  logic       acks_low, limit_reached;

  // both edges of fb4, each in its own domain
  nqc_edge_count u_rise (
    .clock      (fb4),
    .reset_n    (fb4_rst_n),
    .request    (request),
    .count      (count_rise),
    .acknowledge(ack_rise)
  );

  nqc_edge_count u_fall (
    .clock      (~fb4),
    .reset_n    (fb4_rst_n),
    .request    (request),
    .count      (count_fall),
    .acknowledge(ack_fall)
  );

  nqc_sync u_ack_rise (
    .clock  (clk),
    .reset_n(rst_n),
    .d      (ack_rise),
    .q      (ack_rise_sync)
  );

  nqc_sync u_ack_fall (
    .clock  (clk),
    .reset_n(rst_n),
    .d      (ack_fall),
    .q      (ack_fall_sync)
  );

  assign busy = (state != IDLE);
  assign acks_low = !ack_rise_sync && !ack_fall_sync;
  assign limit_reached = (elapsed == {1'b0, count_window} + 9'd15);

  // handshake and timeout
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      request <= 1'b0;
      gate_cycles <= '0;
      count_window <= 8'd64;
      elapsed <= '0;
      seen_rise <= 1'b0;
      seen_fall <= 1'b0;
      done <= 1'b0;
      timed_out <= 1'b0;
      count <= '0;
    end else begin
      done <= 1'b0;
      if (cancel) begin
        state <= IDLE;
        request <= 1'b0;
      end else if (state == IDLE) begin
        if (start) begin
          state <= ARM;
          count_window <= window;
          elapsed <= '0;
        end
      end else if (limit_reached) begin
        state <= IDLE;
        request <= 1'b0;
        done <= 1'b1;
        timed_out <= 1'b1;
        count <= '0;
      end else begin
        elapsed <= elapsed + 9'd1;
        case (state)
          ARM: begin
            if (acks_low) begin
              state <= GATE;
              request <= 1'b1;
              gate_cycles <= '0;
              seen_rise <= 1'b0;
              seen_fall <= 1'b0;
            end
          end
          GATE: begin
            seen_rise <= seen_rise || ack_rise_sync;
            seen_fall <= seen_fall || ack_fall_sync;
            gate_cycles <= gate_cycles + 8'd1;
            if (gate_cycles == count_window - 8'd1) begin
              state <= DRAIN;
              request <= 1'b0;
            end
          end
          DRAIN: begin
            seen_rise <= seen_rise || ack_rise_sync;
            seen_fall <= seen_fall || ack_fall_sync;
            if (seen_rise && seen_fall && acks_low) begin
              state <= IDLE;
              done <= 1'b1;
              timed_out <= 1'b0;
              count <= {1'b0, count_rise} + {1'b0, count_fall};
            end
          end
          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
