`timescale 1ns / 1ps

module logic_tb;
  localparam real RateOneRef = 160e6;
  localparam real RateZeroRef = 156.25e6;
  localparam real LockLimitUs = 100.0;   // past the specification's 80 us lock and relock
  localparam real HoldUs = 10.0;
  localparam int  CycleLimit = 160000;    // 2 ms of ctrl_clk, past every wait of the longest case
  localparam int  WriteAcceptEdge = 3;    // first ctrl_clk edge after reset release that takes a write
  localparam real RateZeroVco = 4.6875e9;
  localparam int  ModeCycles = 101;       // from the edge before the tails go off to one after TailsOn
  localparam int  ModeSpan = 600;         // longest trial of the mode change case, in cycles
  localparam int  SwitchGap = 8;          // vco_en low on this many samples each side of a switch change
  localparam int  ResetSpan = 40;         // samples of a reset trial
  localparam int  ResetStates = 5;        // helper, handover, check, detect, locked
  localparam real SearchWindow = 1024.0;  // reference cycles of a search window
  localparam real StepOffset = 0.165;     // 30 mV past either window threshold

  logic       ctrl_clk, cnt_clk;
  logic       rst_n = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_write = 1'b0;
  logic [7:0] reg_rdata;
  logic       bias_en, vco_en, mode_h, mode_l;
  logic [3:0] bank;
  logic       g0, g1, ss_en, fll_en, wide, hold;
  logic       up, dn, low, high;
  logic       lock, out_of_band, cal_fail;

  tobrin_ctrl dut (.*);
  tobrin_model model (.*);

  string case_name;
  int    checks = 0, failures = 0, cycles = 0, overlap_cycles = 0;
  bit    locked_once = 1'b0;

  always @(posedge lock) locked_once = 1'b1;

  always @(posedge ctrl_clk) if (lock && (out_of_band || cal_fail)) overlap_cycles++;

  // Samples with either attempt flag high while a write's new search is watched
  bit watching = 1'b0;
  int flag_samples = 0;

  always @(negedge ctrl_clk) if (watching && (out_of_band !== 1'b0 || cal_fail !== 1'b0)) flag_samples++;

  // CHECKS AND BUS
  task automatic check(input string name, input bit ok);
    checks++;
    if (!ok) failures++;
    $display("check_%s = %0d", name, ok);
  endtask

  // A case whose first lock fails stops there, because every later check would only wait out its limit.
  // The bench counts the checks it did not reach as failures.
  task automatic require(input string name, input bit ok);
    check(name, ok);
    if (!ok) begin
      $display("stopped = 1");
      $display("checks = %0d", checks);
      $display("failures = %0d", failures);
      $finish;
    end
  endtask

  task automatic write_reg(input logic [2:0] addr, input logic [7:0] data);
    @(negedge ctrl_clk);
    reg_addr = addr;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ctrl_clk);
    reg_write = 1'b0;
  endtask

  // Polls STATUS bit 7 until the register block takes writes.
  task automatic wait_ready(output int polls);
    logic [7:0] status;
    polls = 0;
    do begin
      read_reg(3'd2, status);
      polls++;
    end while (status[7] !== 1'b1 && polls < 16);
  endtask

  task automatic read_reg(input logic [2:0] addr, output logic [7:0] data);
    @(negedge ctrl_clk);
    reg_addr = addr;
    @(negedge ctrl_clk);
    data = reg_rdata;
  endtask

  task automatic set_ref(input real hertz);
    model.f_ref = hertz;
  endtask

  // Waits for lock within the limit and returns the time taken in us, or -1.
  task automatic wait_lock(input real limit_us, output real took_us);
    realtime start = $realtime;
    while (!lock && $realtime - start < limit_us * 1000.0) @(posedge ctrl_clk);
    took_us = lock ? ($realtime - start) / 1000.0 : -1.0;
  endtask

  // A register write that must drop lock, then the time from the write to lock again, or -1.
  task automatic write_relock(input logic [2:0] addr, input logic [7:0] data, output real took_us);
    realtime start;
    int waited = 0;
    @(negedge ctrl_clk);
    start = $realtime;
    write_reg(addr, data);
    while (lock && waited < 8) begin
      @(posedge ctrl_clk);
      waited++;
    end
    if (lock) took_us = -1.0;
    else begin
      wait_lock(LockLimitUs, took_us);
      if (took_us > 0) took_us = ($realtime - start) / 1000.0;
    end
  endtask

  // True when lock stays asserted for the whole time.
  task automatic lock_holds(input real span_us, output bit held);
    realtime start = $realtime;
    held = lock;
    while ($realtime - start < span_us * 1000.0) begin
      @(posedge ctrl_clk);
      if (!lock) held = 1'b0;
    end
  endtask

  task automatic wait_flag(input real limit_us, output bit raised);
    realtime start = $realtime;
    while (!out_of_band && !cal_fail && $realtime - start < limit_us * 1000.0) @(posedge ctrl_clk);
    raised = out_of_band || cal_fail;
  endtask

  task automatic reset_release;
    rst_n = 1'b0;
    repeat (8) @(posedge ctrl_clk);
    #1 rst_n = 1'b1;
  endtask

  // Oscillator cycles since time zero, between the model's own updates too.
  function automatic real osc_cycles();
    return model.phase + model.freq * ($realtime * 1e3 - model.time_ps) * 1e-12;
  endfunction

  // WRITES THAT RESTART THE SEARCH
  // Put on the bus at a negedge for the next rising edge: 0 restart, 1 rate, 2 the given OVERRIDE.
  bit rate_now = 1'b1;

  task automatic present_write(input int kind, input logic [7:0] override);
    case (kind)
      0: {reg_addr, reg_wdata} = {3'd0, 5'd0, 1'b1, 1'b1, rate_now};
      1: begin
        rate_now = !rate_now;
        {reg_addr, reg_wdata} = {3'd0, 6'd0, 1'b1, rate_now};
      end
      default: {reg_addr, reg_wdata} = {3'd1, override};
    endcase
    reg_write = 1'b1;
  endtask

  // True at the negedge before the edge that ends the attempt under way, in the two cases that
  // aim at it: with a dead oscillator the first window of a search ends it, and with the bank
  // forced out of band the second window of lock detection does.
  function automatic bit attempt_ending();
    return dut.count_done === 1'b1
           && (dut.state == dut.Trial || (dut.state == dut.Detect && dut.fails === 1'b1));
  endfunction

  task automatic wait_ending(input real limit_us, output bit found);
    realtime start = $realtime;
    do @(negedge ctrl_clk);
    while (!attempt_ending() && $realtime - start < limit_us * 1000.0);
    found = attempt_ending();
  endtask

  // MODE CHANGE TRIALS
  // An OVERRIDE write forcing the other mode restarts the search, which begins with that mode
  // change. A second write of one kind lands on edge aim after the first, or on none with
  // aim < 0. Every switch change must sit inside a tails-off span with at least SwitchGap low
  // cycles of vco_en on each side, and the trial ends in the new mode, tails on.

  task automatic mode_trial(input int kind, input int aim, output int fall_edge, output bit ok);
    logic       target, last_h, last_l;
    logic [7:0] override, second;
    bit         sample_en[ModeSpan];
    int         switches[8];
    int         switch_count = 0;
    int         edge_count = 0;
    bit         done = 1'b0;

    target = !mode_h;
    override = {2'b01, target, 5'b00000};
    fall_edge = -1;
    ok = 1'b1;
    @(negedge ctrl_clk);
    last_h = mode_h;
    last_l = mode_l;
    reg_addr = 3'd1;
    reg_wdata = override;
    reg_write = 1'b1;
    while (!done && edge_count < ModeSpan) begin
      @(negedge ctrl_clk);
      reg_write = 1'b0;
      sample_en[edge_count] = vco_en;
      if (!vco_en && fall_edge < 0) fall_edge = edge_count;
      if (mode_h !== last_h || mode_l !== last_l) begin
        if (switch_count < 8) switches[switch_count] = edge_count;
        switch_count++;
      end
      if ((mode_h ^ mode_l) !== 1'b1) ok = 1'b0;
      last_h = mode_h;
      last_l = mode_l;
      done = edge_count > aim && mode_h == target && vco_en && switch_count > 0 && switch_count <= 8
             && edge_count >= switches[switch_count - 1] + 9;
      edge_count++;
      if (edge_count == aim) present_write(kind, override);
    end
    ok &= done;
    for (int index = 0; index < switch_count && index < 8; index++)
      for (int offset = -SwitchGap; offset <= SwitchGap; offset++)
        if (switches[index] + offset < 0 || switches[index] + offset >= edge_count
            || sample_en[switches[index] + offset])
          ok = 1'b0;
  endtask


  // RESET TRIALS
  // A reset asserted with the cores running in the low mode. The switch lines must move once, to
  // the high mode, with vco_en low on the SwitchGap samples before and after the change, and never
  // agree. The reset is held for hold_edges rising edges.
  task automatic reset_trial(input int hold_edges, output bit ok);
    bit   tails_low[ResetSpan];
    int   change = -1, changes = 0;
    logic last_h;

    @(negedge ctrl_clk);
    ok = mode_h === 1'b0 && vco_en === 1'b1;
    last_h = mode_h;
    #1 rst_n = 1'b0;
    for (int sample = 0; sample < ResetSpan; sample++) begin
      if (sample == hold_edges - 1) begin
        @(posedge ctrl_clk);
        #1 rst_n = 1'b1;
      end
      @(negedge ctrl_clk);
      tails_low[sample] = vco_en === 1'b0;
      if ((mode_h ^ mode_l) !== 1'b1) ok = 1'b0;
      if (mode_h !== last_h) begin
        changes++;
        change = sample;
      end
      last_h = mode_h;
    end
    ok &= changes == 1 && change >= SwitchGap && mode_h === 1'b1;
    for (int sample = 0; sample <= change + SwitchGap && sample < ResetSpan; sample++)
      if (!tails_low[sample]) ok = 1'b0;
  endtask

  function automatic bit in_state(input int index);
    case (index)
      0: return dut.state == dut.Helper;
      1: return dut.state == dut.Handover;
      2: return dut.state == dut.Check;
      3: return dut.state == dut.Detect;
      default: return dut.state == dut.Locked;
    endcase
  endfunction

  function automatic string state_name(input int index);
    case (index)
      0: return "helper";
      1: return "handover";
      2: return "check";
      3: return "detect";
      default: return "locked";
    endcase
  endfunction

  // Low-mode bank that puts the rate-0 target nearest vcm
  function automatic logic [3:0] low_bank();
    real best, offset;
    best = 1.0;
    low_bank = 4'd0;
    for (int code = 0; code < 16; code++) begin
      offset = model.oscillator.vctrl_for(RateZeroVco, 1'b0, code, 1'b0) - model.oscillator.vcm;
      if (offset < 0.0) offset = -offset;
      if (offset < best) begin
        best = offset;
        low_bank = code;
      end
    end
  endfunction

  // A count window must not start on a core whose tail gate is still recovering.
  always @(posedge ctrl_clk)
    if (dut.count_start === 1'b1 && model.recovering === 1'b1)
      $error("count window started while the tail gate recovers");

  // CASE WATCHDOG
  always @(posedge ctrl_clk) begin
    cycles++;
    if (cycles > CycleLimit) begin
      $display("timeout = %0d", cycles);
      $fatal(1, "case %s ran past %0d ctrl_clk cycles", case_name, CycleLimit);
    end
  end

  // CASES
  initial begin
    real        took, took_down, took_up, reference, before_vctrl, start_cycles, rate0_freq;
    real        expected[2], reading[2];
    realtime    start;
    int         accept_edge, ready_edge, fall_edge, polls, unused;
    bit         held, raised, found, ready_kept;
    logic [7:0] data, code, status, override;
    logic [3:0] before_bank, forced_bank;
    logic       before_mode, seen_low, seen_high;

    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case given");

    // Lock at rate 1, middle third, read-back, gain table, relock each way.
    if (case_name == "rate1") begin
      set_ref(RateOneRef);
      reset_release();
      wait_lock(LockLimitUs, took);
      $display("lock_us = %.3f", took);
      require("rate1_lock", took > 0);
      lock_holds(HoldUs, held);
      check("rate1_lock_holds", held);
      read_reg(3'd2, status);
      check("rate1_status", status[6:5] == 2'b00 && status[1:0] == 2'b01);
      check("rate1_window", !low && !high);
      read_reg(3'd3, code);
      check("code_readback", code[4] == mode_h && code[4] != mode_l && code[3:0] == bank);
      read_reg(3'd4, data);
      check("count_readback", $signed(data) >= -1 && $signed(data) <= 1);
      read_reg(3'd0, data);
      check("ctrl_readback", data[1:0] == 2'b11);
      check("gain_default", {g1, g0} == 2'd2);
      write_reg(3'd5, 8'b00011011);
      read_reg(3'd5, data);
      check("gain_readback", data == 8'b00011011);
      @(negedge ctrl_clk);
      check("gain_entry", {g1, g0} == 2'(8'b00011011 >> (2 * {mode_h, bank[3]})));
      write_reg(3'd5, 8'b10101010);
      check("lock_kept_gain_write", lock);

      set_ref(RateZeroRef);
      write_relock(3'd0, 8'b010, took_down);
      check("relock_rate0", took_down > 0);
      lock_holds(HoldUs, held);
      check("relock_rate0_holds", held && !low && !high);

      set_ref(RateOneRef);
      write_relock(3'd0, 8'b011, took_up);
      check("relock_rate1", took_up > 0);
      lock_holds(HoldUs, held);
      check("relock_rate1_holds", held && !low && !high);
      $display("relock_down_us = %.3f", took_down);
      $display("relock_up_us = %.3f", took_up);
      check("flags_clear", !out_of_band && !cal_fail);
    end

    // The first edge after reset release that takes a write, then a rate-0 start written on it.
    else if (case_name == "rate0") begin
      set_ref(RateZeroRef);
      accept_edge = 0;
      for (int aimed = 1; aimed <= 8 && accept_edge == 0; aimed++) begin
        reset_release();
        repeat (aimed - 1) @(posedge ctrl_clk);
        write_reg(3'd0, 8'b010);
        read_reg(3'd0, data);
        if (data[1:0] == 2'b10) accept_edge = aimed;
      end
      $display("write_accept_edge = %0d", accept_edge);
      check("rate0_accept_edge", accept_edge == WriteAcceptEdge);

      // STATUS bit 7 read after each of the first eight edges
      reg_addr = 3'd2;
      reset_release();
      ready_edge = 0;
      ready_kept = 1'b1;
      for (int edge_index = 1; edge_index <= 8; edge_index++) begin
        @(posedge ctrl_clk);
        @(negedge ctrl_clk);
        if (reg_rdata[7] === 1'b1 && ready_edge == 0) ready_edge = edge_index;
        if (ready_edge != 0 && reg_rdata[7] !== 1'b1) ready_kept = 1'b0;
      end
      $display("ready_edge = %0d", ready_edge);
      check("rate0_ready_edge", ready_edge == accept_edge && ready_kept);

      reset_release();
      repeat (WriteAcceptEdge - 1) @(posedge ctrl_clk);
      write_reg(3'd0, 8'b010);
      read_reg(3'd0, data);
      check("rate0_taken", data[1:0] == 2'b10);
      wait_lock(LockLimitUs, took);
      require("rate0_lock", took > 0);
      lock_holds(HoldUs, held);
      check("rate0_lock_holds", held && !low && !high);
      start_cycles = osc_cycles();
      #2us;
      rate0_freq = (osc_cycles() - start_cycles) / 2e-6;
      $display("rate0_freq_ghz = %.6f", rate0_freq * 1e-9);
      check("rate0_frequency", lock && rate0_freq > RateZeroVco - 0.1e6 && rate0_freq < RateZeroVco + 0.1e6);
      read_reg(3'd0, data);
      check("rate0_kept", data[1:0] == 2'b10);
    end

    // A rate write during the search starts it again at the new reference.
    else if (case_name == "midsearch") begin
      set_ref(RateOneRef);
      reset_release();
      start = $realtime;

      // COUNT after the first two trials (high mode, banks 15 and 7), against the model's count
      for (int window = 0; window < 2; window++) begin
        do @(negedge ctrl_clk); while (dut.count_done !== 1'b1 && $realtime - start < 20000.0);
        expected[window] = model.freq * SearchWindow / RateOneRef / 120.0 - 256.0;
        read_reg(3'd4, data);
        reading[window] = $signed(data);
        $display("midsearch_count_%0d = %0d", window, $signed(data));
      end
      check("midsearch_count_below", reading[0] < 0.0 && reading[0] - expected[0] <= 1.5
                                     && expected[0] - reading[0] <= 1.5);
      check("midsearch_count_above", reading[1] > 0.0 && reading[1] - expected[1] <= 1.5
                                     && expected[1] - reading[1] <= 1.5);
      #(20us - ($realtime - start));
      read_reg(3'd2, status);
      check("midsearch_searching", status[1:0] == 2'b10);
      set_ref(RateZeroRef);
      write_reg(3'd0, 8'b010);
      wait_lock(LockLimitUs, took);
      $display("midsearch_relock_us = %.3f", took);
      check("midsearch_lock", took > 0 && took < 80.0);
      lock_holds(HoldUs, held);
      check("midsearch_holds", held && !low && !high);
    end

    // A reference step breaks lock, sets the sticky flag and relocks.
    else if (case_name == "loss") begin
      set_ref(RateOneRef);
      reset_release();
      wait_lock(LockLimitUs, took);
      require("loss_first_lock", took > 0);
      set_ref(RateOneRef * 1.006);
      #3us;
      check("loss_detected", !lock);
      read_reg(3'd2, status);
      check("loss_sticky", status[4]);
      wait_lock(LockLimitUs, took);
      check("loss_relock", took > 0);
      lock_holds(HoldUs, held);
      check("loss_relock_holds", held && !low && !high);
      read_reg(3'd2, status);
      check("loss_sticky_kept", status[4] && status[0]);
      write_reg(3'd2, 8'b0001_0000);
      read_reg(3'd2, status);
      check("loss_sticky_cleared", !status[4] && status[0]);
    end

    // Forced code, forced mode, forced bank, then the search again.
    else if (case_name == "override") begin
      set_ref(RateOneRef);
      reset_release();
      wait_lock(LockLimitUs, took);
      require("override_first_lock", took > 0);
      read_reg(3'd3, code);
      write_relock(3'd1, {2'b01, code[4], 1'b1, code[3:0]}, took);
      read_reg(3'd1, data);
      check("override_readback", data == {2'b01, code[4], 1'b1, code[3:0]});
      check("override_code_lock", took > 0 && mode_h == code[4] && bank == code[3:0]);
      write_relock(3'd1, {2'b01, ~code[4], 1'b0, 4'd0}, took);
      check("override_mode_lock", took > 0 && mode_h == !code[4] && mode_l == code[4]);
      // One band slower than the search's code, so the mode trial reads at most W/2 whatever the count's phase.
      forced_bank = code[3:0] == 4'd15 ? 4'd15 : code[3:0] + 4'd1;
      write_relock(3'd1, {3'b000, 1'b1, forced_bank}, took);
      check("override_bank_lock", took > 0 && mode_h == code[4] && bank == forced_bank);
      // The search may land one band from the first code, because the count resolves about one band.
      write_relock(3'd1, 8'd0, took);
      check("override_released", took > 0 && !low && !high);
    end

    // A landing outside the vctrl window forces the one-code step after hand-over. The count
    // resolves about one band, so the search may end in either of two bands. The reference
    // therefore moves when the helper starts, to put the band found StepOffset from vcm.
    else if (case_name == "step_high" || case_name == "step_low") begin
      set_ref(RateOneRef);
      reset_release();
      @(posedge fll_en);
      set_ref(model.oscillator.frequency(model.oscillator.vcm + (case_name == "step_high" ? StepOffset : -StepOffset),
                                         mode_h, bank) / 30.0);
      @(posedge ss_en);
      #4.5us;
      before_vctrl = model.vctrl;
      before_bank = bank;
      before_mode = mode_h;
      seen_low = low;
      seen_high = high;
      wait_lock(LockLimitUs, took);
      check({case_name, "_lock"}, took > 0);
      check({case_name, "_seen"}, case_name == "step_high" ? seen_high && !seen_low : seen_low && !seen_high);
      check({case_name, "_direction"}, mode_h == before_mode
                                       && (seen_high ? bank == before_bank - 4'd1 && model.vctrl < before_vctrl
                                                     : bank == before_bank + 4'd1 && model.vctrl > before_vctrl));
      $display("step_vctrl_before = %.4f", before_vctrl - model.oscillator.vcm);
      $display("step_vctrl_after = %.4f", model.vctrl - model.oscillator.vcm);
    end

    // A bank override that cannot reach the target ends the attempt with out_of_band. Its
    // release starts a new search, which clears the pin, and the sticky bit stays until written.
    else if (case_name == "band_override") begin
      set_ref(RateOneRef);
      reset_release();
      wait_lock(LockLimitUs, took);
      require("band_override_first_lock", took > 0);
      write_reg(3'd1, 8'h70);
      wait_flag(LockLimitUs, raised);
      check("band_override_flag", out_of_band && !cal_fail && !lock);
      read_reg(3'd2, status);
      check("band_override_status", status[2] && !status[3] && status[1:0] == 2'b00);
      write_reg(3'd0, 8'b111);
      repeat (3) @(posedge ctrl_clk);
      check("band_override_pin_cleared", !out_of_band && !cal_fail);

      // The release lands on the last edge of the next attempt, whose end sets the sticky bit.
      write_reg(3'd2, 8'b0000_0100);
      wait_ending(LockLimitUs, found);
      present_write(2, 8'h00);
      flag_samples = 0;
      watching = 1'b1;
      @(negedge ctrl_clk);
      reg_write = 1'b0;
      read_reg(3'd2, status);
      wait_lock(LockLimitUs, took);
      watching = 1'b0;
      $display("band_override_end_flag_samples = %0d", flag_samples);
      check("band_override_end_write", found && status[2] && flag_samples == 0);
      check("band_override_relock", took > 0);
      lock_holds(HoldUs, held);
      check("band_override_holds", held && !out_of_band && !cal_fail);
      read_reg(3'd2, status);
      check("band_override_sticky_kept", status[2] && status[0]);
      write_reg(3'd2, 8'b0000_0100);
      read_reg(3'd2, status);
      check("band_override_sticky_cleared", !status[2] && status[0]);
      $display("band_override_overlap_cycles = %0d", overlap_cycles);
      check("band_override_no_overlap", overlap_cycles == 0);
    end

    // Writes aimed at every cycle of a mode change, three kinds each.
    else if (case_name == "mode_writes") begin
      set_ref(RateOneRef);
      reset_release();
      @(posedge vco_en);
      repeat (100) @(posedge ctrl_clk);
      mode_trial(0, -1, fall_edge, held);
      require("mode_writes_calibrated", held && fall_edge > 1);
      $display("mode_tails_off_edge = %0d", fall_edge);
      for (int kind = 0; kind < 3; kind++)
        for (int cycle = 0; cycle < ModeCycles; cycle++) begin
          mode_trial(kind, fall_edge - 1 + cycle, unused, held);
          case (kind)
            0: check($sformatf("mode_write_restart_%0d", cycle), held);
            1: check($sformatf("mode_write_rate_%0d", cycle), held);
            default: check($sformatf("mode_write_override_%0d", cycle), held);
          endcase
        end
    end

    // A reset in each state with the cores running in the low mode. After every reset the host
    // waits for STATUS bit 7, writes rate 0 and forces the low-mode code, which skips the search.
    else if (case_name == "reset_switches") begin
      set_ref(RateZeroRef);
      override = {3'b010, 1'b1, low_bank()};
      reset_release();
      for (int index = 0; index < ResetStates; index++) begin
        wait_ready(polls);
        write_reg(3'd0, 8'b010);
        write_reg(3'd1, override);
        start = $realtime;
        while (!in_state(index) && $realtime - start < LockLimitUs * 1000.0) @(posedge ctrl_clk);
        repeat (20) @(posedge ctrl_clk);
        if (!in_state(index)) require({"reset_", state_name(index)}, 1'b0);
        reset_trial(index == 1 ? 3 : index == 3 ? 1 : 20, held);
        check({"reset_", state_name(index)}, held);
      end
    end

    // Writes aimed at the last edge of an attempt that a dead oscillator ends with cal_fail. The
    // sticky bit, cleared before, shows that the attempt ended on that edge, and the pins must
    // stay low through the new attempt up to its own end. The last attempt gets no write.
    else if (case_name == "attempt_writes") begin
      set_ref(RateOneRef);
      reset_release();
      wait_ending(LockLimitUs, found);
      repeat (2) @(negedge ctrl_clk);
      require("attempt_writes_calibrated", found && cal_fail && !out_of_band);
      write_reg(3'd0, 8'b111);
      for (int kind = 0; kind < 4; kind++) begin
        write_reg(3'd2, 8'b0000_1000);
        wait_ending(LockLimitUs, found);
        if (kind > 0) begin
          watching = 1'b0;
          case (kind)
            1: check("attempt_write_restart", raised && found && flag_samples == 0);
            2: check("attempt_write_rate", raised && found && flag_samples == 0);
            default: check("attempt_write_override", raised && found && flag_samples == 0);
          endcase
        end
        if (kind < 3) begin
          present_write(kind, 8'h00);
          flag_samples = 0;
          watching = 1'b1;
          @(negedge ctrl_clk);
          reg_write = 1'b0;
          read_reg(3'd2, status);
          raised = status[3];
        end
      end
      repeat (2) @(negedge ctrl_clk);
      check("attempt_writes_flag", found && cal_fail && !out_of_band);
    end

    // Targets outside every band must end with out_of_band and no lock.
    else if (case_name == "band_low" || case_name == "band_high" || case_name == "band_near_low"
             || case_name == "band_near_high") begin
      if (!$value$plusargs("reference=%f", reference)) $fatal(1, "no +reference given");
      set_ref(reference);
      reset_release();
      wait_flag(LockLimitUs, raised);
      check({case_name, "_flag"}, out_of_band && !cal_fail);
      #5us;
      check({case_name, "_no_lock"}, !locked_once);
      $display("out_of_band = %0d", out_of_band);
    end

    // A dead oscillator, with or without a free-running divider, must end with cal_fail.
    else if (case_name == "dead" || case_name == "dead_silent") begin
      set_ref(RateOneRef);
      reset_release();
      wait_flag(LockLimitUs, raised);
      check({case_name, "_flag"}, cal_fail && !out_of_band);
      check({case_name, "_no_lock"}, !locked_once);
      $display("cal_fail = %0d", cal_fail);
    end

    else $fatal(1, "unknown case %s", case_name);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
