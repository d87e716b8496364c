# Tail gate filter in the model

The oscillator's tail mirror gate is to be low-pass filtered (corner at or below 100 kHz), with the off pull-up on the filtered node and a one-shot from vco_en that shorts the filter resistor for 1 µs after every rising edge. The analog core does not carry the filter yet, so the model follows the plan's values.

## Model

tobrin_osc keeps the time at which the gate is back within 1% of its swing after the tails come on, and the cores give no valid amplitude or frequency before that (`running` stays low, `recovering` is high).

| parameter | value | basis |
|---|---|---|
| GATE_TAU_S | 1.6 µs | R·C of the filter, corner 100 kHz |
| BYPASS_S | 1 µs | one-shot after each rising edge of vco_en |
| GATE_SLEW_S | 0.32 µs | 30 pF recharged by 75.7 µA (lowest ib_vco of the bias cell) over 0.8 V, an estimate that takes the whole diode VGS as the swing |

With the bypass the gate recovers in 0.32 µs, inside the 1 µs wait, so the model's start after tails-on moves from 0.30 to 0.32 µs (sequence testbench). Without it (plusarg `tail_bypass=0`) the gate needs 1.6 µs · ln(100) = 7.37 µs.

## Checks

- The mode switch check now flags a switch change whenever the tails are on 1 ps later, which includes tails that rise in the same time step. Before, only tails that were on strictly before the change were caught. Lines set at time zero are the initial selection.
- tobrin_model flags a sampler or helper pump enable while the gate recovers.
- The testbenches that run tobrin_ctrl (logic_tb, lock_tb) flag a count window that starts while the gate recovers. With `tail_bypass=0` the lock testbench stops on this at the first search trial, and with the bypass it locks in 54.07 µs (model).

## Step cases of the logic bench

With the 0.32 µs start, the step_high and step_low cases failed. The search ended in bank 12 at vcm - 99.5 mV instead of bank 13 at vcm + 35 mV, and the narrowed windows of both cases read it inside.

The cause is the count's resolution. At 4.8 GHz bank 12 gives 256.74 cycles of cnt_clk in the 512-cycle window, so it reads 256 or 257 with the phase of cnt_clk when the window starts, and any change to the start-up timing can move the landing by a band. Bands lie 0.96 counts apart, so for every target one band with vctrl below vcm reads 256 or 257, and a fixed window cannot make one side certain.

The step cases now move the reference when the helper starts, to put the band the search found 165 mV above (step_high) or below (step_low) vcm. The default window then reads it outside by about 30 mV whichever band was found. The cases give vctrl at the check of +0.165 and -0.165 V, and after the step -0.008 and -0.048 V (logic bench, model).
