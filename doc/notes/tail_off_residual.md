# Cores still running at the mode switch

With the filter capacitor on the tail gate, the off pull-up has to lift 20 pF before the tails stop. The first pull-up (pfet_01v8, 4/0.15 µm) needed about 10 ns for the 0.5 V that cuts the tails off, and the cores then rang down on their own.

## What we saw

The vco_mode bench reads the swing of core A in the last 0.5 ns before the mode switches change, 6.3 ns after en falls. At typical (schematic, bias cell, sampler clocks running) it read 2430 mV differential peak to peak, nearly the full swing, and the bench's mode_change figure went to 0.

## Fix

A 16/0.15 µm pull-up (four fingers) lifted the capacitor by 0.5 V within 3 ns. The same run then read 63 mV at the switch (61 to 78 mV over the eight mismatch samples at typical), but at slow it still read 474 mV.

The pull-up is now 64/0.15 µm (16 fingers), four times the drive, so the lift should take about a quarter of the time (scaled, not read from a run). The swing 6.3 ns after en falls is below 100 mV again, and the mode_change flag requires it:

| corner | swing at the switch (mVppd) |
|---|---|
| typical | 6.7 |
| slow | 12.2 |
| fast | 4.1 |

These come from vco_mode runs with `--samples 0` (schematic, bias cell, sampler clocks running). The logic moves the switches nine ctrl_clk cycles (112.5 ns) after the tails go off, so the bench's 6.3 ns is the harder case.
