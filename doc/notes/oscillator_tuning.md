# Oscillator tuning problems met while sizing

These were found in schematic runs of the tuning bench and of short hand decks with the same loads, at the typical corner unless stated.

## Varactor working on the flat of its curve

With a cap_var_lvt pair connected straight between the ports and vctrl, the C-V centre sits about 0.3 V from the port common mode, and the large swing moves the working centre further. Tuning fell from 113 MHz/V between vctrl = 0.15 and 0.35 V to 35 MHz/V around vctrl = vcm (0.75 V) and 15 MHz/V above 0.95 V, so the loop would have sat on the flat part.

Each varactor gate is now AC-coupled to its port through a 0.2 pF MIM capacitor and biased through 13 kOhm from vvar, which the replica places about 0.38 V above vcm. The nwell terminal goes to vctrl. Kvco now peaks near vctrl = vcm. A smaller coupling capacitor also cut the swing on the varactor, which had pushed the working centre further from the bias.

## Slow settling of the bias networks

The first AC-coupled version used about 120 kOhm for the varactor gates and the bank nodes. The frequency then drifted by 100 MHz over 15 ns after start-up, because the gates settle through R times about 0.4 pF. The varactor gates now take 13 kOhm. A bank bit that turns on also waited for its nodes to fall from vdd through 51 kOhm before its switch conducted, which showed in the tuning bench as code 8 reading 20 MHz above code 7. Each bank node now has a minimum nfet_01v8 pull-down driven by the bit, and the bit settles within 1 ns.

A later run still read code 8 at vcm - 0.4 V 26 MHz lower in the code sweep (26 ns after enable) than in the Kvco steps (86 ns after enable). A hand deck at code 8 showed the cause. When the core starts, the varactor gates rectify part of the swing and lift vvar from 1.03 V to 1.19 V, and vvar then recovers with a 12 ns time constant through the 6.5 kOhm offset resistor of a 50 uA replica. The replica now runs at about 175 uA with a 2.2 kOhm offset. In the same hand deck the frequency then stays within 8 MHz of its final value from 12 ns after enable, and the tuning bench waits 12 ns before its first code.

The tuning bench still read the first setting after a joint jump of code and vctrl (code 15 at vcm + 0.4 V to code 8 at vcm - 0.4 V) 18 MHz above the static hand deck, while the code sweep agreed with it within 3 MHz. Each vctrl end now runs from rest in its own deck, and the Kvco steps dwell 5 ns, because a vctrl step reaches the varactor gates through their 4 ns bias time constant.

## Mode-switch resistance at the slow corner

The first transmission gates (nfet_01v8_lvt 24 µm, pfet_01v8 48 µm) measured 120 Ohm at 0.7 V and 229 Ohm at 0.9 V in a DC sweep at the slow corner. The n device now has 52 µm, which gives 65 Ohm at 0.75 V and 100 Ohm at 0.85 V (slow), 33 Ohm at 0.75 V (typical) and 19 Ohm at 0.75 V (fast). Above about 0.95 V the gate is weaker, so these figures hold only near the port common mode.

## Mode ratio and the common-mode strap

With two-turn halves the coupling is strongly negative (k = -0.58), and the mode ratio is the small difference between 2 L_CM and 2 |k| L0. It is therefore very sensitive to the strap. A 665 µm strap gave f_H / f_L = 1.093, 600 µm gave 1.030 and 620 µm gives 1.045 with the real loads. The node capacitance at the centre taps adds about 7% to the squared ratio beyond the inductance formula.
