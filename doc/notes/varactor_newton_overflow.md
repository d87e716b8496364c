# Varactor model overflow at the first time step

The kit's cap_var_lvt holds its charge as a sum of log(cosh()) terms of the gate voltage. ngspice stops with `out of range for cosh` when a Newton trial puts more than about 150 V across it.

## What we saw

In the first oscillator runs the core was enabled at t = 0, so the operating point had both tails on. That point needed dynamic gmin stepping, and the first transient step then failed in about half of the runs with `Error: 862.828 out of range for cosh` in `b.xcore.xvarb2.bcg`. The failing runs had nothing else in common. Gear integration, reltol = 1e-4, rshunt = 1e9 and a first step of 0.3 ps all failed the same way, while a 3 ps ceiling on the step only moved the failure to other cases. With the varactors replaced by fixed capacitors, the same cases ran.

## Fix

Every oscillator bench now starts with en low, so the operating point is the rest state with both tails off, and raises en at 0.3 ns. The core's own enable path then brings the tails up in about 5 ns. The starts from rest have not failed since, in the tuning and vco_mode benches at typical, slow and fast.

The enable path used to take 12 ns, because the 240/0.5 µm tails loaded the mirror gate with about 1 pF. The tails and the diode are now L = 0.25 µm, which quarters that load.

## The same overflow mid-run

The tuning bench, which then swept both vctrl ends and the Kvco steps in one run per mode, later stopped three times in the middle of a run with the same error in a core B varactor. Each time the bank code and vctrl had just changed together: code 15 to code 0 with vctrl stepping from vcm - 0.4 V to vcm + 0.4 V in 50 ps (typical, low mode), code 15 to code 8 with a 1 ns vctrl ramp (fast, high mode), and code 15 to code 0 with the ramp delayed by 1.5 ns (fast, low mode). Code steps alone and small vctrl steps alone have never failed. ngspice returns 0 after such an error and the control block still writes its data, which then reads as a dead oscillator from the error onwards. We first took it for a real loss of oscillation.

The tuning bench now runs each vctrl end and the Kvco steps as decks of their own, so vctrl never jumps by more than 0.133 V. At typical the split decks then stopped with `Timestep too small` (5e-24 s) at the step from code 13 to code 14. The same deck also failed with itl4 = 100, and with Gear integration it failed earlier with the cosh overflow. With 200 ps bit edges in place of 50 ps it ran, so the bench now uses 200 ps. Both benches also scan their ngspice logs and fail on any error or aborted analysis, so a stopped run can no longer pass as data.

## Enable edge after a short tails-off time

The vco_mode bench first turned the tails off for 10 ns around the mode change. At the following enable edge ngspice stopped with `Timestep too small` (a 5e-24 s step) at typical, slow and fast, first reported at the ideal copy of vcm that drove vctrl and then, with vctrl held through 1 kOhm onto 20 pF, at the enable source itself. Moving the edge off the 4 ps grid did not help. With the tails off for 25 ns (a switch in the middle) and 200 ps enable edges the bench runs at typical, slow and fast. The 10 ns case is therefore not covered by any run, and we do not know whether it is a model or a circuit problem.

Later shortening of the mode bench showed that the stop follows particular edge times rather than the length
of the gap: a 25 ns gap also stopped, at 59.3 and 59.302 ns, and with the sampler clocks running the
voltage-source controls stopped at kick edges. The bench now turns the tails off for 12.63 ns, drives every
control and clock through current sources (Norton equivalents behind the same resistances), and runs a deck
that ngspice stops once more at a 3.9 ps step. The tuning and spur benches retry the same way. With the
isolation buffers in the loads, the tuning bench's high-mode deck at vcm + 0.4 V needs that retry at typical.


## The loop bench's varactor load at typical and -40 °C

The loop bench measures the disabled cores' load on vctrl with a one-point AC run. At typical and -40 °C
(`signoff sim signoff/tobrin.toml loop --corner typical --at temp=-40`, open-loop part only) its operating
point stopped the bench with `Error: 885.187 out of range for cosh` in `b.xcore.xvarb2.bcg`. ngspice had
already given up the plain Newton start and found the point by dynamic gmin stepping, so the table was
written, but the error came from a Newton trial of the first attempt. With `.options noopiter` the
operating point starts with gmin stepping, the error is gone, and the capacitance is the same to six
digits (0.31316 pF). The open-loop oscillator decks of the loop bench start the same way now.

At fast, 125 °C and 1.71 V the plain Newton start stopped without an error on an operating point that
does not exist: vcm at -3.1 V and the varactor gates at 5.5 V. The bench then read 0.576 pF. From gmin
stepping the same deck gives vcm = 0.670 V, gates at 1.093 V and 0.502 pF. The deck now also writes vcm at
its operating point, and the bench fails where it lies outside the rails (`inside_rails`).

## The whole top level on the filtered-tail core

On the core with the filtered tail gate, the loop bench's short top-level run with the pump off (phase run,
typical, schematic) stopped twice. Its plain Newton start overflowed a core B varactor (`Error: -2560.77 out of
range for cosh` in `b.xtop.xcore.xvarb2.bcg`) before true gmin stepping found the point, and
at 2.93 ns the transient stopped with `773.58 out of range for cosh` in xvara1 and `Timestep too small` at
the bias cell's kick node. The failing argument repeats unchanged while ngspice cuts the step. The cosh
terms sit between the gate and the model's internal well node, which is a few ohms from vctrl.

We reran a copy of that deck with two changes:

| deck | result | CPU |
|---|---|---|
| `.options noopiter` | operating point by dynamic gmin stepping, no error; stopped at 4.84 ns with `-819.559 out of range for cosh` in xvara1 | 96 s |
| `noopiter`, step 4.0625 ps (0.975 of 50 steps a cycle) | ran to 8 ns | 130 s |

The open-loop tuning run of the loop bench, started from the running state, then stopped once at 16 ns
(`1054.77 out of range for cosh`, typical) in a deck that had run through on the same core before. The
stops come at odd instants of a running core, as in the tuning bench, and are not tied to the start.

Every transient deck of the loop bench that holds the oscillator on transistors (the open-loop runs, the
phase run and the transistor run) now runs again at 0.975 and then 0.936 of the step when ngspice stops
with a cosh overflow or too small a time step. The bench fails when the last step stops as well. The
transistor run starts at the step at which its phase run ran through, so both runs agree up to the
pump's enable. The top-level decks also start their operating point with gmin stepping.
