# Varactor bias servo and core Kvco: problems met on the way

These were found in schematic runs of the varactor_bias bench (`benches/varactor_bias.py`) and of the
development decks for the core's Kvco and range with the servo in place, run through a development configuration
kept outside the project. Those decks ran a copy of vco_core with a vvar pin and are not kept.

## Servo stuck at ground

The first servo had no start state. Its integrator started at 0 V, so the replica gates sat about 0.73 V below
the wells, every unit was in depletion and the bridge gave almost no signal. The detector's NMOS pair also had
its inputs at ground. In a 1.5 µs run at typical vvar stayed within 1 mV of 0 V.

The integrator and vvar are now held at a ladder tap (vcm + 1.25d, near the typical centre) while en is low, and
the transconductor's tail is switched off with en. With the tail still on, its current through the preset
switch moved the held value by about 0.3 V.

## Well switches too weak

With minimum transmission gates (0.42/0.84 µm) a well took about 2.5 ns of its 3.1 ns half period to reach its
level, so the outer and middle units did not swing by the same step. At typical the loop ran away upwards and
passed vcm + 0.42 V after 4 µs. The well switches are now 2/4 µm and their phase inverters 2/4 µm. A well
settles within about 0.3 ns, and the same run converges below 0.28 V.

## Detector offset over a small bridge gain

The bridge moves the hold capacitors by only about 0.2 V per volt of vvar error, so every offset at the
transconductor's input appears five times larger on vvar.

- A plain PMOS mirror load left the output (at vvar, up to vcm + 0.39 V) about 0.3 V away from the mirror's
  diode. With a 48 µA tail this gave vvar 85 mV below the centre at slow. The load is now a cascoded mirror.
- A large input pair (20/4 µm) kicked its gate charge into 50 fF hold capacitors and gave 97 mV at typical.
  The pair is now 4/2 µm and the hold capacitors 200 fF.

The remaining error is a few tens of mV and grows at slow (see the varactor bias note). A chopped detector would
remove the input offset, including the mismatch that these runs do not include.

## The post-filter loads the integrator

The 20 pF output capacitor sits behind 25 kΩ, so at the servo's own bandwidth the integrator sees about 25 pF,
not its 5 pF. Reducing the integrator capacitor to 2 pF left the settling time constant at about 1.3 µs at
fast. The post-filter stays, because it also holds vvar when the cores start, and the bench runs for 5 µs.

## Operating point of the servo deck

The servo deck's operating point stopped its first Newton steps with `out of range for cosh` in a replica
varactor and then recovered by gmin stepping. The project's runner fails on that line, so the bench gives
`.nodeset` values to the replica gate, the wells, the ladder and vvar.

## Core decks stop in the varactor model

With the 0.4 pF coupling capacitors the core decks stop far more often on the cosh overflow described in
"Varactor model overflow at the first time step". A deck that stepped vctrl by 136 mV in 1 or 2 ns stopped
during the step, and decks held at one vctrl from rest stopped 15 to 29 ns into the start-up at 4 ps. The deck at
vcm + 0.068 V stopped at 4, 3.9, 3.7 and 4.2 ps and also with vctrl moved by 3 and 5 mV. Every deck that was
run at 2 ps has finished.

## Mixed time steps

Trapezoidal integration reads the tank frequency low by about (ωh)²/12, which is 5.8 MHz at 4 ps and 1.5 MHz at
2 ps at 4.8 GHz. The first Kvco decks retried at 2 ps only when a deck stopped at 4 ps, so one point of a slope
could be 4.4 MHz away from the others, which is 30 MHz/V over a 136 mV step. Every Kvco deck now runs at 2 ps.

The range deck with the servo in place also needs `.nodeset` values for the
servo's nodes, and at slow its high-mode deck at vcm + 0.4 V stopped at 4 ps (cosh) and at 2 ps (`Timestep too
small` at 7.25 ns, reported at the clock source). This is not solved.
