module nqc_control (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        fb4,
  input  logic        qerr,
  input  logic        order,
  input  logic        vc_low,
  input  logic        vc_high,
  input  logic        bus_en,
  input  logic        bus_write,
  input  logic [2:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,
  output logic        en,
  output logic        hold,
  output logic        fb_rst,
  output logic        chop,
  output logic        iq_swap,
  output logic        wide,
  output logic [3:0]  band,
  output logic [9:0]  trim_i,
  output logic [9:0]  trim_q,
  output logic        trim_sat,
  output logic        cal_fail,
  output logic        no_fb,
  output logic        lol,
  output logic        locked
);

  typedef enum logic [3:0] {
    IDLE        = 4'd0,
    START       = 4'd1,
    BAND_SETTLE = 4'd2,
    BAND_COUNT  = 4'd3,
    ACQUIRE     = 4'd4,
    STEP        = 4'd5,
    ORDER       = 4'd6,
    TRIM_WAIT   = 4'd7,
    TRIM_DECIDE = 4'd8,
    LOCKED      = 4'd9,
    HALT        = 4'd10,
    FAIL        = 4'd11,
    ALIGN       = 4'd12
  } state_t;

  typedef enum logic [1:0] {PASS_CHOP0, PASS_CHOP1, FINAL_CHOP0, FINAL_CHOP1} trim_phase_t;

  localparam logic [3:0] BAND_RESET = 4'd8;
  localparam logic [5:0] FINE_RESET = 6'd32;
  localparam logic [9:0] START_CYCLES = 10'd16;
  localparam logic [9:0] SETTLE_CYCLES = 10'd8;
  localparam logic [9:0] ORDER_SPACING = 10'd4;
  localparam logic [3:0] ORDER_SAMPLES = 4'd8;
  localparam logic [3:0] DECISIONS = 4'd8;
  localparam logic [3:0] MAJORITY = 4'd5;
  localparam logic [3:0] MINORITY = 4'd3;
  localparam logic [1:0] STEP_LIMIT = 2'd2;
  localparam logic [9:0] ALIGN_CYCLES = 10'd1;

  // qerr passes its own synchroniser, so waiting 6 cycles gives the averager the 4 cycles it needs
  localparam logic [9:0] TRIM_WAIT_CYCLES = 10'd6;

  state_t      state;
  trim_phase_t trim_phase;

  logic        rst_n_clk;
  logic        qerr_sync, order_sync, vc_low_sync, vc_high_sync;
  logic        auto_restart, restart;
  logic [7:0]  window;
  logic [3:0]  flags_clear;

  logic        count_start, count_busy, count_done, count_timed_out, count_cancel;
  logic [9:0]  count;
  logic [7:0]  count_window;
  logic [9:0]  last_count;
  logic        last_timed_out;
  logic [8:0]  target;
  logic signed [10:0] count_error;
  logic        count_close, railed, monitoring;
  logic [9:0]  acquire_limit;

  logic [9:0]  timer;
  logic [1:0]  band_bit;
  logic [1:0]  steps;
  logic        first_good;
  logic [3:0]  samples, ones;
  logic [3:0]  ones_next;
  logic [2:0]  sar_bit;
  logic [5:0]  fine, sar_kept, final_code;
  logic [5:0]  end_code_chop0, end_code_chop1;
  logic [5:0]  end_code_mean;
  logic        raise, lower, raise_chop0, lower_chop0;
  logic [3:0]  band_kept;

  nqc_reset_sync u_reset (
    .clock       (clk),
    .reset_n     (rst_n),
    .reset_n_sync(rst_n_clk)
  );

  nqc_sync #(.WIDTH(4)) u_inputs (
    .clock  (clk),
    .reset_n(rst_n_clk),
    .d      ({qerr, order, vc_low, vc_high}),
    .q      ({qerr_sync, order_sync, vc_low_sync, vc_high_sync})
  );

  nqc_freq_counter u_counter (
    .clk         (clk),
    .rst_n       (rst_n_clk),
    .fb4_rst_n   (rst_n),
    .fb4         (fb4),
    .start       (count_start),
    .cancel      (count_cancel),
    .window      (window),
    .busy        (count_busy),
    .done        (count_done),
    .timed_out   (count_timed_out),
    .count       (count),
    .count_window(count_window)
  );

  nqc_registers u_registers (
    .clk           (clk),
    .rst_n         (rst_n_clk),
    .bus_en        (bus_en),
    .bus_write     (bus_write),
    .bus_addr      (bus_addr),
    .bus_wdata     (bus_wdata),
    .bus_rdata     (bus_rdata),
    .band          (band),
    .trim_i        (trim_i),
    .trim_q        (trim_q),
    .last_count    (last_count),
    .last_timed_out(last_timed_out),
    .flags         ({lol, no_fb, cal_fail, trim_sat}),
    .locked        (locked),
    .state         (state),
    .end_code_chop0(end_code_chop0),
    .end_code_chop1(end_code_chop1),
    .auto_restart  (auto_restart),
    .window        (window),
    .restart       (restart),
    .flags_clear   (flags_clear)
  );

  // count evaluation, against the window that the count used
  assign target = {count_window, 1'b0};
  assign count_error = $signed({1'b0, count}) - $signed({2'b00, target});
  assign count_close = !count_timed_out && (count_error >= -11'sd2) && (count_error <= 11'sd2);
  assign railed = vc_low_sync || vc_high_sync;
  assign acquire_limit = 10'd3 * {2'b00, count_window} + 10'd48;

  assign monitoring = (state == ACQUIRE) || (state == ORDER) || (state == TRIM_WAIT)
                   || (state == TRIM_DECIDE) || (state == LOCKED);
  assign count_start = (monitoring && !count_busy && !count_done)
                    || (state == BAND_SETTLE && timer == SETTLE_CYCLES - 10'd1);
  assign count_cancel = (state == IDLE);

  // comparator decisions
  assign ones_next = ones + {3'd0, qerr_sync ^ chop};
  assign raise = (ones_next >= MAJORITY);
  assign lower = (ones_next <= MINORITY);
  assign sar_kept = raise ? fine : (fine & ~(6'd1 << sar_bit));
  assign end_code_mean = 6'(({1'b0, end_code_chop0} + {1'b0, sar_kept} + 7'd1) >> 1);
  assign final_code = (raise_chop0 && raise && fine != 6'd63) ? fine + 6'd1
                    : (lower_chop0 && lower && fine != 6'd0) ? fine - 6'd1
                    : fine;
  assign band_kept = (!count_timed_out && count >= {1'b0, target}) ? band
                   : (band & ~(4'd1 << band_bit));

  assign trim_i = {band, fine};
  assign trim_q = {band, FINE_RESET};

  // sequencer
  always_ff @(posedge clk or negedge rst_n_clk) begin
    if (!rst_n_clk) begin
      state <= IDLE;
      trim_phase <= PASS_CHOP0;
      timer <= '0;
      band <= BAND_RESET;
      fine <= FINE_RESET;
      chop <= 1'b0;
      iq_swap <= 1'b0;
      band_bit <= 2'd3;
      steps <= '0;
      first_good <= 1'b0;
      samples <= '0;
      ones <= '0;
      sar_bit <= 3'd5;
      end_code_chop0 <= '0;
      end_code_chop1 <= '0;
      raise_chop0 <= 1'b0;
      lower_chop0 <= 1'b0;
      trim_sat <= 1'b0;
      cal_fail <= 1'b0;
      no_fb <= 1'b0;
      lol <= 1'b0;
      last_count <= '0;
      last_timed_out <= 1'b0;
    end else begin
      timer <= timer + 10'd1;

      // flags clear on a written restart or by writing ones to status
      if (restart) begin
        trim_sat <= 1'b0;
        cal_fail <= 1'b0;
        no_fb <= 1'b0;
        lol <= 1'b0;
      end else begin
        if (flags_clear[0]) trim_sat <= 1'b0;
        if (flags_clear[1]) cal_fail <= 1'b0;
        if (flags_clear[2]) no_fb <= 1'b0;
        if (flags_clear[3]) lol <= 1'b0;
      end

      if (count_done) begin
        last_count <= count;
        last_timed_out <= count_timed_out;
        if (count_timed_out) no_fb <= 1'b1;
      end

      if (restart) begin
        state <= IDLE;
      end else begin
        case (state)

          // every reset value is reloaded here on each restart
          IDLE: begin
            band <= BAND_RESET;
            fine <= FINE_RESET;
            chop <= 1'b0;
            iq_swap <= 1'b0;
            trim_phase <= PASS_CHOP0;
            band_bit <= 2'd3;
            steps <= '0;
            first_good <= 1'b0;
            state <= START;
            timer <= '0;
          end

          START: begin
            if (timer == START_CYCLES - 10'd1) begin
              state <= BAND_SETTLE;
              timer <= '0;
            end
          end

          // binary band search, a higher code is a lower frequency
          BAND_SETTLE: begin
            if (timer == SETTLE_CYCLES - 10'd1) state <= BAND_COUNT;
          end

          BAND_COUNT: begin
            if (count_done) begin
              timer <= '0;
              if (band_bit == 2'd0) begin
                band <= band_kept;
                if (band_kept == 4'd0 || band_kept == 4'd15) trim_sat <= 1'b1;
                state <= ALIGN;
              end else begin
                band <= band_kept | (4'd1 << (band_bit - 2'd1));
                band_bit <= band_bit - 2'd1;
                state <= BAND_SETTLE;
              end
            end
          end

          // acquire, with a railed vctrl stepping the band towards the window
          ACQUIRE: begin
            if (count_done) begin
              if (count_timed_out) begin
                cal_fail <= 1'b1;
                state <= FAIL;
              end else if (railed) begin
                first_good <= 1'b0;
                if (steps == STEP_LIMIT) begin
                  cal_fail <= 1'b1;
                  state <= FAIL;
                end else begin
                  steps <= steps + 2'd1;
                  if (vc_high_sync && band != 4'd0) band <= band - 4'd1;
                  else if (!vc_high_sync && band != 4'd15) band <= band + 4'd1;
                  if (vc_high_sync ? band <= 4'd1 : band >= 4'd14) trim_sat <= 1'b1;
                  state <= STEP;
                  timer <= '0;
                end
              end else if (count_close) begin
                first_good <= 1'b1;
                if (first_good) begin
                  state <= ORDER;
                  timer <= '0;
                  samples <= '0;
                  ones <= '0;
                end
              end else begin
                first_good <= 1'b0;
              end
            end else if (timer == acquire_limit - 10'd1) begin
              cal_fail <= 1'b1;
              state <= FAIL;
            end
          end

          // the feedback divider is held in reset for the last cycles before acquire
          ALIGN, STEP: begin
            if (timer == (state == ALIGN ? ALIGN_CYCLES : SETTLE_CYCLES) - 10'd1) begin
              state <= ACQUIRE;
              timer <= '0;
            end
          end

          // I/Q order, majority of 8 samples
          ORDER: begin
            if (timer == ORDER_SPACING - 10'd1) begin
              timer <= '0;
              samples <= samples + 4'd1;
              ones <= ones + {3'd0, order_sync};
              if (samples == ORDER_SAMPLES - 4'd1) begin
                iq_swap <= (ones + {3'd0, order_sync}) >= MAJORITY;
                state <= TRIM_WAIT;
                trim_phase <= PASS_CHOP0;
                sar_bit <= 3'd5;
                fine <= FINE_RESET;
                chop <= 1'b0;
              end
            end
          end

          // two chopped SAR passes on trim_i's fine code, then the final move
          TRIM_WAIT: begin
            if (timer == TRIM_WAIT_CYCLES - 10'd1) begin
              state <= TRIM_DECIDE;
              timer <= '0;
              ones <= '0;
            end
          end

          TRIM_DECIDE: begin
            ones <= ones_next;
            if (timer == {6'd0, DECISIONS} - 10'd1) begin
              state <= TRIM_WAIT;
              timer <= '0;
              case (trim_phase)
                PASS_CHOP0, PASS_CHOP1: begin
                  if (sar_bit != 3'd0) begin
                    fine <= sar_kept | (6'd1 << (sar_bit - 3'd1));
                    sar_bit <= sar_bit - 3'd1;
                  end else if (trim_phase == PASS_CHOP0) begin
                    end_code_chop0 <= sar_kept;
                    trim_phase <= PASS_CHOP1;
                    sar_bit <= 3'd5;
                    fine <= FINE_RESET;
                    chop <= 1'b1;
                  end else begin
                    end_code_chop1 <= sar_kept;
                    fine <= end_code_mean;
                    trim_phase <= FINAL_CHOP0;
                    chop <= 1'b0;
                  end
                end
                FINAL_CHOP0: begin
                  raise_chop0 <= raise;
                  lower_chop0 <= lower;
                  trim_phase <= FINAL_CHOP1;
                  chop <= 1'b1;
                end
                default: begin
                  fine <= final_code;
                  if (end_code_chop0 == 6'd0 || end_code_chop0 == 6'd63
                      || end_code_chop1 == 6'd0 || end_code_chop1 == 6'd63
                      || final_code == 6'd0 || final_code == 6'd63)
                    trim_sat <= 1'b1;
                  chop <= 1'b0;
                  state <= LOCKED;
                end
              endcase
            end
          end

          LOCKED, HALT, FAIL: ;

          default: state <= IDLE;
        endcase

        // loss of lock from the moment acquire declares it
        if (count_done && (state == ORDER || state == TRIM_WAIT || state == TRIM_DECIDE
                           || state == LOCKED)) begin
          if (!count_close || railed) begin
            lol <= 1'b1;
            if (auto_restart) state <= IDLE;
            else state <= HALT;
          end
        end
      end
    end
  end

  // enables follow the state one cycle later
  always_ff @(posedge clk or negedge rst_n_clk) begin
    if (!rst_n_clk) begin
      en <= 1'b0;
      hold <= 1'b1;
      fb_rst <= 1'b0;
      wide <= 1'b0;
      locked <= 1'b0;
    end else begin
      en <= (state != IDLE);
      hold <= !(monitoring || state == HALT);
      fb_rst <= (state == ALIGN) || (state == STEP && timer >= SETTLE_CYCLES - ALIGN_CYCLES);
      wide <= (state == ORDER) || (state == TRIM_WAIT) || (state == TRIM_DECIDE) || (state == LOCKED);
      locked <= (state == LOCKED);
    end
  end

endmodule
