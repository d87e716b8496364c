# Kick window before the core had started

The merged oscillator run first read the kick window from 10 ns. At slow and -40 °C, with the bias cell's 78 µA on the core instead of the ideal 100 µA, the core only reached its full port amplitude between 11 and 12 ns, whether the start-up kick came at 1 ns or at 3 ns (spur bench oscillator deck, schematic). The core's tails are not yet on when the kick comes, so the kick dies away and the core starts from what is left. The output then crossed its mean twice within 10 ps near the start of the window, and the sideband fit stopped with fewer than three samples in a half cycle.

A window from 12.5 ns still began before the amplitude had settled at slow and -40 °C and read -34.9 dBc, all of it start-up. Fix: the kick window starts at 14 ns. To stay within the CPU share, the Kvco dwell fell from 5 to 4.5 ns and the lock run to five reference periods.
