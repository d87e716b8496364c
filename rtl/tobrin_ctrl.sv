// Start-up sequencer, band search, lock detection and register block of Tobrin.
module tobrin_ctrl (
  input  logic       ctrl_clk,      // reference / 2 (80 MHz at rate 1)
  input  logic       cnt_clk,       // divider output / 4 (40 MHz on frequency)
  input  logic       rst_n,         // asynchronous assert, release synchronised inside
  input  logic [2:0] reg_addr,      // register bus, synchronous to ctrl_clk
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  output logic       bias_en, vco_en, mode_h, mode_l,
  output logic [3:0] bank,
  output logic       g0, g1,        // pump gain code {g1,g0}
  output logic       ss_en,         // sampler pump enable
  output logic       fll_en,        // helper pump enable
  output logic       wide,          // helper PFD wide window
  output logic       hold,          // vctrl and the filter's zero node held at vcm
  input  logic       up, dn,        // helper PFD pulses, asynchronous, as short as 100 ps
  input  logic       low, high,     // vctrl window comparators, asynchronous
  output logic       lock, out_of_band, cal_fail
);

  // WAITS IN CTRL_CLK CYCLES
  localparam logic [9:0] BiasWait     = 10'd160;  // 2 us
  localparam logic [9:0] SettleWait   = 10'd80;   // oscillator start, vctrl hold
  localparam logic [9:0] TailsOffWait = 10'd8;
  localparam logic [9:0] SwitchWait   = 10'd8;
  localparam logic [9:0] ModeWait     = 10'd80;   // 1 us after the tails come back
  localparam logic [9:0] CodeWait     = 10'd8;
  localparam logic [9:0] HelperWait   = 10'd480;  // 6 us
  localparam logic [9:0] HandoverWait = 10'd240;  // 3 us
  localparam logic [9:0] CheckWait    = 10'd160;  // 2 us

  // COUNT LIMITS
  localparam logic [9:0] SearchHalf = 10'd256;    // W/2 of the 512-cycle search window
  localparam logic [9:0] LockHalf   = 10'd128;    // W/2 of the 256-cycle lock window
  localparam logic [9:0] MinSpread  = 10'd4;      // eight bank steps must move the count this much

  // REGISTER ADDRESSES
  localparam logic [2:0] AddrCtrl     = 3'd0;
  localparam logic [2:0] AddrOverride = 3'd1;
  localparam logic [2:0] AddrStatus   = 3'd2;
  localparam logic [2:0] AddrCode     = 3'd3;
  localparam logic [2:0] AddrCount    = 3'd4;
  localparam logic [2:0] AddrGain     = 3'd5;

  typedef enum logic [4:0] {
    Idle, Bias, Settle, Start, Apply, TailsOff, Switch, TailsOn, CodeSettle,
    Trial, Confirm, Helper, Handover, Check, Detect, Locked, Failed
  } state_t;

  typedef enum logic [1:0] {NextTrial, NextConfirm, NextHold, NextHelper} next_t;

  // RESET AND SYNCHRONISERS
  logic rst_sync_n;
  logic low_sync, high_sync;
  logic up_seen, dn_seen, pulse;

  tobrin_reset_sync ctrl_reset (.clk(ctrl_clk), .arst_n(rst_n), .rst_n(rst_sync_n));
  tobrin_sync low_sync_flops (.clk(ctrl_clk), .rst_n(rst_sync_n), .d(low), .q(low_sync));
  tobrin_sync high_sync_flops (.clk(ctrl_clk), .rst_n(rst_sync_n), .d(high), .q(high_sync));
  tobrin_pulse_catch up_catch (.clk(ctrl_clk), .rst_n(rst_sync_n), .pulse(up), .seen(up_seen));
  tobrin_pulse_catch dn_catch (.clk(ctrl_clk), .rst_n(rst_sync_n), .pulse(dn), .seen(dn_seen));

  assign pulse = up_seen | dn_seen;

  // FREQUENCY COUNTER
  logic       count_start, count_long, count_done;
  logic [1:0] clear_cycles;
  logic [9:0] count;

  tobrin_counter counter (
    .ctrl_clk(ctrl_clk), .rst_n(rst_sync_n), .arst_n(rst_n), .cnt_clk(cnt_clk),
    .clear(clear_cycles != 2'd0), .start(count_start), .long_window(count_long),
    .done(count_done), .count(count)
  );

  // REGISTER FIELDS
  logic       rate, enable;
  logic       mode_force, mode_value, bank_force;
  logic [3:0] bank_value;
  logic [7:0] gain;
  logic       lost_flag, cal_flag, band_flag;   // sticky until a 1 is written
  logic       attempt_band, attempt_cal;       // the last attempt's end, for the pins
  logic [7:0] count_last;       // last window's count less its target, two's complement

  // SEQUENCER STATE
  state_t     state;
  next_t      after;
  logic [9:0] timer;
  logic [4:0] code;             // {mode, ~bank}, so a higher code is a higher frequency
  logic [4:0] result;           // search result while the confirm window runs
  logic [2:0] bit_index;
  logic [9:0] first_count;      // high mode, bank code 15
  logic [9:0] eight_count;      // search mode, bank code 7
  logic       pair_checked;
  logic       fails, stepped, good_window, pulse_window;
  logic       mode_q;
  logic [3:0] bank_q;
  logic       restart_pending;  // a restart that waits for the mode change under way

  // CODE ARITHMETIC
  logic       target_mode;
  logic [3:0] target_bank;
  logic       keep, end_code, can_step_down, can_step_up;
  logic [4:0] kept_code;
  logic [9:0] spread_first, spread_eight, lock_error;
  logic signed [10:0] count_error;
  logic       lock_count_good;
  logic [2:0] last_bit;

  assign target_mode = mode_force ? mode_value : code[4];
  assign target_bank = bank_force ? bank_value : ~code[3:0];
  assign keep = count <= SearchHalf;
  assign kept_code = keep ? code : code & ~(5'b00001 << bit_index);
  assign last_bit = bank_force ? 3'd4 : 3'd0;
  assign spread_first = (count > first_count) ? count - first_count : first_count - count;
  assign spread_eight = (count > eight_count) ? count - eight_count : eight_count - count;
  assign lock_error = (count > LockHalf) ? count - LockHalf : LockHalf - count;
  assign lock_count_good = lock_error <= 10'd1;
  assign count_error = $signed({1'b0, count}) - (count_long ? 11'sd256 : 11'sd128);
  assign end_code = bank_force || (mode_force ? (code[3:0] == 4'd0 || code[3:0] == 4'd15)
                                              : (code == 5'd0 || code == 5'd31));
  assign can_step_down = !bank_force && (mode_force ? code[3:0] != 4'd0 : code != 5'd0);
  assign can_step_up = !bank_force && (mode_force ? code[3:0] != 4'd15 : code != 5'd31);

  // WRITE DECODE
  logic ctrl_write, override_write, disable_write, restart_write;

  assign ctrl_write = reg_write && reg_addr == AddrCtrl;
  assign override_write = reg_write && reg_addr == AddrOverride;
  assign disable_write = ctrl_write && !reg_wdata[1];
  assign restart_write = !disable_write
                         && ((ctrl_write && (reg_wdata[2] || reg_wdata[0] != rate)) || (override_write && enable));

  // SEQUENCER AND REGISTER WRITES
  always_ff @(posedge ctrl_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      rate <= 1'b1;
      enable <= 1'b1;
      mode_force <= 1'b0;
      mode_value <= 1'b0;
      bank_force <= 1'b0;
      bank_value <= 4'd0;
      gain <= 8'b10101010;
      lost_flag <= 1'b0;
      cal_flag <= 1'b0;
      band_flag <= 1'b0;
      attempt_band <= 1'b0;
      attempt_cal <= 1'b0;
      count_last <= 8'd0;
      state <= Bias;
      after <= NextTrial;
      timer <= BiasWait;
      code <= 5'b10000;
      result <= 5'b10000;
      bit_index <= 3'd4;
      first_count <= 10'd0;
      eight_count <= 10'd0;
      pair_checked <= 1'b0;
      fails <= 1'b0;
      stepped <= 1'b0;
      good_window <= 1'b0;
      pulse_window <= 1'b0;
      mode_q <= 1'b1;
      bank_q <= 4'd15;
      restart_pending <= 1'b0;
      count_start <= 1'b0;
      count_long <= 1'b1;
      clear_cycles <= 2'd0;
    end else begin
      count_start <= 1'b0;
      if (clear_cycles != 2'd0) clear_cycles <= clear_cycles - 2'd1;
      if (timer != 10'd0) timer <= timer - 10'd1;
      if (count_done)
        count_last <= count_error > 11'sd127 ? 8'h7f : count_error < -11'sd128 ? 8'h80 : count_error[7:0];

      // Status flags clear on a written 1. A flag raised in the same cycle is kept.
      if (reg_write && reg_addr == AddrStatus) begin
        if (reg_wdata[4]) lost_flag <= 1'b0;
        if (reg_wdata[3]) cal_flag <= 1'b0;
        if (reg_wdata[2]) band_flag <= 1'b0;
      end

      // The pins describe the attempt under way, so any new attempt clears them. An attempt that
      // ends on the edge of a write that restarts the search leaves them low, because the pins
      // would otherwise report the old attempt during the new one.
      if (state != Failed && state != Idle) begin
        attempt_band <= 1'b0;
        attempt_cal <= 1'b0;
      end

      case (state)
        Idle, Failed: ;

        Bias: if (timer == 10'd0) begin
          state <= Settle;
          timer <= SettleWait;
          after <= NextTrial;
        end

        Settle: if (timer == 10'd0) begin
          if (after == NextHelper) begin
            state <= Helper;
            timer <= HelperWait;
          end else begin
            state <= Start;
          end
        end

        // SEARCH START
        Start: begin
          fails <= 1'b0;
          stepped <= 1'b0;
          pair_checked <= 1'b0;
          state <= Apply;
          if (mode_force && bank_force) begin
            code <= {mode_value, ~bank_value};
            after <= NextHelper;
          end else if (mode_force) begin
            code <= {mode_value, 4'b1000};
            bit_index <= 3'd3;
            after <= NextTrial;
          end else begin
            code <= 5'b10000;
            bit_index <= 3'd4;
            after <= NextTrial;
          end
        end

        // CODE CHANGE, TAILS OFF ACROSS A MODE CHANGE
        Apply: if (target_mode != mode_q) begin
          state <= TailsOff;
          timer <= TailsOffWait;
        end else begin
          bank_q <= target_bank;
          state <= CodeSettle;
          timer <= CodeWait;
        end

        TailsOff: if (timer == 10'd0) begin
          mode_q <= target_mode;
          bank_q <= target_bank;
          state <= Switch;
          timer <= SwitchWait;
        end

        Switch: if (timer == 10'd0) begin
          if (restart_pending) begin
            state <= Settle;
            timer <= SettleWait;
            after <= NextTrial;
            restart_pending <= 1'b0;
          end else begin
            state <= TailsOn;
            timer <= ModeWait;
          end
        end

        TailsOn, CodeSettle: if (timer == 10'd0) begin
          case (after)
            NextTrial: begin
              state <= Trial;
              count_start <= 1'b1;
              count_long <= 1'b1;
            end
            NextConfirm: begin
              state <= Confirm;
              count_start <= 1'b1;
              count_long <= 1'b1;
            end
            NextHold: begin
              state <= Settle;
              timer <= SettleWait;
              after <= NextHelper;
            end
            default: begin
              state <= Helper;
              timer <= HelperWait;
            end
          endcase
        end

        // SAR TRIALS
        Trial: if (count_done) begin
          if (bit_index == 3'd4) first_count <= count;
          if (bit_index == 3'd3) eight_count <= count;
          state <= Apply;
          if (count == 10'd0 || (bit_index == 3'd3 && !mode_force && code[4] && spread_first < MinSpread)) begin
            cal_flag <= 1'b1;
            attempt_cal <= !restart_write;
            state <= Failed;
          end else if (bit_index == last_bit) begin
            code <= kept_code;
            after <= NextHelper;
            if (!bank_force && !pair_checked && (kept_code[3:0] == 4'd0 || kept_code[3:0] == 4'd15)) begin
              result <= kept_code;
              code <= {kept_code[4], 4'b0000};
              after <= NextConfirm;
            end
          end else begin
            code <= kept_code | (5'b00001 << (bit_index - 3'd1));
            bit_index <= bit_index - 3'd1;
            after <= NextTrial;
          end
          if (bit_index == 3'd3 && !mode_force && code[4]) pair_checked <= 1'b1;
        end

        Confirm: if (count_done) begin
          if (count == 10'd0 || spread_eight < MinSpread) begin
            cal_flag <= 1'b1;
            attempt_cal <= !restart_write;
            state <= Failed;
          end else begin
            code <= result;
            after <= NextHelper;
            state <= Apply;
          end
        end

        // HELPER, HAND-OVER AND WINDOW CHECK
        Helper: if (timer == 10'd0) begin
          state <= Handover;
          timer <= HandoverWait;
        end

        Handover: if (timer == 10'd0) begin
          state <= Check;
          timer <= CheckWait;
        end

        // Low vctrl means the band is fast, so step to the next slower code, and the other way round.
        Check: if (timer == 10'd0) begin
          if (!stepped && low_sync && can_step_down) begin
            code <= code - 5'd1;
            stepped <= 1'b1;
            fails <= 1'b0;
            after <= NextHold;
            state <= Apply;
          end else if (!stepped && high_sync && !low_sync && can_step_up) begin
            code <= code + 5'd1;
            stepped <= 1'b1;
            fails <= 1'b0;
            after <= NextHold;
            state <= Apply;
          end else begin
            state <= Detect;
            count_start <= 1'b1;
            count_long <= 1'b0;
            good_window <= 1'b0;
            pulse_window <= 1'b0;
          end
        end

        // LOCK DETECTION
        Detect: begin
          if (pulse) pulse_window <= 1'b1;
          if (count_done) begin
            if (count == 10'd0) begin
              cal_flag <= 1'b1;
              attempt_cal <= !restart_write;
              state <= Failed;
            end else if (lock_count_good && !pulse_window && !pulse) begin
              count_start <= 1'b1;
              pulse_window <= 1'b0;
              good_window <= 1'b1;
              if (good_window) state <= Locked;
            end else if (fails) begin
              if (end_code) begin
                band_flag <= 1'b1;
                attempt_band <= !restart_write;
              end else begin
                cal_flag <= 1'b1;
                attempt_cal <= !restart_write;
              end
              state <= Failed;
            end else begin
              fails <= 1'b1;
              state <= Settle;
              timer <= SettleWait;
              after <= NextHelper;
            end
          end
        end

        Locked: begin
          if (count_done) count_start <= 1'b1;
          if (pulse || (count_done && !lock_count_good)) begin
            lost_flag <= 1'b1;
            state <= Settle;
            timer <= SettleWait;
            after <= NextTrial;
            clear_cycles <= 2'd3;
            count_start <= 1'b0;
          end
        end

        default: state <= Idle;
      endcase

      // CTRL AND OVERRIDE WRITES
      // A rate write, restart or override write drops the search under way and clears the
      // counter handshake in both domains. Once the tails are off for a mode change, the
      // restart waits until the switches have moved, so they never move with the tails on.
      if (ctrl_write) begin
        rate <= reg_wdata[0];
        enable <= reg_wdata[1];
      end

      if (override_write) begin
        mode_force <= reg_wdata[6];
        mode_value <= reg_wdata[5];
        bank_force <= reg_wdata[4];
        bank_value <= reg_wdata[3:0];
      end

      if (disable_write) begin
        state <= Idle;
        clear_cycles <= 2'd3;
        count_start <= 1'b0;
        restart_pending <= 1'b0;
      end else if (ctrl_write && state == Idle && !enable) begin
        state <= Bias;
        timer <= BiasWait;
      end else if (restart_write) begin
        clear_cycles <= 2'd3;
        count_start <= 1'b0;
        if (state == TailsOff || (state == Switch && timer != 10'd0)) begin
          restart_pending <= 1'b1;
        end else if (state != Bias) begin
          state <= Settle;
          timer <= SettleWait;
          after <= NextTrial;
          restart_pending <= 1'b0;
        end
      end

      if (reg_write && reg_addr == AddrGain) gain <= reg_wdata;
    end
  end

  // OUTPUTS
  logic       searching, sampling;
  logic [1:0] gain_code;

  assign sampling = state == Handover || state == Check || state == Detect || state == Locked;

  assign gain_code = gain[{mode_q, bank_q[3], 1'b0} +: 2];

  always_ff @(posedge ctrl_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      bias_en <= 1'b0;
      vco_en <= 1'b0;
      bank <= 4'd15;
      g0 <= 1'b0;
      g1 <= 1'b1;
      ss_en <= 1'b0;
      fll_en <= 1'b0;
      wide <= 1'b0;
      hold <= 1'b1;
      lock <= 1'b0;
      searching <= 1'b0;
      out_of_band <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      bias_en <= state != Idle;
      vco_en <= !(state == Idle || state == Bias || state == TailsOff || state == Switch);
      bank <= bank_q;
      g0 <= gain_code[0];
      g1 <= gain_code[1];
      ss_en <= sampling;
      fll_en <= state == Helper;
      wide <= sampling;
      hold <= !(sampling || state == Helper);
      lock <= state == Locked;
      searching <= !(state == Idle || state == Locked || state == Failed);
      out_of_band <= attempt_band;
      cal_fail <= attempt_cal;
    end
  end

  // MODE SWITCHES
  // The switch flop has no reset. A reset turns the tails off at once, and the switches move
  // to mode_q only after eight cycles with vco_en low, as they do in a mode change, because
  // the cores still ring when the tails have just gone off.
  logic [7:0] tails_off;        // one bit set for each cycle of vco_en low

  always_ff @(posedge ctrl_clk) begin
    if (vco_en) tails_off <= '0;
    else tails_off <= {tails_off[6:0], 1'b1};
  end

  always_ff @(posedge ctrl_clk) begin
    if (tails_off[7]) mode_h <= mode_q;
  end

  assign mode_l = !mode_h;

  // REGISTER READ
  // STATUS bit 7 reads 1 from the first edge that takes a write, because the read flops leave
  // reset on the same edge as the register flops.
  always_ff @(posedge ctrl_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      reg_rdata <= 8'd0;
    end else begin
      case (reg_addr)
        AddrCtrl:     reg_rdata <= {6'd0, enable, rate};
        AddrOverride: reg_rdata <= {1'b0, mode_force, mode_value, bank_force, bank_value};
        AddrStatus:   reg_rdata <= {1'b1, high_sync, low_sync, lost_flag, cal_flag, band_flag, searching, lock};
        AddrCode:     reg_rdata <= {3'd0, mode_q, bank_q};
        AddrCount:    reg_rdata <= count_last;
        AddrGain:     reg_rdata <= gain;
        default:      reg_rdata <= 8'd0;
      endcase
    end
  end

endmodule
