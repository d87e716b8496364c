# CPU time of the tuning bench

The tuning bench runs four decks, one for each mode and vctrl end (vcm - 0.4 V and vcm + 0.4 V). Each deck starts the cores from the operating point with a kick and steps the bank code from 0 to 15, and the bench reads the frequency and swing at the end of every code. Its share is 240 CPU seconds a run, and the CI run of commit 7fb2839 measured 372, 340 and 494 s at typical, slow and fast.

## Where the time went

We ran the bench of commit 0941a9e at the three corners on this machine, and then single decks with `rusage all` added to their control block. All figures are from the schematic, with the bias cell and the real loads.

- The operating point took about 300 Newton iterations, against some 30,000 for the transient of a deck.
- Trap was given a 4 ps ceiling but no fixed step. In the running cores its truncation-error control cut the step to about 3 ps (median 3.0 ps) and rejected one step in four. The typical high-mode deck at vcm + 0.4 V took 9004 timepoints, of which 2041 were rejected, and 29,923 Newton iterations for 22.8 ns.
- About 70% of the time went to loading the matrix, 12% to factoring and solving it.
- At fast both vcm + 0.4 V decks stopped on the varactor model's cosh overflow and then ran again whole at 2 ps.
- Every code dwelt 1.3 ns and was read over its last 0.75 ns, and each deck began with a 2 ns start.

## Changes

| item | before | now |
|---|---|---|
| time step | 4 ps ceiling, truncation-error control (about 3 ps, a quarter rejected) | 3 ps held, trtol = 1000 |
| solver | Sparse 1.3, default tolerances | KLU, vntol = 10 µV, abstol = 0.1 nA |
| saved vectors | every node | p1, p3, vcm and the core supply |
| start | 2.0 ns | 1.6 ns |
| dwell | 1.3 ns every code | 0.95 ns, 1.2 ns for codes 4, 8 and 12 |
| reading | rising edges over the last 0.75 ns | rising and falling edges over the last 0.5 ns |
| deck that stops | whole deck again at 2 ps | the codes from the one under way, after a new start, at 2 ps with Sparse 1.3 and default tolerances (twice at most) |
| log | | CPU of every deck |

Held at 4 ps, the high-mode deck at vcm + 0.4 V stopped on the cosh overflow at typical (6.1 ns in), and both vcm + 0.4 V decks stopped at fast (low mode 4.0 ns in, high mode 10.5 ns in), each in the middle of a dwell. Held at 3.5 ps, the fast high-mode deck stopped at 9.6 ns. Held at 3 ps, every deck of our runs ran through (typical and fast with Sparse 1.3, the three corners with KLU). With the truncation-error control on and a looser trtol of 30, the 4 ps fast deck stopped at 4.4 ns, and KLU with the control on stopped at 2.3 ns at typical.

The held step took 0.78 of the CPU of the old step on the full typical deck (79 s against 101 s, run side by side), with 7717 timepoints and no rejections. KLU took 0.86 of the CPU of Sparse 1.3 on the full fast deck (42 s against 49 s, side by side) and gave every frequency within 0.01 MHz. Saving four vectors instead of every node took 54 s against 56 s in one pair run side by side, which is within what the machine's load moves. On the first four codes of the typical high-mode deck, vntol = 10 µV with abstol = 0.1 nA saved 7% of the Newton iterations and moved no frequency by 0.1 MHz, so it is taken. A looser reltol (2e-3) saved 2% and was not taken.

## Step and reading against longer runs

We ran the first four codes of the typical high-mode deck at vcm + 0.4 V (7.2 ns, 1.3 ns dwells) at several steps. Frequencies are in GHz.

| run | code 0 | code 1 | code 2 | code 3 |
|---|---|---|---|---|
| 1 ps ceiling, truncation-error control | 5.0275 | 5.0067 | 4.9849 | 4.9644 |
| 4 ps ceiling, truncation-error control (old bench) | 5.0238 | 5.0032 | 4.9814 | 4.9613 |
| 3 ps held | 5.0249 | 5.0044 | 4.9826 | 4.9620 |
| 4 ps held | 5.0224 | 5.0023 | 4.9801 | 4.9600 |

