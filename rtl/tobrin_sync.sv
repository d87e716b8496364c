// Synchronisers, reset synchronisers and the helper pulse catcher of tobrin_ctrl.

// LEVEL SYNCHRONISER
module tobrin_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);
  logic meta;

  // The if form resolves an unknown input to 0 in simulation, as a real flop settles to a level.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= 1'b0;
      q <= 1'b0;
    end else begin
      if (d) meta <= 1'b1;
      else meta <= 1'b0;
      q <= meta;
    end
  end
endmodule

// RESET SYNCHRONISER
module tobrin_reset_sync (
  input  logic clk,
  input  logic arst_n,      // asynchronous assert
  output logic rst_n        // release on clk
);
  logic meta;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      meta <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      meta <= 1'b1;
      rst_n <= meta;
    end
  end
endmodule

// PULSE CATCHER
module tobrin_pulse_catch (
  input  logic clk,
  input  logic rst_n,
  input  logic pulse,       // asynchronous, as short as 100 ps
  output logic seen         // one or more pulses since the last clear, on clk
);
  logic caught;
  logic clear;

  // The pulse clocks a set flop, so its width only has to meet the flop's minimum clock pulse.
  always_ff @(posedge pulse or posedge clear) begin
    if (clear) caught <= 1'b0;
    else caught <= 1'b1;
  end

  tobrin_sync catch_sync (.clk(clk), .rst_n(rst_n), .d(caught), .q(seen));

  // Clear is held while the synchronised copy is high, so a pulse during the clear is dropped.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) clear <= 1'b1;
    else clear <= seen;
  end
endmodule
