# Held zero of the detector sweep against the static held zero

The spur bench now finds the lock point with one detector sweep, as the loop bench does: the tank runs 20 MHz above 30·f_ref, so the sampling phase moves by an eighth of a cycle each reference period, and sine fits of the held voltage and of the pump charge give the stable zero. The lock run then drives the tank at 30·f_ref with the sampling edge at that delay. In the lock run the held voltage does not sit at zero. It sits 5.7 to 7.9 ps early on the held slope at slow, typical and fast (spur bench, schematic):

| run | held zero of the sweep (ps after the clock edge) | static held zero from the lock run (ps) |
|---|---|---|
| typical | 45.6 | 52.1 |
| slow | 52.4 | 58.1 |
| fast | 34.2 | 42.1 |

Fits with the third harmonic move the sweep's zero by only 1 to 1.3 ps, so the shape of the held curve does not explain it. A held value in the sweep depends on the values before it, which a static run does not have. The sweep's charge slope, which gives the detector gain, is read at the sweep's zero and is not affected by more than the slope's own change over 7 ps.

The ripple of the lock run includes the net pump current of that error (about 0.3 µA at typical), so vripple_uv and ref_spur_dbc read high, by about 8 dB at typical against the earlier bench's static lock (259 against 99.5 µV). The reference_spur row stays met with at least 29 dB to spare. The bench reports lock_error_ps so the offset is seen at every run.

The loop bench places its settling run with the same kind of sweep. If the same offset holds there, its start error carries about 6 ps of it. This was not checked on the loop bench.
