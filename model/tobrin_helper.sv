// Dead-zone tri-state PFD and helper pump.
`timescale 1ps/1fs

module tobrin_helper #(
  parameter real GATE_PS = 50.0
) (
  input  logic ref_clk,
  input  logic div,
  input  logic bias_en,
  input  logic fll_en,
  input  logic wide,
  output logic up,
  output logic dn,
  output real  current               // into vctrl, A
);

  real fll_i = 99e-6;       // fll_pump at its own ratio of 5
  real fll_narrow = 0.39e-9;
  real fll_wide = 0.99e-9;
  real centre_ps;

  logic up_q = 1'b0;
  logic dn_q = 1'b0;
  logic ref_core = 1'b0;             // reference at the window centre
  logic window = 1'b0;               // high inside the dead zone

  initial begin
    void'($value$plusargs("fll_i=%f", fll_i));
    void'($value$plusargs("fll_narrow=%f", fll_narrow));
    void'($value$plusargs("fll_wide=%f", fll_wide));
    if (!(fll_narrow > 0.0 && fll_wide >= fll_narrow))
      $error("helper windows %g and %g s are not ordered", fll_narrow, fll_wide);
    // The taps are delayed reference edges, so the centre sits after the reference edge and
    // the early tap of the wide window comes no sooner than the edge itself.
    centre_ps = fll_wide * 1e12 + 10.0;
    current = 0.0;
  end

  // WINDOW TAPS
  always @(posedge ref_clk) begin
    real half_ps;
    half_ps = (wide === 1'b1 ? fll_wide : fll_narrow) * 1e12;
    window <= #(centre_ps - half_ps) 1'b1;
    ref_core <= #(centre_ps) 1'b1;
    ref_core <= #(centre_ps + 10.0) 1'b0;
    window <= #(centre_ps + half_ps) 1'b0;
  end

  // TRI-STATE FLOPS
  always @(posedge ref_core)
    if (bias_en === 1'b1) begin
      if (dn_q)
        dn_q = 1'b0;
      else
        up_q = 1'b1;
    end

  always @(posedge div)
    if (bias_en === 1'b1) begin
      if (up_q)
        up_q = 1'b0;
      else
        dn_q = 1'b1;
    end

  always @(bias_en)
    if (bias_en !== 1'b1) begin
      up_q = 1'b0;
      dn_q = 1'b0;
    end

  // OUTPUT GATES
  // The gates are given an inertial delay, so a runt from an edge that lands just outside the
  // window is swallowed as in the transistor gates, and the loop parks near the window edge
  // instead of sending a zero-width pulse every cycle.
  assign #(GATE_PS) up = up_q && !window;
  assign #(GATE_PS) dn = dn_q && !window;

  // PUMP
  always @(up or dn or fll_en)
    current = fll_en !== 1'b1 ? 0.0 : up ? fll_i : dn ? -fll_i : 0.0;

endmodule
