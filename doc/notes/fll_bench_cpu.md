# CPU time of the fll bench

The fll bench first ran as one deck with every fixture in it. It took 14 minutes of CPU at typical, against a budget of about 5.

## Causes

- Every fixture was simulated at every time step of the PFD sweep. The window comparators, the hold fixture and the DC pump fixtures add more than 200 transistors, which roughly doubled the cost of each step of the PFD transient.
- In the DC sweeps of the window thresholds, the open hold fixture left vctrl and the C1 node with no DC path. Every sweep point fell back to gmin stepping, and each sweep of 600 points took about a minute.
- The `.spiceinit` that signoff supplies sets `ngbehavior=hsa`. In that mode each point of a DC sweep took as many Newton iterations as a cold operating point (about 40 against 4 for the window fixture), even with every node defined.

## Fix

- The bench is a command bench, benches/fll.py, that runs two decks one after the other. benches/fll_pfd.sp holds only the PFD, the helper pump and its filter. benches/fll_static.sp holds the pump, window, filter and hold fixtures, with DC and AC sweeps and one slow transient.
- 10 MOhm bench resistors set the starting voltages of the hold fixtures, which gives their filters a DC path and replaces the `.ic` lines.
- benches/fll.py runs ngspice with `-n`, so the signoff `.spiceinit` is not read. The decks set `num_threads=1` themselves.

The whole bench then takes 2.7 to 3.1 minutes of CPU a corner (typical 2.7, slow 2.7, fast 3.0), nearly all of it in the PFD deck.
