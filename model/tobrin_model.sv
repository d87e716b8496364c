// Analog top level of Tobrin as real-number blocks around the control logic.
`timescale 1ps/1fs

module tobrin_model (
  input  logic       bias_en,
  input  logic       vco_en,
  input  logic       mode_h,
  input  logic       mode_l,
  input  logic [3:0] bank,
  input  logic       g0,
  input  logic       g1,
  input  logic       ss_en,
  input  logic       fll_en,
  input  logic       wide,
  input  logic       hold,
  output logic       ctrl_clk,
  output logic       cnt_clk,
  output logic       up,
  output logic       dn,
  output logic       low,
  output logic       high
);

  // A testbench may write f_ref at any time (dut.f_ref = 156.25e6), and the next
  // reference half period takes the new value.
  real f_ref = 160e6;

  logic ref_clk;
  logic div;
  logic running;
  logic mode;
  logic recovering;
  real phase, freq, time_ps;
  real vctrl, vzero;
  real i_ss, i_fll;
  real te, held;

  // REFERENCE
  initial begin
    real next_ps;
    void'($value$plusargs("f_ref=%f", f_ref));
    ref_clk = 1'b0;
    ctrl_clk = 1'b0;
    next_ps = 0.0;
    forever begin
      if (!(f_ref > 1e6 && f_ref < 1e9))
        $fatal(1, "reference frequency %g Hz", f_ref);
      next_ps = next_ps + 0.5e12 / f_ref;
      #(next_ps - $realtime);
      ref_clk = ~ref_clk;
    end
  end

  // TSPC_DIV2
  always @(posedge ref_clk)
    ctrl_clk <= ~ctrl_clk;

  // BLOCKS
  tobrin_osc oscillator (
    .bias_en(bias_en), .vco_en(vco_en), .mode_h(mode_h), .mode_l(mode_l), .bank(bank),
    .vctrl(vctrl), .phase(phase), .freq(freq), .time_ps(time_ps), .running(running), .mode(mode),
    .recovering(recovering)
  );

  tobrin_divider divider (
    .bias_en(bias_en), .phase(phase), .freq(freq), .time_ps(time_ps), .running(running),
    .div(div), .cnt_clk(cnt_clk)
  );

  tobrin_sampler sampler (
    .ref_clk(ref_clk), .ss_en(ss_en), .g0(g0), .g1(g1), .f_ref(f_ref), .phase(phase),
    .freq(freq), .time_ps(time_ps), .running(running), .te(te), .held(held), .current(i_ss)
  );

  tobrin_helper helper (
    .ref_clk(ref_clk), .div(div), .bias_en(bias_en), .fll_en(fll_en), .wide(wide),
    .up(up), .dn(dn), .current(i_fll)
  );

  tobrin_filter filter (
    .i_ss(i_ss), .i_fll(i_fll), .hold(hold), .vctrl(vctrl), .vzero(vzero)
  );

  tobrin_window window (
    .vctrl(vctrl), .low(low), .high(high)
  );

  // CONTROL CHECKS
  always @(posedge ss_en or posedge fll_en)
    if (ss_en === 1'b1 && fll_en === 1'b1)
      $error("sampler pump and helper pump both enabled");

  // Neither loop may start on a core whose tail current is still coming up.
  always @(posedge ss_en or posedge fll_en)
    if (recovering)
      $error("%s enabled while the tail gate recovers", ss_en === 1'b1 ? "sampler pump" : "helper pump");

endmodule
