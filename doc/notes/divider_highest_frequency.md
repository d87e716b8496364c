# Highest dividing frequency of the chain

The divider margin row compares the highest input that the chain divides by 30 with the oscillator's highest
frequency (code 0 of the high mode at vcm + 0.4 V). The model bench used to try 1.5, 1.2 and 1.05 times that
frequency and report the first multiple that divided, so the row read 50%, 20% or 5%, each a lower bound, and
its decks biased div2_cml from an ideal 100 µA source. Both benches now find the threshold by bisection, with
div2_cml on the bias cell's ib_cml as the top level wires it.

## Trial

One trial is the chain (div2_cml, cml2cmos, div15_tspc, both tspc_div2 stages and their loads) driven through
200 Ω a side with 0.3 V peak, the divider bench's smallest port swing, at the ports' common mode measured at the
top of the high mode. It passes when every output period is 30 input periods within 1%.

- Both output edges are checked, each against its own kind. The first falling edge comes 35 to 46 input
  cycles in and the first rising edge 47 to 60, later the nearer the chain runs to its limit, so a window from
  15 to 100 cycles holds two of each, where the rising edges alone needed 40 to 130 cycles.
- 15 steps an input cycle found the same threshold as 30 at typical (hand runs of the trial deck), and costs
  about the same as 10, because the solver's own step control sets the step at the edges.
- The .ic on the div2_cml outputs makes both gmin steppings fail, after which source stepping finds the
  operating point. The decks now go to source stepping at once (`gminsteps=0`), which gave the same edges to
  0.1 fs at 7.0, 7.5 and 8.6 GHz and saves about a second a deck.

A trial costs about 2.5 to 3 CPU seconds, against 5 to 7 s for the former trial.

## Bisection

`tobrin_meas.divider.highest_dividing` bisects between 1 and 2.6 times the highest frequency until the bracket
is at most 1% of it wide, and returns the highest frequency that passed. A chain that never divides is tried at
the highest frequency itself and returns 0 (margin -100%), and a chain that still divides at 2.6 times fails the
run, because no threshold lies in the range. A guess is bisected first, and the search goes on below or above it
when every trial there failed or passed. The benches take the guess from the free-running div2_cml ring (the
chain with its ports held at their common mode): the threshold lay at 1.21, 1.22 and 1.37 times the ring's
frequency at slow, typical and fast, so the guess is 1.17 to 1.40 times the ring, and five or six trials find the
threshold where eight cover the whole range.

The bisection assumes that the chain divides below its threshold and fails above it. Near the threshold at
fast that does not hold: in one run the chain divided at 11.61, 11.93 and 12.00 GHz and failed at 12.04 GHz,
and in the next, with another guess, it failed at 11.63 and 11.75 GHz. The failure at 11.63 GHz is the start-up
of the chain, whose first two periods of each edge read 29.7 input cycles while its delay settles, just
outside the 1%. The figure at fast therefore depends on the trials' path by about 3%, far above the 5% that the
row needs.

## Results

Model bench (`signoff sim signoff/tobrin.toml model --corner CORNER`, runs model_typ6, model_slow6 and
model_fast6 of commit 2f95311, extracted core, schematic chain):

| corner | highest frequency (GHz) | highest dividing (GHz) | margin (%) | ring (GHz) | trials |
|---|---|---|---|---|---|
| typical | 5.006 | 8.553 | 70.9 | 7.01 | 6 |
| slow | 5.010 | 6.734 | 34.4 | 5.62 | 5 |
| fast | 4.947 | 11.595 | 134.4 | 8.75 | 6 |

The former trials read 50%, 20% and 50% at these corners (CI run of commit 28e9ec8).

The divider bench at typical (`signoff sim` of the `divider` bench with the model bench's cell list, run
divider_typ2 of commit 2f95311) gave 8.556 GHz over 5.006 GHz, 70.9%, in six trials, with the ring read over
25 ns (7.03 GHz). The model bench found 8.553 GHz, 3 MHz apart, inside the 50 MHz resolution. With the bias
cell's ib_cml the chain draws 2.08 mA in div2_cml at 4.8 GHz, as with the ideal 100 µA source, and the
bench took 162 CPU seconds.

## Failures met

- The divider bench's port common mode deck uses the oscillator with its loads, but the bench lists only the
  four divider cells in `signoff/tobrin.toml`, so ngspice stopped on the unknown bias subcircuit. The bench ran
  here from a copy of the configuration with the model bench's cell list. Its configuration needs that list.
- With the cells present, the same deck stopped on the varactor model's cosh overflow at 4.17 ps. The divider
  bench now takes the common mode and the highest frequency from the model bench's starts, which retry.
- A trial of 85 input cycles cut off the second rising edge near the threshold (86 cycles in at 6.55 GHz at
  slow and at 11.33 GHz at fast), and read chains that divided as failing. Hand runs of those two decks for 200
  cycles showed every period at 30.0 to 30.1 input cycles there. The trials now run 100 cycles, and the slow threshold rose from
  6.51 to 6.73 GHz (6.77 GHz in a run with another guess) and the fast one from 11.30 to 11.59 GHz (12.00 GHz).
- A bisection started between 1.17 and 1.37 times the ring missed the threshold at slow with the 85-cycle
  trials and needed ten trials, and one between 1.12 and 1.33 missed it at fast with 100-cycle trials and
  needed eleven, so the guess was set from the thresholds above.
