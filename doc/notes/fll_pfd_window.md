# Helper PFD dead zone

fll_pfd is a tri-state PFD built from two 7474-style NAND flip-flops with a delayed reset. Its UP and DN outputs are gated by edges taken from a delay line on the reference, so they pass only when the divider edge falls outside a window. The line has four taps (wide early, narrow early, narrow late, wide late) made of inverter, xhigh_po resistor and MIM stages, and `wide` selects the pair of taps. The first and last stages are identical, so both windows share one centre.

The window centre sits about 1.05 ns after the reference edge at the PFD pins. This does not matter to the loop, because the sampler sets the final phase and the divider edge only has to stay inside the wide window after hand-over.

## Failures met

**Flops held in reset.** The first netlist had three inverters in the reset delay, so `clr_n` was low whenever the flops were idle and neither output ever rose. Two inverters give the right polarity. Found in the first PFD transient at typical.

**UP edge tied to the reset delay.** With the outputs gated by the window taps alone, UP stayed high until the reset had cleared the up flop, so the UP side of the window sat about 0.48 ns inside its tap while the DN side sat 0.15 ns inside. That offset is ten gate delays and would move with the process corner. Each output is now also gated by the inverse of the other flop (UP with `fd_qb`, DN with `fu_qb`), so UP ends when the divider edge arrives. Both sides then sit within a few gate delays of their taps.

**Sweep order.** A sweep of the divider edge from early to late left the PFD pairing each divider edge with the previous reference edge, because the tri-state state carried over from the first cycle, and gave UP pulses of about 3 ns across the whole range. The bench now starts every part of the sweep inside the dead zone and moves the edge outward by 50 ps a cycle.

## What was run

`signoff sim signoff/dev_fll.toml fll` at typical, slow and fast (schematic). The figures are in the table below. They come from the fll bench on the schematic.

| figure | typical | slow | fast |
|---|---|---|---|
| window_narrow_ns | 0.424 | | |
| window_wide_ns | 1.012 | | |
| window_centre_shift_ns | -0.034 | | |
