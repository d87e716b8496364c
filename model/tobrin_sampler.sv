// Sub-sampling detector and gated pump, as a held sine and a current pulse.
`timescale 1ps/1fs

module tobrin_sampler (
  input  logic ref_clk,
  input  logic ss_en,
  input  logic g0,
  input  logic g1,
  input  real  f_ref,
  input  real  phase,                // oscillator cycles at time_ps
  input  real  freq,
  input  real  time_ps,
  input  logic running,
  output real  te,                   // sampling-edge error, s
  output real  held,                 // held value, normalised to the amplitude
  output real  current               // into vctrl, A
);

  localparam real PI = 3.14159265358979;
  localparam real DUTY = 0.45;       // pulse width over the reference period

  real det_gain = 3.42e4;
  real pulse_amps = 0.0;
  logic pulse = 1'b0;

  initial begin
    void'($value$plusargs("det_gain=%f", det_gain));
    te = 0.0;
    held = 0.0;
    current = 0.0;
  end

  function real gain_ratio(input logic [1:0] code);
    case (code)
      2'd0: return 0.77;
      2'd1: return 0.86;
      2'd2: return 1.0;
      2'd3: return 1.17;
      default: return 1.0;
    endcase
  endfunction

  // SAMPLE
  // te is positive when the oscillator crosses after the reference edge, that is when it lags.
  // The pump then sources current, vctrl rises and the oscillator speeds up (Kvco > 0), so
  // the loop pulls te to zero.
  always @(posedge ref_clk) begin
    real cycles, fraction, mean;
    cycles = phase + freq * ($realtime - time_ps) * 1e-12;
    fraction = cycles - $floor(cycles + 0.5);
    te = -fraction / freq;
    held = running ? $sin(2.0 * PI * freq * te) : 0.0;
    if (ss_en === 1'b1 && ^{g1, g0} === 1'bx)
      $error("pump gain code unknown at a sampling edge");
    mean = det_gain * gain_ratio({g1, g0}) * held / (2.0 * PI * freq);
    pulse_amps = mean / DUTY;
    pulse = 1'b1;
    pulse <= #(DUTY * 1e12 / f_ref) 1'b0;
  end

  // PUMP
  always @(pulse or ss_en or pulse_amps)
    current = (pulse && ss_en === 1'b1) ? pulse_amps : 0.0;

endmodule
