`timescale 1ns / 1ps

module reset_tb;
  localparam int UnknownCycles = 400;
  localparam int ToggleCycles = 4000;
  localparam int SwitchEdges = 9;        // the switch flop takes mode_q on this edge of a reset

  logic       ctrl_clk = 1'b0;
  logic       cnt_clk = 1'bx;
  logic       rst_n = 1'bx;
  logic [2:0] reg_addr = 'x;
  logic [7:0] reg_wdata = 'x;
  logic       reg_write = 1'bx;
  logic       up = 1'bx, dn = 1'bx, low = 1'bx, high = 1'bx;
  logic       toggling = 1'b0;

  logic [7:0] reg_rdata;
  logic       bias_en, vco_en, mode_h, mode_l;
  logic [3:0] bank;
  logic       g0, g1, ss_en, fll_en, wide, hold;
  logic       lock, out_of_band, cal_fail;

  tobrin_ctrl dut (.*);

  wire [24:0] outputs = {mode_h, mode_l, reg_rdata, bias_en, vco_en, bank, g0, g1,
                         ss_en, fll_en, wide, hold, lock, out_of_band, cal_fail};
  logic [24:0] unknown = '0;
  int checked = 0;
  int reset_edges = 0;
  int seed = 7;

  // CLOCKS
  always #6.25 ctrl_clk = ~ctrl_clk;

  // cnt_clk stays unknown for the first microsecond, then runs unrelated to ctrl_clk.
  initial begin
    #1000 cnt_clk = 1'b0;
    forever #12.7 cnt_clk = ~cnt_clk;
  end

  // RANDOM INPUTS
  initial begin
    @(posedge toggling);
    forever begin
      #(1.3 + ($random(seed) & 7));
      reg_addr = $random(seed);
      reg_wdata = $random(seed);
      reg_write = ($random(seed) & 3) == 0;
      {up, dn, low, high} = $random(seed);
    end
  end

  // CHECK
  // The switch lines keep their value through a reset until the tails have been off for eight
  // cycles, so from power-up they are known only from edge SwitchEdges of the first reset. Every
  // other output is checked from the first negedge of it, and every output after that.
  always @(posedge ctrl_clk) if (rst_n === 1'b0 || rst_n === 1'b1) reset_edges++;

  always @(negedge ctrl_clk) if (rst_n === 1'b0 || rst_n === 1'b1) begin
    for (int i = 0; i < 25; i++)
      if ((i < 23 || reset_edges >= SwitchEdges) && outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    checked++;
  end

  initial begin
    #3 rst_n = 1'b0;
    repeat (10) @(posedge ctrl_clk);
    #2 rst_n = 1'b1;
    repeat (UnknownCycles) @(posedge ctrl_clk);
    toggling = 1'b1;
    repeat (ToggleCycles / 2) @(posedge ctrl_clk);

    // resets in operation, one shorter than the switch delay
    #2 rst_n = 1'b0;
    repeat (3) @(posedge ctrl_clk);
    #2 rst_n = 1'b1;
    repeat (ToggleCycles / 4) @(posedge ctrl_clk);
    #2 rst_n = 1'b0;
    repeat (20) @(posedge ctrl_clk);
    #2 rst_n = 1'b1;
    repeat (ToggleCycles / 4) @(posedge ctrl_clk);
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $display("reset_cycles_checked = %0d", checked);
    $finish;
  end
endmodule
