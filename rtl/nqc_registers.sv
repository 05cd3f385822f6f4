module nqc_registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bus_en,
  input  logic        bus_write,
  input  logic [2:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,
  input  logic [3:0]  band,
  input  logic [9:0]  trim_i,
  input  logic [9:0]  trim_q,
  input  logic [9:0]  last_count,
  input  logic        last_timed_out,
  input  logic [3:0]  flags,
  input  logic        locked,
  input  logic [3:0]  state,
  input  logic [5:0]  end_code_chop0,
  input  logic [5:0]  end_code_chop1,
  output logic        auto_restart,
  output logic [7:0]  window,
  output logic        restart,
  output logic [3:0]  flags_clear
);

  localparam logic [7:0] WINDOW_MIN = 8'd32;
  localparam logic [7:0] WINDOW_MAX = 8'd128;

  localparam logic [2:0] ADDR_CONTROL = 3'd0;
  localparam logic [2:0] ADDR_BAND = 3'd1;
  localparam logic [2:0] ADDR_TRIM_I = 3'd2;
  localparam logic [2:0] ADDR_TRIM_Q = 3'd3;
  localparam logic [2:0] ADDR_WINDOW = 3'd4;
  localparam logic [2:0] ADDR_COUNT = 3'd5;
  localparam logic [2:0] ADDR_STATUS = 3'd6;
  localparam logic [2:0] ADDR_TRIM_RESULT = 3'd7;

  logic write, read;
  logic [7:0] window_written;
  logic unused_wdata;

  assign write = bus_en && bus_write;
  assign read = bus_en && !bus_write;
  assign window_written = bus_wdata[7:0];
  assign unused_wdata = ^bus_wdata[15:8];

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      auto_restart <= 1'b1;
      window <= 8'd64;
      restart <= 1'b0;
      flags_clear <= '0;
    end else begin
      restart <= 1'b0;
      flags_clear <= '0;
      if (write) begin
        case (bus_addr)
          ADDR_CONTROL: begin
            auto_restart <= bus_wdata[0];
            restart <= bus_wdata[1];
          end
          ADDR_WINDOW: begin
            if (window_written < WINDOW_MIN) window <= WINDOW_MIN;
            else if (window_written > WINDOW_MAX) window <= WINDOW_MAX;
            else window <= window_written;
          end
          ADDR_STATUS: flags_clear <= bus_wdata[3:0];
          default: ;
        endcase
      end
    end
  end

  // registered read data
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bus_rdata <= '0;
    end else if (read) begin
      case (bus_addr)
        ADDR_CONTROL: bus_rdata <= {15'd0, auto_restart};
        ADDR_BAND: bus_rdata <= {12'd0, band};
        ADDR_TRIM_I: bus_rdata <= {6'd0, trim_i};
        ADDR_TRIM_Q: bus_rdata <= {6'd0, trim_q};
        ADDR_WINDOW: bus_rdata <= {8'd0, window};
        ADDR_COUNT: bus_rdata <= {last_timed_out, 5'd0, last_count};
        ADDR_STATUS: bus_rdata <= {4'd0, state, 3'd0, locked, flags};
        ADDR_TRIM_RESULT: bus_rdata <= {2'd0, end_code_chop1, 2'd0, end_code_chop0};
        default: bus_rdata <= '0;
      endcase
    end
  end

endmodule
