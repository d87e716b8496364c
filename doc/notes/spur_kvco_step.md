# Kvco step in the merged oscillator run

To save the separate oscillator run, the spur bench now reads Kvco in the kick run. A first version held vctrl 0.2 V below vcm through a transmission gate from the operating point on, with the loop filter's hold asserted, so the varactor gates would be settled at the first reading. The gate and the hold buffer then fought over vctrl. The hold buffer's follower sourced the difference and its output sagged, which pulled the filter's zero node below vcm. After the gate opened, vctrl started 47 mV below vcm and fell by another 48 mV over the kick window (spur bench run at typical, schematic).

Fix: the run starts with vctrl held at vcm by the filter's hold, as before, reads the kick window and only then puts vctrl 0.2 V below vcm through the gate. The second frequency is read 3 to 4.5 ns after the step, while the varactor gates still settle through their 4 ns bias time constant. Kvco therefore reads low, 120 MHz/V at typical against 148 MHz/V from the tuning bench's Kvco deck before the change, and the reference spur figure reads about 2 dB low for it. A settled reading would need about 12 ns more of the whole oscillator, about 55 CPU seconds.

The bench no longer steps vctrl. It reads Kvco from a second start of the same deck 0.2 V below vcm, whose operating point settles the varactor gates (see the note on the spur bench's CPU time and the settled Kvco).