The 3 ps step reads about 1 MHz above the old bench and 2.5 MHz below the 1 ps run. KLU and the looser vntol and abstol gave the same four figures. Both ends of every band move alike, so the overlap and span keep their meaning.

For the dwell we held every code for 3 ns in the typical low-mode deck at vcm - 0.4 V (step held at 4 ps) and took each code's frequency over the last 1.2 ns as its settled value. The frequency settles most slowly where three or four bits change at once (codes 4, 8 and 12). Against the settled values the old reading (0.55 to 1.3 ns after the bit edges begin, rising edges) lay 1.65 MHz high at most (code 12), and the new one (0.45 to 0.95 ns, or 0.7 to 1.2 ns for codes 4, 8 and 12, both edges) lies 1.22 MHz high at most (codes 1 and 10). The first code is read 2.05 to 2.55 ns after the start, and from 1.95 ns on the start runs stayed within 1 MHz of the first code's later value. Rising and falling edges together need two periods in the window, 0.5 ns at 4.0 GHz, where rising edges alone need three.

## Results

`signoff sim signoff/tobrin.toml tuning --corner CORNER` on the schematic, the old bench at commit 0941a9e and the new one at commit 90a1d12. Other simulations shared the machine's 8 cores throughout, and the CPU of one deck moved by up to 50% with that load between our runs (40 to 61 s for the same typical deck). So at each corner the old and new benches were also started together, and the figures in the table come from those runs. CPU is the bench's cpu_s.

| figure | typical, old | typical, new | slow, old | slow, new | fast, old | fast, new |
|---|---|---|---|---|---|---|
| f_min_ghz (at most 4.65) | 4.4332 | 4.4350 | 4.4365 | 4.4388 | 4.3954 | 4.3969 |
| f_max_ghz (at least 4.88) | 5.0238 | 5.0250 | 5.0586 | 5.0614 | 4.9253 | 4.9232 |
| overlap_min_mhz (at least 1) | 79.96 | 78.52 | 54.07 | 55.45 | 78.73 | 75.76 |
| step_max_mhz | 21.33 | 22.51 | 26.48 | 27.24 | 20.51 | 20.84 |
| span_min_mhz | 87.19 | 87.35 | 71.89 | 71.67 | 84.17 | 81.79 |
| amplitude_min_mvppd | 3157 | 3159 | 2798 | 2796 | 3425 | 3425 |
| amplitude_max_mvppd | 3368 | 3356 | 3144 | 3131 | 3524 | 3522 |
| vcm_v | 0.7236 | 0.7236 | 0.7356 | 0.7353 | 0.7009 | 0.7010 |
| core_supply_ma | 5.036 | 5.051 | 4.708 | 4.724 | 5.450 | 5.466 |
| cpu_s, started together | 246.9 | 167.7 | 208.7 | 148.8 | 261.4 | 126.0 |
| cpu_s, other runs | 235.6 | 213.0 | 177.0 | | 289.8 | 222.4 |

The old bench's other runs met a lighter load than the new bench's. Started together, the new bench took 0.68, 0.71 and 0.48 of the old bench's CPU at typical, slow and fast, and the typical high-mode deck at vcm + 0.4 V alone took 48 s against 92 s, with 18,946 Newton iterations against 30,216. A deck of the new bench took 30 to 61 s of CPU over these runs.

Every code moved by -2.1 to +3.6 MHz over the three corners, and the rows keep their margins. At fast the old vcm + 0.4 V figures came from its 2 ps reruns, which read 1 to 2 MHz higher than a 3 ps run, so the fast overlap and span fell by 3.0 and 2.4 MHz. The largest step rose by 1.2 MHz at typical, from code 7 to code 8 in the high mode, because code 8 is now read after it has settled. No deck stopped in these runs, so the retry did not run. A deck held at 2 ps with Sparse 1.3, as a retry runs, ran the fast high-mode deck at vcm + 0.4 V through (74 s) and read every code 1.2 to 1.9 MHz higher than at 3 ps, so the codes after a stop would read that much higher.

The bench reports no Kvco. Its Kvco deck was taken out in commit 42e4c95, and the spur and model benches read the oscillator's gain at their own codes.
