// Bands that hold each planned frequency with vctrl inside the window comparators.
`timescale 1ps/1fs

module range_tb;

  real vctrl = 0.75;
  real phase, freq, time_ps;
  logic running, mode;

  tobrin_osc oscillator (
    .bias_en(1'b0), .vco_en(1'b0), .mode_h(1'b1), .mode_l(1'b0), .bank(4'd0), .vctrl(vctrl),
    .phase(phase), .freq(freq), .time_ps(time_ps), .running(running), .mode(mode)
  );

  tobrin_window window (.vctrl(vctrl), .low(), .high());

  // A band counts when its vctrl for the target lies between the two thresholds, which is the
  // middle third that the window check steers to.
  task count_bands(input real target, input string label);
    integer bands;
    real v, low_v, high_v;
    bands = 0;
    low_v = window.vcm + window.win_low;
    high_v = window.vcm + window.win_high;
    for (int high_mode = 0; high_mode < 2; high_mode++)
      for (int code = 0; code < 16; code++) begin
        v = oscillator.vctrl_for(target, high_mode, code, 1'b0);
        if (v > low_v && v < high_v) begin
          bands++;
          if (high_mode)
            $display("%s_high_%0d_vctrl_v = %.4f", label, code, v);
          else
            $display("%s_low_%0d_vctrl_v = %.4f", label, code, v);
        end
      end
    $display("%s_bands = %0d", label, bands);
  endtask

  initial begin
    #1;
    count_bands(4.6875e9, "rate0");
    count_bands(4.8e9, "rate1");
    $display("lowest_ghz = %.4f", oscillator.frequency(vctrl - 0.4, 1'b0, 4'd15) * 1e-9);
    $display("highest_ghz = %.4f", oscillator.frequency(vctrl + 0.4, 1'b1, 4'd0) * 1e-9);
    $display("kvco_29_mhz_per_v = %.2f",
             (oscillator.frequency(0.795, 1'b1, 4'd13) - oscillator.frequency(0.775, 1'b1, 4'd13)) / 0.02e6);
    $finish;
  end

endmodule
