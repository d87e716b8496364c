# Pump still open when the sampler starts to track

## Cause

In the first pulser the pulse ended through three gates after the rising clk edge (inverter, NAND3, inverter) and the pump added two more inverters before its steering switches. The steering switches opened about 230 ps after clk rose, while the main sampler switch turned on about 100 ps after it. For more than 100 ps of each cycle the pump integrated the 4.8 GHz tracking waveform into vctrl. The guard after the sampling edge was also too long (four 0.5 um inverters, 0.86 ns), which gave Tp/T_ref = 0.37 to 0.39.

## Fix

- pulse is a NOR3 of clk, a delayed clk and not en. clk has its own pull-down, so the pulse falls within one gate of the rising clk edge.
- The pump drives the NMOS halves of its steering switches straight from pulse and the PMOS halves through one inverter.
- The sampler's main clock buffer pulls up with a narrower device than it would need for a symmetric edge, which opens tracking later.
- The guard is two 0.25 um inverters and the NOR3 pull-up stack.

At typical pulse now falls 44 ps after the rising clk edge, and the main switch gate reaches 1.2 V 163 ps after it.

## Runs

Clock path deck (squarer, pulser, sampler and pump) at typical, and the spur bench at typical, slow and fast. Tp/T_ref is in the spur bench results. All from the schematic.
