# Mode switches through reset

The mode switches of tobrin_ctrl move only while the tails are off. In a mode change vco_en falls one edge after the sequencer enters TailsOff, mode_q takes the new mode nine edges later, and the switch lines follow on the next edge, so the cores have had nine cycles of ctrl_clk without tail current before the switches move.

## Cause

The switch flops were reset by the synchronised reset, which is asserted asynchronously. A reset set mode_h and cleared vco_en at the same instant, so with the cores running in the low mode the switches moved to the high mode while the cores still rang. The rate-0 target (4.6875 GHz) lands in the low mode at typical, so a reset in Helper, Handover, Check, Detect or Locked at rate 0 did this. The model does not flag it, because it reads the tails 1 ps after a switch change and finds them already off.

## Fix

The switch flop now has no reset. An 8-bit thermometer, cleared while vco_en is high and filled by one bit on each edge with vco_en low, enables it, and the flop then takes mode_q. In a mode change the timing is unchanged. After a reset is asserted the switches take the reset mode (high) on the ninth rising edge of ctrl_clk, with vco_en low on at least eight samples before. A reset shorter than that leaves the move to Bias, which keeps the tails off for 160 cycles. With ctrl_clk stopped the switches hold. mode_l is the inverse of mode_h, so the two lines never agree, including at power-up.

The price is that mode_h and mode_l are unknown from power-up until the ninth rising edge of ctrl_clk with rst_n low. The tails are off throughout, because bias_en and vco_en still reset asynchronously. The datasheet should ask for rst_n to be held low for at least nine ctrl_clk cycles at power-up, so that the switch lines are defined before the release.

| | before | after |
|---|---|---|
| switch move after a reset is asserted | same instant as vco_en falls | ninth rising edge of ctrl_clk |
| switch lines at power-up | reset at once | unknown until the ninth edge |
| Yosys (generic `synth`, no latch) | 1279 cells, 180 flops | 1317 cells, 187 flops |

## Verification

The reset test in Icarus checks the switch lines from the ninth rising edge of the first reset and every other output from its first negedge. It now also applies two resets during the random inputs, of 3 and 20 edges, and checks every output through them. It finds no unknown output on the fixed RTL. The old reset test, run once on the fixed RTL, reports the two switch lines.

The reset_switches case of the logic bench runs at the rate-0 reference. After each reset the testbench polls STATUS bit 7, writes rate 0 and forces the low-mode bank nearest vcm (which skips the search), then resets again in Helper, Handover, Check, Detect and Locked, held for 20, 3, 12, 1 and 20 edges. A trial passes when the switch lines move exactly once, to the high mode, with vco_en low on the 8 samples before and after the move, and never agree. All five pass on the fixed RTL (logic bench, `signoff sim signoff/tobrin.toml logic --corner typical`, model with Icarus). Run once with the RTL before the fix, all five fail, because the switch lines move at the reset itself.
