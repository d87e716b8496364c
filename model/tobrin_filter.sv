// Passive loop filter with the hold follower on both nodes.
`timescale 1ps/1fs

module tobrin_filter #(
  parameter real TICK_PS = 2000.0    // longest time between vctrl updates
) (
  input  real  i_ss,
  input  real  i_fll,
  input  logic hold,
  output real  vctrl,
  output real  vzero                 // node between R and C1
);

  real filter_r = 16.3e3;
  real filter_c1 = 24.0e-12;
  real filter_c2 = 1.62e-12;         // 1.27 pF plus 0.35 pF of varactor
  real hold_tau = 110e-9;
  real vcm = 0.75;
  real vdd = 1.8;                    // the corner's supply, where vctrl clamps

  real last_ps = 0.0;
  real i_used = 0.0;
  logic hold_used = 1'b0;

  initial begin
    void'($value$plusargs("filter_r=%f", filter_r));
    void'($value$plusargs("filter_c1=%f", filter_c1));
    void'($value$plusargs("filter_c2=%f", filter_c2));
    void'($value$plusargs("hold_tau=%f", hold_tau));
    void'($value$plusargs("vcm=%f", vcm));
    void'($value$plusargs("vdd=%f", vdd));
    if (!(filter_r > 0.0 && filter_c1 > 0.0 && filter_c2 > 0.0 && hold_tau > 0.0))
      $error("filter values must be positive");
    if (!(vdd > vcm && vcm > 0.0))
      $error("supply %g V does not hold vcm %g V", vdd, vcm);
    vctrl = vcm;
    vzero = vcm;
  end

  // Start both nodes at one voltage, as after a hold.
  task preset(input real voltage);
    advance();
    vctrl = voltage;
    vzero = voltage;
  endtask

  // INTEGRATION
  // Between calls the input current and the hold are constant, and the filter is solved
  // exactly in two decoupled parts: the charge q = C2*v + C1*z against vcm, and the voltage
  // u = v - z across R. Every change of input calls this first, so each pump pulse lands in
  // full whatever its length.
  task advance();
    real dt, c_sum, tau_rc, hold_rate, k, q, u, u_end;
    dt = ($realtime - last_ps) * 1e-12;
    last_ps = $realtime;
    if (dt > 0.0) begin
      c_sum = filter_c1 + filter_c2;
      tau_rc = filter_r * filter_c1 * filter_c2 / c_sum;
      hold_rate = hold_used ? 1.0 / hold_tau : 0.0;
      q = filter_c2 * (vctrl - vcm) + filter_c1 * (vzero - vcm);
      u = vctrl - vzero;
      if (hold_used)
        q = i_used * hold_tau + (q - i_used * hold_tau) * $exp(-dt * hold_rate);
      else
        q = q + i_used * dt;
      k = 1.0 / tau_rc + hold_rate;
      u_end = i_used / (filter_c2 * k);
      u = u_end + (u - u_end) * $exp(-k * dt);
      vctrl = clamp(vcm + (q + filter_c1 * u) / c_sum);
      vzero = clamp(vcm + (q - filter_c2 * u) / c_sum);
    end
    i_used = i_ss + i_fll;
    hold_used = hold === 1'b1;
    if (i_used != i_used)
      $error("pump current is NaN");
  endtask

  function real clamp(input real v);
    return v > vdd ? vdd : v < 0.0 ? 0.0 : v;
  endfunction

  always @(i_ss or i_fll or hold)
    advance();

  // Pump pulses already update vctrl twice a reference period, so the tick only fills in
  // when the input has been quiet for TICK_PS.
  initial forever begin
    #(TICK_PS);
    if ($realtime - last_ps > 0.5 * TICK_PS)
      advance();
  end

endmodule
