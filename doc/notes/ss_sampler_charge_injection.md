# Held common mode pulled down by charge injection

## Cause

With 12 um lvt switches and an 8 fF MIM hold capacitor, the channel charge and the gate overlap dumped about 14 fC onto each hold node at the sampling edge. At the fast corner (port common mode 0.6 V, 1.89 V supply) the held common mode fell to 0.17 V. The pump's PMOS input pair then had its drains above its gates by more than a threshold and left saturation. The detector gain fell to 0.028 uA/ps against 0.054 uA/ps at typical, and the pump offset grew to 0.3 uA.

## Fix

A shorted lvt switch of half the main switch's width sits on each hold node and is driven by the dummy sampler's clock, which rises as the main clock falls. It takes back the channel charge that the main switch releases. The dummy sampler's hold nodes carry the same devices on the main clock, so the port load stays matched. The held common mode at the fast corner is now about 0.62 V.

## Runs

Spur bench at fast, before and after (held_cm_mv, det_gain_ua_per_ps). All from the schematic.
