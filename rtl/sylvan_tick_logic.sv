// Control logic of sylvan-tick on the buffered reference clock.
module sylvan_tick_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reg_we,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  input  logic       fb,
  input  logic       phase_ok,
  output logic       lock,
  output logic [6:0] therm,
  output logic [1:0] ratio_sel,
  output logic       pd_core,
  output logic       bypass_core,
  output logic       startup_en,
  output logic       preset,
  output logic       pfd_en,
  output logic       div_rst
);

  typedef enum logic [2:0] {
    RESET     = 3'd0,
    BIAS      = 3'd1,
    SEARCH    = 3'd2,
    CLOSE     = 3'd3,
    WAIT_LOCK = 3'd4,
    LOCKED    = 3'd5
  } state_t;

  localparam logic [1:0] ADDR_CTRL   = 2'd0;
  localparam logic [1:0] ADDR_RATIO  = 2'd1;
  localparam logic [1:0] ADDR_BAND   = 2'd2;
  localparam logic [1:0] ADDR_STATUS = 2'd3;

  localparam logic [7:0] BIAS_LAST    = 8'd31;   // 32 cycles
  localparam logic [7:0] SETTLE_LAST  = 8'd3;    // 4 cycles before a count
  localparam logic [7:0] TRIAL_LAST   = 8'd35;   // 4 + 32 cycles
  localparam logic [7:0] COUNT_TARGET = 8'd32;
  localparam logic [7:0] COUNT_SLACK  = 8'd4;
  localparam logic [6:0] LOCK_LAST    = 7'd63;   // 64 cycles of phase_ok
  localparam logic [7:0] WAIT_LAST    = 8'd255;  // 256 cycles

  // RESET SYNCHRONISER
  logic [1:0] rst_sync;
  logic       rst_core_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_core_n = rst_sync[1];

  // DIVIDED-CLOCK COUNTER
  // The fb domain is cleared by div_rst, which holds the divider still, so the
  // counter never leaves reset close to an fb edge.
  logic [7:0] fb_binary;
  logic [7:0] fb_gray;
  logic [7:0] fb_next;

  assign fb_next = fb_binary + 8'd1;

  always_ff @(posedge fb or posedge div_rst)
    if (div_rst) begin
      fb_binary <= 8'd0;
      fb_gray   <= 8'd0;
    end else begin
      fb_binary <= fb_next;
      fb_gray   <= fb_next ^ (fb_next >> 1);
    end

  // COUNT IN THE REFERENCE DOMAIN
  // The synchroniser runs on the falling edge, half a period from where the fb
  // edge lands in lock, so that no capture in lock straddles a changing count
  // and loss of lock needs the same drift either way. gray_sync therefore
  // reaches the rising-edge logic through a half-period path.
  logic [7:0] gray_meta;
  logic [7:0] gray_sync;
  logic [7:0] fb_count;

  always_ff @(negedge clk or negedge rst_core_n)
    if (!rst_core_n) begin
      gray_meta <= 8'd0;
      gray_sync <= 8'd0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
    end

  function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
    for (int i = 0; i < 8; i++)
      gray_to_binary[i] = ^(gray >> i);
  endfunction

  assign fb_count = gray_to_binary(gray_sync);

  // REGISTERS
  logic       pd;
  logic       bypass;
  logic       auto_relock;
  logic [1:0] ratio;
  logic [2:0] band_code;
  logic       band_override;
  logic       lol;
  logic       cal_fail;
  logic [2:0] band;
  state_t     state;

  logic write_ctrl;
  logic write_ratio;
  logic write_band;
  logic write_status;
  logic clear_lol;

  assign write_ctrl   = reg_we && reg_addr == ADDR_CTRL;
  assign write_ratio  = reg_we && reg_addr == ADDR_RATIO;
  assign write_band   = reg_we && reg_addr == ADDR_BAND;
  assign write_status = reg_we && reg_addr == ADDR_STATUS;
  assign clear_lol    = write_status && reg_wdata[1];

  // Values after this edge, so that a write and its effect on the sequencer
  // land on the same edge.
  logic       pd_next;
  logic       bypass_next;
  logic [1:0] ratio_next;
  logic       band_override_next;
  logic [2:0] band_code_next;

  assign pd_next            = write_ctrl  ? reg_wdata[0]   : pd;
  assign bypass_next        = write_ctrl  ? reg_wdata[1]   : bypass;
  assign ratio_next         = write_ratio ? reg_wdata[1:0] : ratio;
  assign band_override_next = write_band  ? reg_wdata[7]   : band_override;
  assign band_code_next     = write_band  ? reg_wdata[2:0] : band_code;

  always_ff @(posedge clk or negedge rst_core_n)
    if (!rst_core_n) begin
      pd            <= 1'b0;
      bypass        <= 1'b0;
      auto_relock   <= 1'b1;
      ratio         <= 2'd2;
      band_code     <= 3'd0;
      band_override <= 1'b0;
    end else begin
      pd            <= pd_next;
      bypass        <= bypass_next;
      ratio         <= ratio_next;
      band_override <= band_override_next;
      band_code     <= band_code_next;
      if (write_ctrl) auto_relock <= reg_wdata[2];
    end

  always_comb
    case (reg_addr)
      ADDR_CTRL:   reg_rdata = {5'd0, auto_relock, bypass, pd};
      ADDR_RATIO:  reg_rdata = {6'd0, ratio};
      ADDR_BAND:   reg_rdata = {band_override, 4'd0, band_code};
      default:     reg_rdata = {1'b0, band, 1'b0, cal_fail, lol, lock};
    endcase

  // PHASE_OK RETIMING
  logic phase_ok_q;

  always_ff @(posedge clk or negedge rst_core_n)
    if (!rst_core_n) phase_ok_q <= 1'b0;
    else             phase_ok_q <= phase_ok;

  // BAND SEARCH ARITHMETIC
  logic [7:0] timer;
  logic [7:0] window_start;
  logic [7:0] window_count;
  logic [7:0] count_error;
  logic       count_slow;
  logic [1:0] trial;
  logic [2:0] trial_bit;
  logic [2:0] kept_band;
  logic [2:0] neighbour;
  logic [2:0] best_band;
  logic [7:0] best_error;

  assign window_count = fb_count - window_start;
  assign count_slow   = window_count < COUNT_TARGET;
  assign count_error  = count_slow ? COUNT_TARGET - window_count : window_count - COUNT_TARGET;
  assign trial_bit    = 3'b100 >> trial;
  assign kept_band    = count_slow ? band : band & ~trial_bit;

  // The last binary trial is always odd, so its neighbour toward the target
  // is in range except above band 7, where band 6 is counted instead.
  always_comb
    if (count_slow) neighbour = band == 3'd7 ? 3'd6 : band + 3'd1;
    else            neighbour = band - 3'd1;

  // LOSS OF LOCK
  // In LOCKED the timer counts reference cycles from 1 and window_start holds
  // the divided count at entry, so slip stays within one count in lock.
  logic [7:0] slip;
  logic       lost;

  assign slip = fb_count - window_start - timer;
  assign lost = !(slip == 8'd0 || slip == 8'd1 || slip == 8'hff);

  // SEQUENCER
  logic hold;
  logic restart;

  assign hold    = pd_next || bypass_next || ratio_next == 2'd3;
  assign restart = write_ratio || write_band;

  state_t     state_next;
  logic [7:0] timer_next;
  logic [6:0] ok_run;
  logic [6:0] ok_run_next;
  logic [1:0] trial_next;
  logic [2:0] band_next;
  logic [2:0] best_band_next;
  logic [7:0] best_error_next;
  logic [7:0] window_start_next;
  logic       cal_fail_next;
  logic       lol_next;

  always_comb begin
    state_next        = state;
    timer_next        = timer + 8'd1;
    ok_run_next       = 7'd0;
    trial_next        = trial;
    band_next         = band;
    best_band_next    = best_band;
    best_error_next   = best_error;
    window_start_next = window_start;
    cal_fail_next     = cal_fail;
    lol_next          = lol && !clear_lol;

    case (state)
      RESET: begin
        state_next = BIAS;
        timer_next = 8'd0;
      end

      BIAS:
        if (timer == BIAS_LAST) begin
          state_next = SEARCH;
          if (band_override) state_next = CLOSE;
          timer_next = 8'd0;
          trial_next = 2'd0;
          band_next  = band_override ? band_code : 3'd4;
        end

      SEARCH: begin
        if (timer == SETTLE_LAST)
          window_start_next = fb_count;
        if (timer == TRIAL_LAST) begin
          timer_next = 8'd0;
          trial_next = trial + 2'd1;
          case (trial)
            2'd0, 2'd1: band_next = kept_band | (trial_bit >> 1);
            2'd2: begin
              band_next       = neighbour;
              best_band_next  = band;
              best_error_next = count_error;
            end
            default: begin
              state_next = CLOSE;
              if (count_error < best_error) begin
                best_band_next  = band;
                best_error_next = count_error;
              end
              band_next     = best_band_next;
              cal_fail_next = best_error_next > COUNT_SLACK;
            end
          endcase
        end
      end

      CLOSE: begin
        state_next = WAIT_LOCK;
        timer_next = 8'd0;
      end

      WAIT_LOCK: begin
        ok_run_next = phase_ok_q ? ok_run + 7'd1 : 7'd0;
        if (phase_ok_q && ok_run == LOCK_LAST) begin
          state_next        = LOCKED;
          timer_next        = 8'd1;
          window_start_next = fb_count;
        end else if (timer == WAIT_LAST) begin
          cal_fail_next = 1'b1;
        end
      end

      LOCKED:
        if (lost) begin
          lol_next   = 1'b1;
          state_next = WAIT_LOCK;
          if (auto_relock) state_next = BIAS;
          timer_next = 8'd0;
        end

      default: state_next = RESET;
    endcase

    // Restarts and holds override the sequence above.
    if (restart && state != RESET) begin
      state_next = BIAS;
      timer_next = 8'd0;
    end
    if (hold) begin
      state_next = RESET;
      timer_next = 8'd0;
    end

    if (state_next == BIAS && state != BIAS)
      cal_fail_next = 1'b0;
    if (state_next == BIAS && band_override_next)
      band_next = band_code_next;
    if (ratio_next == 2'd3)
      cal_fail_next = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_core_n)
    if (!rst_core_n) begin
      state        <= RESET;
      timer        <= 8'd0;
      ok_run       <= 7'd0;
      trial        <= 2'd0;
      band         <= 3'd0;
      best_band    <= 3'd0;
      best_error   <= 8'd0;
      window_start <= 8'd0;
      cal_fail     <= 1'b0;
      lol          <= 1'b0;
    end else begin
      state        <= state_next;
      timer        <= timer_next;
      ok_run       <= ok_run_next;
      trial        <= trial_next;
      band         <= band_next;
      best_band    <= best_band_next;
      best_error   <= best_error_next;
      window_start <= window_start_next;
      cal_fail     <= cal_fail_next;
      lol          <= lol_next;
    end

  // CORE CONTROLS
  // Registered from the next state so that the divider's asynchronous reset
  // and the analog switches never see a decoding glitch.
  always_ff @(posedge clk or negedge rst_core_n)
    if (!rst_core_n) begin
      lock        <= 1'b0;
      pd_core     <= 1'b0;
      bypass_core <= 1'b0;
      startup_en  <= 1'b0;
      preset      <= 1'b1;
      pfd_en      <= 1'b0;
      div_rst     <= 1'b1;
    end else begin
      lock        <= state_next == LOCKED;
      pd_core     <= pd_next || bypass_next;
      bypass_core <= bypass_next;
      startup_en  <= state_next == BIAS;
      preset      <= state_next == RESET || state_next == BIAS || state_next == SEARCH;
      pfd_en      <= state_next == WAIT_LOCK || state_next == LOCKED;
      div_rst     <= state_next == RESET || state_next == BIAS || state_next == CLOSE;
    end

  always_comb
    for (int i = 0; i < 7; i++)
      therm[i] = band > i;

  assign ratio_sel = ratio == 2'd3 ? 2'd2 : ratio;

endmodule
