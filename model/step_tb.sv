// Phase step of the sampler loop alone at a fixed mode and bank.
`timescale 1ps/1fs

module step_tb;

  real f_ref = 160e6;
  real step_s = 30e-12;
  integer mode = 1;
  integer bank = 13;
  integer gain = 2;
  integer cycles = 400;

  logic ref_clk = 1'b0;
  logic running, osc_mode;
  logic [3:0] bank_code;
  logic mode_h, mode_l;
  logic [1:0] gain_code;
  real phase, freq, time_ps;
  real vctrl, vzero;
  real te, held, i_ss;
  real i_fll = 0.0;

  initial begin
    void'($value$plusargs("f_ref=%f", f_ref));
    void'($value$plusargs("step_s=%f", step_s));
    void'($value$plusargs("mode=%d", mode));
    void'($value$plusargs("bank=%d", bank));
    void'($value$plusargs("gain=%d", gain));
    void'($value$plusargs("cycles=%d", cycles));
    bank_code = bank;
    mode_h = mode == 1;
    mode_l = mode != 1;
    gain_code = gain;
  end

  tobrin_osc #(.START_S(0.0), .GATE_SLEW_S(0.0)) oscillator (
    .bias_en(1'b1), .vco_en(1'b1), .mode_h(mode_h), .mode_l(mode_l), .bank(bank_code),
    .vctrl(vctrl), .phase(phase), .freq(freq), .time_ps(time_ps), .running(running),
    .mode(osc_mode)
  );

  tobrin_sampler sampler (
    .ref_clk(ref_clk), .ss_en(1'b1), .g0(gain_code[0]), .g1(gain_code[1]), .f_ref(f_ref),
    .phase(phase), .freq(freq), .time_ps(time_ps), .running(running), .te(te), .held(held),
    .current(i_ss)
  );

  tobrin_filter filter (
    .i_ss(i_ss), .i_fll(i_fll), .hold(1'b0), .vctrl(vctrl), .vzero(vzero)
  );

  // START AND REFERENCE
  // The oscillator starts at phase zero on 30 * f_ref, and the first reference edge comes
  // step_s before its crossing, so edge 0 sees te = step_s.
  initial begin
    real edge_ps, period_ps;
    if (!(bank >= 0 && bank <= 15 && (mode == 0 || mode == 1) && gain >= 0 && gain <= 3))
      $error("mode %0d, bank %0d or gain code %0d out of range", mode, bank, gain);
    if (!(cycles > 0 && f_ref > 0.0 && step_s * f_ref * 30.0 < 0.5 && step_s * f_ref * 30.0 > -0.5))
      $error("step of %g s or %0d cycles out of range", step_s, cycles);
    #0;
    filter.preset(oscillator.vctrl_for(30.0 * f_ref, mode == 1, bank, 1'b1));
    period_ps = 1e12 / f_ref;
    edge_ps = period_ps - step_s * 1e12;
    #1;
    if (!running)
      $error("oscillator not running at the start");
    $display("vctrl_start_v = %.6f", vctrl);
    for (int k = 0; k < cycles; k++) begin
      #(edge_ps - $realtime);
      ref_clk = 1'b1;
      #1;
      $display("error_ps_%0d = %.6f", k, te * 1e12);
      #(period_ps / 2.0 - 1.0);
      ref_clk = 1'b0;
      edge_ps = edge_ps + period_ps;
    end
    $display("vctrl_end_v = %.6f", vctrl);
    $finish;
  end

endmodule
