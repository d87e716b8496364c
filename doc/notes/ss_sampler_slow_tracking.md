# Weak tracking at the slow corner

## Cause

At the slow corner the oscillator's port common mode is 0.9 V (DR-9) and the supply 1.71 V. The sampling switch then has 0.8 V of gate drive and a body bias of 0.9 V, so its overdrive is about 0.2 V. With 4 um switches and an 18 fF MIM hold capacitor the held sine at slow was 0.58 of its typical amplitude (367 mV against 629 mV), and the detector gain at slow was 0.46 of the typical value. That spread alone would use up the loop gain budget.

## Fix

- The switches are 20 um wide.
- The MIM hold capacitors are removed. The hold node is the pump's input gate, the switch and compensation junctions and the wire (about 25 fF), and a MIM on top of it only slows tracking.
- The pump's input pair is 4 um wide in its own wells tied to the sources, so its gate capacitance is partly bootstrapped (about 5 fF at 4.8 GHz).

The price is a larger port load, 67 to 73 fF and 0.19 to 0.36 mS on each side, equal in both halves of the reference within about 1 fF. With the later pump changes the detector gain at slow is 0.84 of typical.

## Runs

Spur bench at typical, slow and fast, and the detector bench at the same corners for the port load. All from the schematic.
