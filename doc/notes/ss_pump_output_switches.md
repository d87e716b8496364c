# ss_pump output switches at slow and cold

With the bias cell feeding the detector, the spur bench's detector sweep gave a pump gm of 5.41 µS at slow and -40 °C against 8.41 µS at typical, so the pump's gm times the filter resistor fell to 0.71 of typical where the constant-gm bias should hold it. The same sweep with vctrl held at 0.6 and 0.9 V instead of 0.75 V gave 8.78 and 4.37 µS, so the loss grew with vctrl (schematic, detector sweep alone).

Cause: the output steering switches were regular-threshold devices of minimum size. At ss, -40 °C and 1.71 V, the NMOS half sees about 0.96 V of gate drive against a threshold near 0.95 V with its body effect at vctrl = 0.75 V, and the PMOS half 0.75 V against a threshold near 1.0 V. Both barely conduct through the pulse, and less as vctrl rises. Wider dump-follower devices and longer cascode bias diodes in trial copies of the cell did not change the gm, which ruled out the follower and the mirrors' headroom.

Fix: the four steering switches are lvt (nfet_01v8_lvt at 0.42/0.15 µm, pfet_01v8_lvt at 0.42/0.35 µm, the shortest the kit models). The gm at slow and -40 °C rose to 8.78 µS at vctrl = 0.75 V and typical's to 8.50 µS. The pump offset in the sweep moved from 0.15 to 0.48 ps at typical.
