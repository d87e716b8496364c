// Scripted start-up of tobrin_model without the logic: hold, helper, hand-over, then track.
`timescale 1ps/1fs

module sequence_tb;

  integer mode_select = 1;
  integer band = 13;
  real f_ref = 160e6;
  real stop_us = 80.0;

  logic bias_en = 1'b0, vco_en = 1'b0, mode_h = 1'b0, mode_l = 1'b0;
  logic [3:0] bank = 4'd0;
  logic g0 = 1'b0, g1 = 1'b1;
  logic ss_en = 1'b0, fll_en = 1'b0, wide = 1'b0, hold = 1'b1;
  logic ctrl_clk, cnt_clk, up, dn, low, high;

  integer up_pulses = 0, dn_pulses = 0, counts = 0;
  real tails_ps, start_ps = -1.0;

  tobrin_model dut (.*);

  always @(posedge up) up_pulses++;
  always @(posedge dn) dn_pulses++;
  always @(posedge cnt_clk) counts++;
  always @(posedge dut.running) if (start_ps < 0.0) start_ps = $realtime;

  // delay from a reference edge to the next divider edge, -1 without one
  logic armed = 1'b0;
  real divider_ps;

  always @(posedge dut.div)
    if (armed) begin
      divider_ps = $realtime;
      armed = 1'b0;
    end

  task divider_delay(output real delay_ps);
    real edge_ps;
    @(posedge dut.ref_clk);
    edge_ps = $realtime;
    armed = 1'b1;
    repeat (4) @(posedge dut.ref_clk);
    delay_ps = armed ? -1.0 : divider_ps - edge_ps;
    armed = 1'b0;
  endtask

  // cnt_clk edges in a window of ctrl_clk cycles
  task count_window(input integer width, output integer result);
    @(posedge ctrl_clk);
    counts = 0;
    repeat (width) @(posedge ctrl_clk);
    result = counts;
  endtask

  initial begin
    integer count_hold, count_helper, count_locked;
    integer helper_up, helper_dn, pulses_locked;
    real delay_locked, delay_end;
    void'($value$plusargs("mode=%d", mode_select));
    void'($value$plusargs("bank=%d", band));
    void'($value$plusargs("stop_us=%f", stop_us));
    if ($value$plusargs("f_ref=%f", f_ref))
      dut.f_ref = f_ref;

    // BIAS AND OSCILLATOR
    #1e6 bias_en = 1'b1;
    #2e6;
    mode_h = mode_select == 1;
    mode_l = mode_select != 1;
    bank = band;
    #100e3 vco_en = 1'b1;
    tails_ps = $realtime;
    #1e6;
    count_window(512, count_hold);

    // HELPER
    hold = 1'b0;
    fll_en = 1'b1;
    #5e6;
    up_pulses = 0;
    dn_pulses = 0;
    count_window(512, count_helper);
    helper_up = up_pulses;
    helper_dn = dn_pulses;

    // HAND-OVER
    fll_en = 1'b0;
    ss_en = 1'b1;
    wide = 1'b1;
    #3e6;
    up_pulses = 0;
    dn_pulses = 0;
    count_window(512, count_locked);
    pulses_locked = up_pulses + dn_pulses;
    divider_delay(delay_locked);

    if (stop_us * 1e6 > $realtime + 10e3)
      #(stop_us * 1e6 - $realtime - 10e3);
    divider_delay(delay_end);
    $display("osc_start_us = %.4f", start_ps < 0.0 ? -1.0 : (start_ps - tails_ps) * 1e-6);
    $display("count_hold = %0d", count_hold);
    $display("count_helper = %0d", count_helper);
    $display("helper_up_pulses = %0d", helper_up);
    $display("helper_dn_pulses = %0d", helper_dn);
    $display("count_locked = %0d", count_locked);
    $display("pulses_locked = %0d", pulses_locked);
    if (delay_locked >= 0.0 && delay_end >= 0.0)
      $display("divider_drift_ps = %.4f", delay_end - delay_locked);
    $display("freq_end_ghz = %.6f", dut.freq * 1e-9);
    $display("te_end_ps = %.4f", dut.te * 1e12);
    $display("vctrl_end_v = %.5f", dut.vctrl);
    $display("low_end = %0d", low);
    $display("high_end = %0d", high);
    $finish;
  end

endmodule
