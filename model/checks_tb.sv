// Illegal inputs to tobrin_model, one case a run, selected by +check.
`timescale 1ps/1fs

module checks_tb;

  integer check = 0;

  logic bias_en = 1'b0, vco_en = 1'b0, mode_h = 1'b0, mode_l = 1'b0;
  logic [3:0] bank = 4'd13;
  logic g0 = 1'b0, g1 = 1'b1;
  logic ss_en = 1'b0, fll_en = 1'b0, wide = 1'b0, hold = 1'b1;
  logic ctrl_clk, cnt_clk, up, dn, low, high;

  tobrin_model dut (.*);

  initial begin
    real nan;
    void'($value$plusargs("check=%d", check));
    nan = 1.0 / 0.0 - 1.0 / 0.0;

    // HIGH MODE RUNNING
    bias_en = 1'b1;
    mode_h = 1'b1;
    #100e3 vco_en = 1'b1;
    #500e3;
    $display("freq_before_ghz = %.6f", dut.freq * 1e-9);

    // LEGAL MODE CHANGE, TAILS OFF
    vco_en = 1'b0;
    #10e3;
    mode_h = 1'b0;
    mode_l = 1'b1;
    #10e3 vco_en = 1'b1;
    #500e3;
    $display("freq_low_ghz = %.6f", dut.freq * 1e-9);

    // ILLEGAL CASE
    // Off the filter's 2 ns tick, so the oscillator sees a written vctrl before the clamp.
    #1;
    case (check)
      1: mode_h = 1'b1;
      2: begin
        mode_l = 1'b0;
        mode_h = 1'b1;
      end
      3: dut.filter.vctrl = 1.9;
      4: dut.filter.vctrl = nan;
      5: begin
        ss_en = 1'b1;
        fll_en = 1'b1;
      end
      6: dut.f_ref = nan;
      7: mode_l = 1'b0;
      8: begin
        vco_en = 1'b0;
        #10e3;
        mode_l = 1'b0;
        mode_h = 1'b1;
        vco_en = 1'b1;
      end
      9: begin
        vco_en = 1'b0;
        #10e3 vco_en = 1'b1;
        #0.5e6 ss_en = 1'b1;
      end
      default: ;
    endcase
    #200e3;
    $display("mode_after = %0d", dut.mode);
    $display("running_after = %0d", dut.running);
    $display("freq_after_ghz = %.6f", dut.freq * 1e-9);
    $finish;
  end

endmodule
