# Varactor model overflow at the first time step

The kit's cap_var_lvt holds its charge as a sum of log(cosh()) terms of the gate voltage. ngspice stops with `out of range for cosh` when a Newton trial puts more than about 150 V across it.

## What we saw

In the first oscillator runs the core was enabled at t = 0, so the operating point had both tails on. That point needed dynamic gmin stepping, and the first transient step then failed in about half of the runs with `Error: 862.828 out of range for cosh` in `b.xcore.xvarb2.bcg`. The failing runs had nothing else in common. Gear integration, reltol = 1e-4, rshunt = 1e9 and a first step of 0.3 ps all failed the same way, while a 3 ps ceiling on the step only moved the failure to other cases. With the varactors replaced by fixed capacitors, the same cases ran.

## Fix

Every oscillator bench now starts with en low, so the operating point is the rest state with both tails off, and raises en at 0.3 ns. The core's own enable path then brings the tails up in about 5 ns. No failure has been seen since in the tuning and vco_mode benches at typical.

The enable path used to take 12 ns, because the 240/0.5 µm tails loaded the mirror gate with about 1 pF. The tails and the diode are now L = 0.25 µm, which quarters that load.

## The same overflow mid-run

The tuning bench later stopped twice in the middle of a run, with the same error in the same instance. Both times the bank code and vctrl changed together: code 15 to code 0 with vctrl stepping from vcm - 0.4 V to vcm + 0.4 V in 50 ps (typical, low mode), and code 15 to code 8 with a 1 ns vctrl ramp (fast, high mode). Code steps alone and vctrl steps alone have never failed. ngspice returns 0 after such an error and the control block still writes its data, which then reads as a dead oscillator from the error onwards. We first took it for a real loss of oscillation.

The tuning bench now ramps vctrl over 1 ns and starts the ramp 1.5 ns after a code change. Both benches also scan their ngspice logs and fail on any line that starts with "Error", so a stopped run can no longer pass as data.
