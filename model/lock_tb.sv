`timescale 1ns / 1ps

module lock_tb;
  localparam real RateOneRef = 160e6;
  localparam real RateZeroRef = 156.25e6;
  localparam real LimitUs = 200.0;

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

  // A count window must not start on a core whose tail gate is still recovering.
  always @(posedge ctrl_clk)
    if (dut.count_start === 1'b1 && model.recovering === 1'b1)
      $error("count window started while the tail gate recovers");

  // Time from start to lock in us. Lock must first drop after a write.
  task automatic wait_lock(input realtime start, output real took_us);
    int waited = 0;
    while (lock && waited < 8) begin
      @(posedge ctrl_clk);
      waited++;
    end
    if (lock) $fatal(1, "lock did not drop after the rate write");
    while (!lock && $realtime - start < LimitUs * 1000.0) @(posedge ctrl_clk);
    if (!lock) $fatal(1, "no lock within %0.0f us", LimitUs);
    took_us = ($realtime - start) / 1000.0;
  endtask

  task automatic rate_write(input logic rate, input real reference, output real took_us);
    realtime start;
    model.f_ref = reference;
    @(negedge ctrl_clk);
    start = $realtime;
    reg_addr = 3'd0;
    reg_wdata = {6'd1, rate};
    reg_write = 1'b1;
    @(negedge ctrl_clk);
    reg_write = 1'b0;
    wait_lock(start, took_us);
  endtask

  initial begin
    realtime start;
    real     lock_us, down_us, up_us;
    logic    lock_mode;
    logic [3:0] lock_bank;

    model.f_ref = RateOneRef;
    repeat (8) @(posedge ctrl_clk);
    #1 rst_n = 1'b1;
    start = $realtime;
    wait_lock(start, lock_us);
    lock_mode = mode_h;
    lock_bank = bank;
    #10us;

    rate_write(1'b0, RateZeroRef, down_us);
    #10us;
    rate_write(1'b1, RateOneRef, up_us);

    $display("lock_us = %.3f", lock_us);
    $display("relock_us = %.3f", down_us > up_us ? down_us : up_us);
    $display("lock_mode = %0d", lock_mode);  // where the first lock at rate 1 settled
    $display("lock_bank = %0d", lock_bank);
    $finish;
  end
endmodule
