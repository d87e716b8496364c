# Helper PFD dead zone

fll_pfd is a tri-state PFD built from two 7474-style NAND flip-flops with a delayed reset. Its UP and DN outputs are gated by edges taken from a delay line on the reference, so they pass only when the divider edge falls outside a window. The line has four taps (wide early, narrow early, narrow late, wide late) made of inverter, xhigh_po resistor and MIM stages, and `wide` selects the pair of taps. The first and last stages are matched, so both windows share one centre.

The window centre sits about 1 ns after the reference edge at the PFD pins. This does not matter to the loop, because the sampler sets the final phase and the divider edge only has to stay inside the wide window after hand-over. The bench reports both windows from the narrow centre.

## Failures met

**Flops held in reset.** The first netlist had three inverters in the reset delay, so `clr_n` was low whenever the flops were idle and neither output ever rose. Two inverters give the right polarity. Found in the first PFD transient at typical.

**UP edge tied to the reset delay.** With the outputs gated by the window taps alone, UP stayed high until the reset had cleared the up flop, so the UP side of the window sat about 0.48 ns inside its tap while the DN side sat 0.15 ns inside. That offset is ten gate delays and would move with the corner. Each output is now also gated by the inverse of the other flop (UP with `fd_qb`, DN with `fu_qb`), so UP ends when the divider edge arrives. Both sides then sit within a few gate delays of their taps.

**Sweep order.** A sweep of the divider edge from early to late left the PFD pairing each divider edge with the previous reference edge, because the tri-state state carried over from the first cycle, and gave UP pulses of about 3 ns across the whole range. The bench now starts every part of the sweep inside the dead zone and moves the edge outward by 50 ps a cycle.

**Windows at slow and cold.** At ss, 1.71 V and -40 °C the RC stages were 60% slower than at typical, against 30% at the slow corner, and the sweep never reached the wide window's UP edge. The slowly falling RC node tripped the restoring inverter late, because the pfet_01v8 in it barely conducts there. The restoring inverters now use pfet_01v8_lvt, which moves the trip point back towards mid-supply. A tap check at slow and cold then gave stage delays within 10% of the slow corner.

**Operating point at fast.** At the fast corner the operating point of the PFD deck needs gmin stepping. Dynamic gmin stepping fails there with `out of range for ^` in the xhigh_po body resistor, or with a singular matrix at an RC node, and true gmin stepping then converges and the transient runs normally. benches/fll.py therefore no longer fails a run on those messages. It still fails on aborted analyses, netlist errors and a step that is too small.

**Offsets past half a period.** At slow and cold the wide window's UP edge lies near 2.6 ns, so the sweep runs past T/2 = 3.1 ns, and pairing each divider edge with its nearest reference edge wrapped those offsets to -3.1 ns. The sweep is now paired around its 1 ns starting point, which covers -2.1 to 4.1 ns.

## Results

Figures from the fll bench on the schematic (`signoff sim signoff/dev_fll.toml fll`). Both windows are measured from the narrow centre. Slow and cold is the slow corner at -40 °C, and fast and hot is the fast corner at 125 °C and 1.71 V.

| figure | typical | slow | fast | slow, cold | fast, hot, 1.71 V |
|---|---|---|---|---|---|
| window_narrow_ns | 0.387 | 0.482 | 0.302 | 0.508 | 0.306 |
| window_wide_ns | 0.986 | 1.235 | 0.722 | 1.336 | 0.781 |
| window_centre_shift_ns | 0.015 | -0.032 | 0.011 | -0.021 | 0.014 |
| pulses_pfd_off | 0 | 0 | 0 | 0 | 0 |

The windows scale by about +25% at slow and -25% at fast, and by +35% at slow and cold. Their ratio stays near 2.5, so a divider edge parked inside the narrow window and moved by half an oscillator period (104 ps) still lies well inside the wide window at every corner.
