# ss_buffer replica out of headroom

The first replica version of ss_buffer kept the 30 µm pair, a 160 µm tail and the pair gate and cascode taps at 0.6 and 0.75 of vdd, with 2.3 mA in the tail. The ss_buffer bench's operating points (schematic) showed the cause of a swing that still spread from 363 to 570 mV over the seven corner runs.

- The pair needed about 0.86 V of gate-source voltage for 1.4 mA, so the tail node sat at 0.1 to 0.34 V and the tail ran in triode at every slow run.
- The replica's tail unit sat lower still (0.06 to 0.26 V), so the tail carried 20.4 to 22.4 times the replica current instead of 20.
- At slow with low passives the amplifier ran out of range. Its output fell to 0.26 V, the tail gate rose to 1.33 V and the replica drain stayed 96 mV above vmid.

Fix: the pair grew to 40 µm and the tail to 320 µm (272 µm once the tail became 17 units), and the pair gate and cascode taps moved up to 0.65 and 0.8 of vdd. The replica drain then sits within 8 to 17 mV of vmid at every run, the tail node stays at 0.24 V or more, and the tail carries 20.2 to 20.9 times the replica current in the 20-unit version.
