# Held zero of the detector sweep against the static held zero

The spur bench now finds the lock point with one detector sweep, as the loop bench does: the tank runs 20 MHz above 30·f_ref, so the sampling phase moves by an eighth of a cycle each reference period, and sine fits of the held voltage and of the pump charge give the stable zero. The lock run then drives the tank at 30·f_ref with the sampling edge at that delay. In the lock run the held voltage does not sit at zero. It sits 6.2 to 9.3 ps early on the held slope (lock_error_ps of -6.9, -6.2, -8.1 and -9.3 ps at typical, slow, fast and slow at -40 °C, spur bench, schematic).

In an earlier set of runs (typical, slow, fast) the static zeros lay 6.5, 5.7 and 7.9 ps after the sweep's, and fits with the third harmonic moved the sweep's zero by only 1 to 1.3 ps, so the shape of the held curve does not explain it. A held value in the sweep depends on the values before it, which a static run does not have. The sweep's charge slope, which gives the detector gain, is read at the sweep's zero, 6 to 9 ps from the static one.

The ripple of the lock run includes the net pump current of that error (about 0.3 µA at typical), so vripple_uv and ref_spur_dbc read high, by about 9 dB at typical against the earlier bench's static lock with the earlier buffer (270 against 99.5 µV). The reference_spur row stays met with at least 28 dB to spare. The bench reports lock_error_ps so the offset is seen at every run.

The loop bench places its settling run with the same kind of sweep. If the same offset holds there, its start error carries about 6 ps of it. This was not checked on the loop bench.
