// Dual-core LC oscillator as a phase integrator on the fitted tuning law.
`timescale 1ps/1fs

module tobrin_osc #(
  parameter real START_S = 0.3e-6,      // tails on to full amplitude
  parameter real GATE_TAU_S = 1.6e-6,   // tail gate filter R*C, corner 100 kHz
  parameter real BYPASS_S = 1.0e-6,     // filter bypass after each rising edge of vco_en
  parameter real GATE_SLEW_S = 0.32e-6  // gate recharge with the filter bypassed
) (
  input  logic       bias_en,
  input  logic       vco_en,
  input  logic       mode_h,
  input  logic       mode_l,
  input  logic [3:0] bank,
  input  real        vctrl,
  output real        phase,          // cycles at time_ps
  output real        freq,           // Hz
  output real        time_ps,
  output logic       running,
  output logic       mode,           // mode the cores run in, 1 = high
  output logic       recovering      // tails on, tail gate not yet at its level
);

  // TUNING LAW DEFAULTS
  // 1/f^2 = a + b*bank + d*x + e*x^2 with x = vctrl - vcm. The high mode passes through four
  // typical figures: 4.8 GHz with Kvco = 116 MHz/V at bank 13 and vcm + 35 mV (loop bench),
  // 5.082 GHz at bank 0 and vcm + 0.4 V, and 4.481 GHz * 1.047 at bank 15 and vcm - 0.4 V
  // (tuning bench). The low mode is the high mode scaled by the mode ratio, so each of its
  // coefficients is 1.047^2 times larger. The fit gives band steps of 19.2 and 18.4 MHz and
  // lands 4.6875 GHz in low banks 6 and 7, and 4.8 GHz in high banks 12 and 13 and low bank 1,
  // all within vcm +- 0.133 V.
  real osc_a_low  = 4.30103e-20;
  real osc_b_low  = 3.57842e-22;
  real osc_d_low  = -2.48749e-21;
  real osc_e_low  = 2.68381e-21;
  real osc_a_high = 3.92355e-20;
  real osc_b_high = 3.26436e-22;
  real osc_d_high = -2.26918e-21;
  real osc_e_high = 2.44826e-21;
  real vcm = 0.75;
  real vdd = 1.8;
  integer osc_dead = 0;
  integer tail_bypass = 1;

  logic tails;
  logic start_tick = 1'b0;
  logic selected = 1'b0;             // one mode switch on, set with the tails off
  real tails_on_ps = 0.0;
  real bypass_end_ps = 0.0;
  real gate_ready_ps = 0.0;
  logic gate_tick = 1'b0;

  assign tails = bias_en === 1'b1 && vco_en === 1'b1;

  initial begin
    void'($value$plusargs("osc_a_low=%f", osc_a_low));
    void'($value$plusargs("osc_b_low=%f", osc_b_low));
    void'($value$plusargs("osc_d_low=%f", osc_d_low));
    void'($value$plusargs("osc_e_low=%f", osc_e_low));
    void'($value$plusargs("osc_a_high=%f", osc_a_high));
    void'($value$plusargs("osc_b_high=%f", osc_b_high));
    void'($value$plusargs("osc_d_high=%f", osc_d_high));
    void'($value$plusargs("osc_e_high=%f", osc_e_high));
    void'($value$plusargs("vcm=%f", vcm));
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("osc_dead=%d", osc_dead));
    void'($value$plusargs("tail_bypass=%d", tail_bypass));
    phase = 0.0;
    time_ps = 0.0;
    running = 1'b0;
    recovering = 1'b0;
    mode = 1'b1;
    freq = frequency(vctrl, mode, bank);
    #0 update_running();
  end

  // TUNING LAW
  function real inverse_square(input real v, input logic high, input integer code);
    real a, b, d, e, x;
    a = high ? osc_a_high : osc_a_low;
    b = high ? osc_b_high : osc_b_low;
    d = high ? osc_d_high : osc_d_low;
    e = high ? osc_e_high : osc_e_low;
    x = v - vcm;
    // Stop at the vertex of the parabola, where Kvco reaches zero, so a vctrl far off the
    // fitted range never turns the frequency back and reverses the loop.
    if ((d + 2.0 * e * x) * d < 0.0)
      x = -d / (2.0 * e);
    return a + b * code + d * x + e * x * x;
  endfunction

  function real frequency(input real v, input logic high, input logic [3:0] code);
    real inverse;
    if (v != v || ^code === 1'bx)
      return 4.8e9;
    inverse = inverse_square(v, high, code);
    if (!(inverse > 0.0)) begin
      $error("tuning law gives 1/f^2 = %g at vctrl %g", inverse, v);
      return 4.8e9;
    end
    return 1.0 / $sqrt(inverse);
  endfunction

  // vctrl that puts a mode and bank on a frequency, nearest vcm
  function real vctrl_for(input real target, input logic high, input integer code,
                          input logic strict);
    real a, b, d, e, c, discriminant;
    a = high ? osc_a_high : osc_a_low;
    b = high ? osc_b_high : osc_b_low;
    d = high ? osc_d_high : osc_d_low;
    e = high ? osc_e_high : osc_e_low;
    c = a + b * code - 1.0 / (target * target);
    if (e == 0.0)
      return vcm - c / d;
    discriminant = d * d - 4.0 * e * c;
    if (discriminant < 0.0) begin
      if (strict)
        $error("%g Hz is out of reach of mode %0d bank %0d", target, high, code);
      return -1.0;
    end
    if (d < 0.0)
      return vcm + (-d - $sqrt(discriminant)) / (2.0 * e);
    return vcm + (-d + $sqrt(discriminant)) / (2.0 * e);
  endfunction

  // PHASE
  // vctrl moves smoothly between filter updates, so its frequency is integrated by the
  // trapezoid rule. A bank or mode change is a step and takes effect at once.
  task advance(input logic smooth);
    real now_ps, updated;
    now_ps = $realtime;
    updated = frequency(vctrl, mode, bank);
    if (smooth)
      phase = phase + 0.5 * (freq + updated) * (now_ps - time_ps) * 1e-12;
    else
      phase = phase + freq * (now_ps - time_ps) * 1e-12;
    time_ps = now_ps;
    freq = updated;
  endtask

  always @(vctrl) begin
    if (vctrl != vctrl)
      $error("vctrl is NaN");
    else if (vctrl < 0.0 || vctrl > vdd)
      $error("vctrl %g V outside the rails", vctrl);
    advance(1'b1);
  end

  always @(bank or mode)
    advance(1'b0);

  // TAIL GATE
  // The tail mirror gate sits behind a low-pass, and the off pull-up acts on the filtered
  // node, so every tails-off empties the filter capacitor. A one-shot on each rising edge of
  // vco_en shorts the resistor for BYPASS_S, and the mirror input alone then recharges the
  // capacitor: 30 pF over 0.8 V at the bias cell's lowest ib_vco of 75.7 uA gives
  // GATE_SLEW_S (an estimate, the swing is taken as the whole diode VGS). What is left when
  // the bypass ends settles through R*C. The gate counts as recovered within 1% of its swing,
  // and the cores give no valid amplitude or frequency before that.
  localparam real GATE_SETTLED = 0.01;

  function real gate_ready(input real on_ps);
    real bypassed_ps, left;
    bypassed_ps = tail_bypass != 0 && bypass_end_ps > on_ps ? bypass_end_ps - on_ps : 0.0;
    if (bypassed_ps >= GATE_SLEW_S * 1e12)
      return on_ps + GATE_SLEW_S * 1e12;
    left = 1.0 - bypassed_ps / (GATE_SLEW_S * 1e12);
    if (left <= GATE_SETTLED)
      return on_ps + bypassed_ps;
    return on_ps + bypassed_ps + GATE_TAU_S * 1e12 * $ln(left / GATE_SETTLED);
  endfunction

  always @(posedge vco_en)
    bypass_end_ps = $realtime + BYPASS_S * 1e12;

  // START-UP
  task update_running();
    recovering = tails && $realtime < gate_ready_ps - 1e-3;
    running = tails && osc_dead == 0 && selected && !recovering
              && $realtime - tails_on_ps >= START_S * 1e12 - 1e-3;
  endtask

  always @(tails) begin
    if (tails) begin
      #0;
      tails_on_ps = $realtime;
      gate_ready_ps = gate_ready(tails_on_ps);
      start_tick <= #(START_S * 1e12) ~start_tick;
      gate_tick <= #(gate_ready_ps - tails_on_ps) ~gate_tick;
    end
    update_running();
  end

  always @(start_tick or gate_tick)
    update_running();

  // MODE SWITCHES
  // The checks wait 1 ps because the switch lines and the enables change on the same clock
  // edge. With the tails on at that time, including tails that came on in the same time
  // step as the switches, a switch change is flagged and the cores keep their mode, as a
  // running pair does not hand over to the other mode. Lines set at time zero are the
  // initial selection.
  always @(mode_h or mode_l) begin
    real change_ps;
    change_ps = $realtime;
    #1;
    if (mode_h === 1'b1 && mode_l === 1'b1)
      $error("mode_h and mode_l both on");
    else if (tails && change_ps > 0.0) begin
      if (!selected || mode_h !== mode || mode_l !== !mode)
        $error("mode switches changed with the tails on, the cores keep mode %0d", mode);
    end
    else if ((mode_h ^ mode_l) === 1'b1) begin
      mode = mode_h;
      selected = 1'b1;
    end
    else
      selected = 1'b0;
    update_running();
  end

endmodule
