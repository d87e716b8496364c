# Pump gain lost at fast, 125 C and 1.71 V

## Cause

The corner crossing run of the spur bench (fast process at 125 C and 1.71 V) gave a detector gain of 0.044 uA/ps against 0.077 uA/ps at typical, although the pump's DC gm there was within 1% of typical. The port common mode is 0.6 V at the fast corner, so the held common mode during the pulse was 0.55 V. The input pair's drains sat on the diode side of the NMOS mirrors at 0.66 V, which left the PMOS pair on the edge of saturation at the held value and in triode during the troughs of the 4.8 GHz tracking swing. The mirrors then came out of each tracking half far from their held state and settled through most of the pulse.

Two other changes were tried first and did not help. A 50 kOhm resistor in series with each pair gate lowered the gain further (0.036 uA/ps), and halving the PMOS mirror widths moved it by 1%.

## Fix

The four mirrored NMOS devices on the pair side are nfet_01v8_lvt. Their gates, and with them the pair's drains, sit about 0.1 V lower (0.60 V at typical), so the pair stays saturated down to a held common mode of 0.55 V at 125 C. The detector gain at the crossing rose to 0.062 uA/ps.

## Runs

Spur bench at fast with 125 C and 1.71 V for each variant, then the spur and detector benches at typical, slow, fast and both crossings with the final cells. All from the schematic.
