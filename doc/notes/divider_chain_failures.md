# Divider chain failures

The chain is div2_cml, cml2cmos, div15_tspc and two tspc_div2 (div4). These are the failures we met while sizing it, with the runs that showed them. Every figure is from the schematic.

## div2_cml bias stack above the rail

The first bias stacked an nfet_01v8_lvt diode, sized as a clock device, on an nfet_01v8 diode that set the tail gates, so the tails would sit at the lower diode's VDS. At 100 µA the two diodes need 1.91 V at typical, because the upper device carries body effect on top of a 0.88 V lower diode. The ideal current source of the bench pushed ibias above vdd and hid the fault in the currents.

We replaced it with a composite reference. Both devices take their gate from ibias, the lower one (tail over 9) sits in shallow triode and the upper one (clock device over 4.5) sets the clock common mode. The tails run at 0.11 to 0.2 V of VDS, and ibias sits near 1.0 V at typical and 1.06 V at slow.

## div2_cml latches stuck at the balanced point

With 3 µm track and hold devices and 450 Ω loads, the outputs stayed within 25 mV of each other from 4 to 8 GHz at typical (ratio check on the div2_cml outputs, 0.3 V peak input). The devices ran at about 170 µA/µm, where gm·R of the hold pair was near 1.1. We widened the track and hold pairs to 8 µm and raised the loads to about 620 Ω, which gives 0.55 V of swing.

Note that an exactly symmetric static divider can sit at its metastable point in a simulation. The benches put a 0.4 V offset on the slave outputs with `.ic`.

## div2_cml ringing at slow with a small input

At slow with 0.3 V peak on each port, the divider kept running at its own rate and the input only pulled it. Its output read 1.23 times f_in/2 at 4.4 GHz and 1.5 times at 3.5 GHz, and it divided only from 4.8 GHz up. The clock pair did not steer the tail fully, so both latches stayed partly transparent and the two-latch ring won.

We made the clock devices wider (5 µm, then 16 µm, now 14 µm) and made the hold pair as strong as the track pair. After that the cell divides from 3.0 to 8 GHz at every corner with 0.3 V peak, and down to 0.15 V peak at slow (4.2 and 5.3 GHz). It fails at 0.1 V peak. The free-running rate with no input is about 7 GHz at typical, well above the useful band, so the ring no longer competes with a real input.

## tspc_div2 leakage at 125 °C

At slow (125 °C) the first tspc_div2 of a two-stage test lost its state at 2 MHz. The third-stage node floats through the low clock phase and drooped to 1.35 V, so the output toggled on every input edge. We added a weak keeper (0.42/1 µm inverter from out back onto the node). With it the pair divides from 2 MHz to 1.5 GHz at typical, slow and fast. The second stage fails at 0.25 MHz (0.5 MHz into the first) at slow, which is far below any clock it sees.

## Dead oscillator

With no input, div2_cml free-runs at 7.0 GHz at typical, 5.7 GHz at slow and 8.8 GHz at fast. cml2cmos can't follow that ring, and its output stays between 1.25 and 1.54 V without an edge, so div15_tspc and div4 stop. The logic therefore sees a count of zero with the oscillator dead, not a free-running count. The divider bench prints this as free_run_out_mhz.
