# Reference squarer: sampling edge drift from its own bias

## Cause

The first version biased the first inverter through a 100 kOhm poly resistor from its own output. The output is not a symmetric wave (its rising and falling edges differ by about 140 ps at typical), so its mean sits a few millivolts off the trip point. The input node then drifted with the coupling time constant (about 80 ns), and the falling clk edge moved by 10 ps per reference cycle at the start of the spur bench and still by 0.5 ps per cycle after 50 ns. A detector bench run cannot find a lock point on a clock that moves, and the measured detector gain came out about ten times too small.

## Fix

- The input is biased from a quarter-size copy of the first stage with its input and output shorted (node trip, decoupled by 0.2 pF). The bias no longer depends on the output waveform, and the DC operating point is the settled state.
- The bench starts the reference sine at its steady-state phase lead through the coupling network (-0.62 deg for 100 kOhm and 0.85 pF). Without it the start-up step of about 4 mV at the input decays over 100 ns and moves the edge by about 7 ps.

## Runs

Standalone squarer deck at typical, 150 ns: the clk falling edge moved by 7.4 ps over 24 cycles with the phase left at zero and by 1.6 ps with -0.67 deg. The spur bench at typical then placed the lock point to within 1 ps between its gain window (cycles 8 to 12) and its spur window (cycles 12 to 20). All from the schematic.

The reference source phase is only right for the nominal coupling values. At the slow and fast corners the residual start-up drift is a fraction of a picosecond over the spur window.
