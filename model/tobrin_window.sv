// vctrl window comparators against vcm.
`timescale 1ps/1fs

module tobrin_window (
  input  real  vctrl,
  output logic low,
  output logic high
);

  real win_low = -0.137;
  real win_high = 0.135;
  real vcm = 0.75;

  initial begin
    void'($value$plusargs("win_low=%f", win_low));
    void'($value$plusargs("win_high=%f", win_high));
    void'($value$plusargs("vcm=%f", vcm));
    if (!(win_low < 0.0 && win_high > 0.0))
      $error("window thresholds %g and %g V must straddle vcm", win_low, win_high);
    low = 1'b0;
    high = 1'b0;
  end

  always @(vctrl) begin
    low = vctrl < vcm + win_low;
    high = vctrl > vcm + win_high;
  end

endmodule
