# CPU time of the fll bench

The fll bench first ran as one deck with every fixture in it. It took 14 minutes of CPU at typical, against a budget of about 5.

## Causes

- Every fixture was simulated at every time step of the PFD sweep. The window comparators, the hold fixture and the DC pump fixtures add more than 200 transistors, which roughly doubled the cost of each step of the 790 ns transient.
- In the DC sweeps of the window thresholds, the open hold fixture left `vctrl_h` and the C1 node without any DC path. Every sweep point fell back to gmin stepping, and each sweep of 600 points took about a minute.
- A signoff deck bench runs ngspice with `ngbehavior=hsa`. Under that setting each point of a DC sweep took as many Newton iterations as a cold operating point (about 40 against 4), even with every node defined.

## Fix

- The bench is a command bench, benches/fll.py, that runs two decks of its own. benches/fll_pfd.sp holds only the PFD, the helper pump and its filter. benches/fll_static.sp holds the pump, window and hold fixtures, with DC sweeps and one slow transient.
- A 10 MOhm bench resistor from a 1.3 V source precharges the hold fixture, which gives its filter a DC path and replaces the `.ic` lines.

The two decks then take about 3.5 minutes and 10 s of CPU at typical, and they run side by side on two cores.
