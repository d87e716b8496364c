# Divider chain failures

The chain is div2_cml, cml2cmos, div15_tspc and two tspc_div2 (div4). These are the failures we met while sizing it, with the runs that showed them. Every figure is from the schematic.

## div2_cml bias stack above the rail

The first bias stacked an nfet_01v8_lvt diode, sized as a clock device, on an nfet_01v8 diode that set the tail gates, so the tails would sit at the lower diode's VDS. At 100 µA the two diodes need 1.91 V at typical, because the upper device carries body effect on top of a 0.88 V lower diode. The ideal current source of the bench pushed ibias above vdd and hid the fault in the currents.

We replaced it with a composite reference. Both devices take their gate from ibias, the lower one (tail over 9) sits in shallow triode and the upper one (clock device over 4.5) sets the clock common mode. At the balanced operating point the tails run at 0.19 to 0.24 V of VDS over the corners, and ibias sits at 0.99 V at typical and at most 1.05 V (slow at -40 °C), which the bias output must allow for.

## div2_cml latches stuck at the balanced point

With 3 µm track and hold devices and 450 Ω loads, the outputs stayed within 25 mV of each other from 4 to 8 GHz at typical (ratio check on the div2_cml outputs, 0.3 V peak input). The devices ran at about 170 µA/µm, where gm·R of the hold pair was near 1.1. We widened the track and hold pairs to 8 µm and raised the loads to about 620 Ω, which gives 0.55 V of swing.

Note that an exactly symmetric static divider can sit at its metastable point in a simulation. The benches put a 0.4 V offset on the slave outputs with `.ic`.

## div2_cml ringing at slow with a small input

At slow with 0.3 V peak on each port, the divider kept running at its own rate and the input only pulled it. Its output read 1.23 times f_in/2 at 4.4 GHz and 1.5 times at 3.5 GHz, and it divided only from 4.8 GHz up. The clock pair did not steer the tail fully, so both latches stayed partly transparent and the two-latch ring won.

We widened the clock devices from 10 to 16 µm and the coupling capacitors from 98 to 162 fF, which moved the failure down to 4.0 GHz. Making the hold pair as strong as the track pair (6 to 8 µm) removed it. The final cell trims this back to 14 µm clock devices, 98 fF and 0.9 mA a latch with the same result. After that div2_cml alone (10 fF on each output) divides at every point we ran between 3.0 and 8 GHz at typical, slow and fast with 0.3 V peak, and down to 0.15 V peak at slow (4.2 and 5.3 GHz). It fails at 0.1 V peak. The free-running rate with no input is about 7 GHz at typical, well above the useful band, so the ring no longer competes with a real input.

## tspc_div2 leakage at 125 °C

At slow (125 °C) the first tspc_div2 of a two-stage test lost its state at 2 MHz. The third-stage node floats through the low clock phase and drooped to 1.35 V, so the output toggled on every input edge. We added a weak keeper (0.42/1 µm inverter from out back onto the node). With it the pair divides from 2 MHz to 1.5 GHz at typical, slow and fast. The second stage fails at 0.25 MHz (0.5 MHz into the first) at slow, which is far below any clock it sees.

## cml2cmos resting at mid-rail

At slow and cold (ss, 1.71 V, -40 °C) the operating point of the divider bench failed. Gmin and source stepping both failed, and the transient operating point then ran for over 10 minutes of CPU without finishing. The first cml2cmos was a chain of balanced inverters, so with the first stage held at its trip point the output sat at mid-rail (0.51 V). div15_tspc has no defined state with its clock there. With the clock held low its operating point converges at once.

We skewed the second stage (P/N of 2.5 against 2 in the first stage), so out now rests between 2 and 100 mV over the corners. A stronger skew (0.42/1.68 µm) stopped the output toggling at 3 GHz at slow and cold. The moderate one first left the clock at 1.40 V peak at 5.4 GHz input there, and div15_tspc miscounted (ratio 0.865). The second stage at 0.84/2.1 µm and the driver at 2.1/4.2 µm bring the clock to 1.65 V and the chain divides to 5.7 GHz at slow and cold (0.23 mA at typical).

## Dead oscillator

With no input, div2_cml free-runs at 7.0 GHz at typical, 5.7 GHz at slow and 8.8 GHz at fast. cml2cmos can't follow that ring and its output shows no edge, so div15_tspc and div4 stop. The logic therefore sees a count of zero with the oscillator dead, not a free-running count. The divider bench prints this as free_run_out_mhz.

## Where the chain stands

These are the divider bench figures after the fixes above (schematic, command bench `divider`). The sweep runs 4.2 to 6.0 GHz with 0.3 V peak on each port, so 6.0 is the top of the list rather than a limit. The currents are at 4.8 GHz with 0.45 V peak.

| run | f_min_ghz | f_max_ghz | free_run_mhz | div2_cml_ma | cml2cmos_ma | div15_tspc_ma | div4_ma | power_mw | cin_ff |
|---|---|---|---|---|---|---|---|---|---|
| typical | 4.2 | 6.0 | 7031 | 2.08 | 0.228 | 0.118 | 0.009 | 4.38 | 29.3 |
| slow | 4.2 | 6.0 | 5664 | 2.02 | 0.217 | 0.115 | 0.008 | 4.04 | 31.3 |
| fast | 4.2 | 6.0 | 8770 | 2.11 | 0.247 | 0.120 | 0.009 | 4.69 | 27.8 |
| slow at -40 °C | 4.2 | 5.7 | 6509 | 2.09 | 0.185 | 0.107 | 0.009 | 4.09 | 30.0 |
| fast at 125 °C, 1.71 V | 4.2 | 6.0 | 8018 | 2.00 | 0.252 | 0.117 | 0.009 | 4.07 | 28.9 |

The ratio at 4.8 GHz reads 1.0 at div15_tspc and at div4 in every run, and free_run_out_mhz reads 0.

## div2_cml at the corner crossings

The table above is from the 620 Ω loads and the mixed ib_cml. At ss, 1.71 V and 125 °C with low passives ib_cml rose to 165 µA and the latches collapsed, and at ss and -40 °C the chain's margin was negative. ib_cml now comes mostly from the bias cell's pc branch and the loads are about 740 Ω (divider_bias_crossings.md).
