// Divide-by-30 chain and div4 counter clock, following the oscillator phase.
`timescale 1ps/1fs

module tobrin_divider #(
  parameter real TICK_PS = 2000.0   // longest sleep, the oscillator's update interval
) (
  input  logic bias_en,
  input  real  phase,                // oscillator cycles at time_ps
  input  real  freq,
  input  real  time_ps,
  input  logic running,
  output logic div,
  output logic cnt_clk
);

  localparam real RATIO = 30.0;

  real div_free = 0.0;
  real count;                        // divider output cycles
  real last_phase;
  real last_ps;
  logic q4;

  function real phase_now();
    return phase + freq * ($realtime - time_ps) * 1e-12;
  endfunction

  // Without an oscillator the static CML divider free-runs as a two-latch ring, so the
  // chain still gives div_free while the bias is on.
  task advance();
    real now_phase;
    now_phase = phase_now();
    if (running)
      count = count + (now_phase - last_phase) / RATIO;
    else if (bias_en === 1'b1)
      count = count + div_free * ($realtime - last_ps) * 1e-12;
    last_phase = now_phase;
    last_ps = $realtime;
  endtask

  function real rate_per_ps();
    if (running)
      return freq / RATIO * 1e-12;
    if (bias_en === 1'b1)
      return div_free * 1e-12;
    return 0.0;
  endfunction

  // EDGES
  // The next boundary is kept apart from the count, so an edge that lands a few fs short of
  // it is not counted twice and the chain never drifts from the oscillator phase.
  initial begin
    real boundary, wait_ps, rate;
    void'($value$plusargs("div_free=%f", div_free));
    if (!(div_free >= 0.0))
      $error("div_free %g Hz is not a frequency", div_free);
    div = 1'b0;
    q4 = 1'b0;
    cnt_clk = 1'b0;
    count = 0.5;
    boundary = 1.0;
    #0;
    last_phase = phase_now();
    last_ps = $realtime;
    forever begin
      advance();
      rate = rate_per_ps();
      wait_ps = count >= boundary ? 0.0 : rate > 0.0 ? (boundary - count) / rate : 1e30;
      if (wait_ps > TICK_PS)
        #(TICK_PS);
      else begin
        #(wait_ps);
        advance();
        div = $floor(boundary) == boundary;
        boundary = boundary + 0.5;
      end
    end
  end

  // DIV4
  always @(posedge div)
    q4 <= ~q4;

  always @(posedge q4)
    cnt_clk <= ~cnt_clk;

endmodule
