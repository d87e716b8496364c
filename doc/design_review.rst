Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the
specification and the plan. Each finding below comes with the case that failed, and the plan was changed to
fix it. A second reading of the plan added the cases R2-1 and R2-2, a review of the first transistor loop
added LR-1 to LR-7, a review of the corners added CR-1 to CR-13, and a review of the drawn core added DC-1 to
DC-12. No limit of the specification was eased.

The last column names the bench or run that covers the finding. Where that part belongs to later work it is
marked "planned, not yet run".

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A 512-cycle count window resolves 18.75 MHz, more than one 18 MHz band step, so the search can keep a band
       17 MHz from mid vctrl, where the varactor gain has fallen to 0.3 to 0.6 of its mid value and the loop
       bandwidth to 1.0 to 1.3 MHz.
     - blocks bandwidth, margin and lock
     - The search keeps a bit when the count is at most W/2. After hand-over the vctrl window (comparators at a
       third and two thirds of the varactor's span) steps the bank once toward the middle. Each band spans at
       least 80 MHz, so every frequency lies in four bands.
     - tuning bench (band span, overlap); fll bench (window thresholds); logic bench (lock with vctrl in the
       middle third, window step); model bench (lock_time)
   * - DR-2
     - With the crossover at 2.8 MHz the closed loop peaks by 1.45 dB and its -3 dB point reaches 4.45 MHz,
       over the 4 MHz limit at nominal gain.
     - blocks bandwidth
     - Crossover 1.8 MHz, zero 0.40 MHz, pole 8.1 MHz, giving 2.8 MHz closed loop and 63 degrees. The model
       reports the closed-loop bandwidth.
     - model/loop_design.py and its tests; model bench (model.bw_mhz, model.pm_deg) and the halved filter
       resistor fault
   * - DR-3
     - The four gain spreads stacked at one corner give x0.62 to x1.53 against the x0.72 to x1.40 that 2 to
       4 MHz allows.
     - blocks bandwidth at corners
     - Pulse width is the hold half of the reference less a guard, the core tail rises with temperature,
       pump gm tracks the filter resistor through a constant-gm bias, and a pump gain code per
       {mode, bank[3]} trims Kvco.
     - spur bench (Tp/T_ref), bias bench (currents over corners); model bench bandwidth row at every corner,
       which misses at slow and fast (LR-5)
   * - DR-4
     - A tri-state PFD with a reset delay pulses every cycle, so "no helper pulse" never holds, and a helper
       parked at the edge of one zone fights the sampler by 4.7 to 7.4 ps.
     - blocks lock and relock
     - An explicit window from delayed reference edges, +/-0.4 ns while acquiring and +/-1.0 ns for reporting
       after hand-over, with the helper pump off.
     - fll bench (window_narrow_ns, window_wide_ns)
   * - DR-5
     - A single-turn coil has k near +0.07, so the mode ratio is at least 1.073 and the bands leave a gap
       inside 4.65 to 4.88 GHz.
     - blocks range and overlap
     - Each half is wound in two turns, so k is negative and the common-mode trace inductance alone sets a
       ratio near 1.05.
     - tuning bench (range_low, range_high, band_overlap)
   * - DR-6
     - With 1 kOhm mode switches the unwanted mode keeps a loop gain near 2.7 at fast and cold, so both modes
       can start, and a mode change with the cores running keeps the old mode.
     - blocks the mode rows and the search
     - Switch on-resistance of 100 Ohm or less at every corner, and mode changes only with the tails off.
     - vco_mode bench (start, other resonance, mode change) and the swapped-control fault
   * - DR-7
     - A target just beyond the lowest band is never flagged and the search repeats for ever. A dead
       oscillator still gives counts, because the CML divider free-runs.
     - logic passes on the model while the transistors hang
     - Two failed hand-overs end the attempt with out_of_band at an end code and cal_fail elsewhere. cal_fail
       also on an empty window or on two trials eight steps apart that differ by fewer than four counts. The
       model's divider free-runs at its bench's rate.
     - divider bench (free_run_mhz); logic bench (logic.out_of_band_flagged, logic.cal_fail_flagged, the
       dead oscillator with a free-running divider); the wrong-way search fault
   * - DR-8
     - A rate write before the reference has settled makes the first trial count against the old reference
       and relock only after a second search, near 95 us.
     - blocks relock in a common host order
     - The datasheet requires the reference at its new frequency before the write, and a rate write aborts a
       search and clears the counter handshake.
     - logic bench (rate write during a search); model bench (relock_time); datasheet (planned, not yet
       written)
   * - DR-9
     - The ports sit at 0.6 to 0.9 V, so DC-coupled CML inputs starve at slow and a vctrl hold at 0.9 V sits
       far from the varactor's C-V centre.
     - costs divider, swing and Kvco margin
     - div2_cml and out_buffer are AC-coupled. The hold voltage comes from a replica of the port common mode,
       and the varactor's C-V centre falls at mid vctrl.
     - divider and buffer benches; tuning bench (Kvco at mid vctrl)
   * - DR-10
     - Deterministic jitter at 200 steps a cycle over the whole 1 us loop run is 960k steps, 16 to 32 minutes
       on one core.
     - costs CI time
     - The loop runs at 50 steps a cycle. Deterministic jitter comes from 20 reference cycles started in lock
       at 200 steps.
     - loop bench CPU time in the README; deterministic jitter run (planned, not yet run)
   * - R2-1
     - The tails and the helper pump had no enables of their own. Switching the whole bias for a mode change
       also stops the divider bias, and disabling the PFD to stop the helper pump makes "no pulse outside the
       wide window" always true, so a loop slipping at 20 MHz offset reads as locked.
     - blocks the mode change and the lock detector
     - vco_core has an en pin for its tails and fll_pump an en pin of its own. bias and fll_pfd stay enabled
       through mode changes and after hand-over.
     - vco_mode bench (mode change through the core's en); fll bench rows pfd_reports_pump_off and
       pump_off_charge in signoff/tobrin.toml
   * - R2-2
     - The window thresholds were VDD/3 and 2VDD/3 while vctrl is held at the port common mode. At 1.89 V and a
       common mode of 0.60 V the right band reads low and a band outside the controlled Kvco region is
       accepted.
     - blocks the Kvco landing of DR-1
     - The hold voltage and both thresholds come from one common-mode replica, which vctrl_window takes as a
       port.
     - fll bench rows window_misreads, window_low_offset and window_high_offset (vcm of 0.60, 0.75 and
       0.90 V) in signoff/tobrin.toml
   * - LR-1
     - The sampler sat on core A's ports. Its switch charge put -38.8 dBc sidebands at +/-160 MHz on the tank
       and about 1 MHz of phase-dependent pull, as large as the loop's proportional reach.
     - blocks lock, spur and deterministic jitter
     - ss_buffer, an AC-coupled cascoded stage, between each core and its sampler, with a live copy on core B
       so both cores see the same input network. About 52 dB of reverse isolation.
     - ss_buffer bench (swing, isolation, input capacitance); loop bench; spur bench row reference_spur_kick
   * - LR-2
     - The loop bench started from presets written after earlier runs. They went stale with every change to
       the core or its loads, and the landed preset was about 2 MHz low.
     - blocks lock at corners and keeping the lock row met
     - The loop bench finds its code, vctrl and reference delay at the corner from open-loop runs and a short
       run of the whole loop with the pump off. No start value is written into the bench. The transistor
       run's filter start cancels the cores' start-up push on vctrl (about 18 mV, which had left the first
       runs 2 MHz fast).
     - loop bench at typical, slow and fast (doc/notes/loop_start.md); tests/test_loop.py (filter_preset)
   * - LR-3
     - CI took about 355 CPU minutes, far over the 120 minutes of a 2-core machine.
     - blocks every landing on a smaller machine
     - The loop bench is listed first, each bench runs one ngspice at a time, the oscillator benches are
       shortened and the swapped-control fault aims at a short start-up bench. The isolation buffers added
       to every oscillator bench's loads cost back most of what the shorter benches saved. The loop bench
       now runs the specification's two-run replacement (a 1 us settling run with an analog behavioural
       oscillator and divider, and ten reference cycles on transistors), but that still takes about
       48 CPU minutes a corner. With the model and noise benches the whole CI took 334 CPU minutes, so
       cheaper oscillator benches, a cheaper transistor run and a shorter model bench for its fault are
       still open.
     - CPU table in the README and the CI log
   * - LR-4
     - The spur bench saw only the vctrl ripple and the mode bench held the sampler clocks still, so both rows
       were met without the kick that operation has.
     - rows met on benches without the dominant mechanism
     - The spur bench also reports the spur at the output buffer with ss_buffer, samplers and pump clocked
       (spur.kick_spur_dbc), and the mode and start-up benches run with the sampler clocked.
     - spur bench (reference_spur_kick); vco_mode and vco_start benches
   * - LR-5
     - At the cores' own amplitude the detector ran far from its small-signal point, and its gain spread 2.5:1
       over corners.
     - blocks bandwidth and margin at corners
     - The sampler now sees ss_buffer's swing (0.45 V differential peak, within 4% over corners), which keeps
       the pump in its linear range. The whole loop gain is not yet held within 1.94:1. Kvco carries most of
       its 3:1 spread from slow to fast, because the varactor's curve moves with process against its bias and
       the landing sits on a bent part of it. A pump code per corner (2.06:1) and a pump degeneration in
       xhigh poly (2.74:1) were tried. A varactor bias that follows the varactor is open.
     - loop bench detector sweep (detector_ua_per_ps, held_slope_mv_per_ps); model bench (bandwidth and margin
       at every corner, both rates, every landing code); doc/notes/loop_gain_spread.md
   * - LR-6
     - lock_err_ps divided the held voltage by 2 pi f A with the port amplitude, while the sampler's own slope
       is 0.78 to 1.18 of that over corners.
     - lock rows read 12 to 22% off
     - The error is the held voltage over the held slope measured by the loop bench's detector sweep at the
       same corner, with a direct timing of the sampler input's crossing as a cross-check.
     - tests/test_loop.py (a held gain of 0.8 read correctly and the old scale 20% short); loop bench
   * - LR-7
     - The loop's wiring and filter values lived in a bench file, and the spur and fll benches used other
       filter values.
     - what is delivered is not what is signed off
     - The top-level subcircuit tobrin in analog/tobrin.spice holds the wiring, both ss_buffers, the samplers
       and every dummy. The filter values live in loop_filter alone, and the helper pump's ratio in fll_pump
       alone (the fll bench had judged ratio 13 against the delivered 5).
     - loop, spur, fll and model benches on the same loop_filter and fll_pump values

   * - CR-1
     - The bias cell's ib_vco noise reached both tails through an unfiltered mirror gate (2.3 to 2.6 ps of the
       jitter), and the cores moved by -1.7 to -3.8 MHz per µA of tail current, about 100 MHz of range margin
       wherever the bias moves.
     - blocks jitter; costs range margin at the crossings
     - The tail mirror gate sits behind 98 kΩ of xhigh poly and 20 pF of MIM to vdd (81 kHz), bypassed by a
       one-shot from en for about 1 µs after every rising edge. The cores run at 40 times the mirror, where
       the swing is held by the rails and the frequency follows the current by -1.1 to -3.2 MHz/µA.
     - noise bench (noise.jitter_ps and its bias part at every corner); vco_start rows; tuning bench on the bias
       cell's current
   * - CR-2
     - The loop gain spread 2.6:1 from slow to fast against 1.94:1, and Kvco carried 2.2 of it through the
       varactor's own process shift against a bias set by a current in a resistor.
     - blocks bandwidth at slow and fast
     - Third attempt, in part: a servo cell (varactor_bias) sets vvar from cap_var_lvt replicas and follows
       the curve's process shift within 31 mV. It is not yet wired into vco_core, because the tank's
       large-signal curve peaks 0.41 V away from the small-signal centre and still moves with the swing
       (1.81:1 over the middle third in development decks). The bandwidth row stays listed.
     - model bench (bandwidth and margin at three corners); model bench at the four crossings
       (doc/notes/corner_crossings.md)
   * - CR-3
     - The tuning, vco_mode, vco_start, spur and fll benches fed ideal 100 and 20 µA references, so the bias
       cell's 2:1 spread at the crossings reached no oscillator, sampler or pump row.
     - rows met on benches that leave out a mechanism
     - Every bench that feeds a bias current takes it from the bias cell as analog/tobrin.spice wires it.
     - tuning, vco_mode, vco_start, spur and fll benches; crossings note
   * - CR-4
     - CI took about 330 CPU minutes and 84 minutes on 8 cores, before the extracted core adds to it.
     - blocks every landing on a smaller machine
     - A CPU share for each bench (190 minutes in all with the drawn core and the flow), measured on a clean
       clone. The CI run of commit d73eacb took 126.5 CPU minutes and 30 minutes on 8 cores, with every
       bench inside its share. Two later runs on a slower machine took 144 and 156 CPU minutes, and the
       model bench went over its share at one corner. With the drawn core's extraction the CI run of commit
       28e9ec8 took 135 CPU minutes and 34 minutes on 8 cores, with only the model bench's planted fault over
       its share at slow (129 s). A run of 5b27334 on a busier machine took 183 CPU minutes with seven
       benches over (pending bench_cpu_shares).
     - the clean-clone CI log and the README's CPU table
   * - CR-5
     - out_of_band and cal_fail stayed high on the pins through a new search and a new lock.
     - an integrator reads a failed and a locked PLL at once
     - The pins describe the attempt under way and a new search clears them. STATUS keeps its sticky record
       until a 1 is written.
     - logic bench case band_override
   * - CR-6
     - A register write on the last cycle of the tails-off wait changed the mode switches with the tails on.
     - breaks DR-6's rule, unseen by the model
     - A write that arrives during a mode change waits until the switch wait ends and then goes through the
       1 µs settle with the tails on. The model flags a switch change in the same time step as tails-on.
     - logic bench case mode_writes (a restart, a rate write and an OVERRIDE write at each of 101 cycles)
   * - CR-7
     - The rate-0 case wrote CTRL while the reset synchroniser still held the logic, so it ran at rate 1.
     - a case that does not test what it names
     - The case writes on the first edge that accepts a write, reads the rate back and checks lock at
       4.6875 GHz. A write is accepted from the third rising edge of ctrl_clk after reset release.
     - logic bench case rate0
   * - CR-8
     - The cores push at -190 to -220 MHz/V, so 20 mV of ripple at 1 MHz adds 33 to 91 ps rms.
     - misses the ripple stretch row by two orders of magnitude
     - A regulated supply for the cores, after every binding part of the specification stands. Until then the
       README states the figure with its cause.
     - noise bench (noise.ripple_jitter_ps, stretch)
   * - CR-9
     - A loop-gain calibration from divider counts cannot read Kvco to 7% inside the lock row.
     - blocks lock or leaves bandwidth unmet
     - Kvco is held by design (CR-2, CR-12). No calibration from counts.
     - model bench (bandwidth at three corners)
   * - CR-10
     - Without a bypass at every mode change, the filtered tail gate had covered 47% of its swing when the 1 µs
       wait ended.
     - blocks the search at every mode change
     - The bypass is a one-shot derived from vco_en inside vco_core, and the off pull-up acts on the filtered
       node. The model holds the cores invalid until the gate has recovered.
     - vco_mode bench (mode change through en); model assertions in the logic bench and lock testbench
   * - CR-11
     - A quarter to a third of the tail sensitivity came through vvar, which a gtail filter leaves open.
     - costs the jitter budget about fivefold on its bias line
     - The replica that makes vcm and vvar takes its current from the filtered node. The noise bench holds
       vvar during its tail step and prints the bias part by path.
     - noise bench (tail sensitivity with vvar held, bias part by path)
   * - CR-12
     - The 0.2 pF coupling passed 0.82 of the varactor's change at its low end and 0.37 at its high end.
     - blocks bandwidth at slow even with a centred curve
     - 0.4 pF coupling and vm = 2.9 were measured in development decks with the servo cell. They wait for the
       servo's offset stage, so vco_core keeps 0.2 pF.
     - model bench (Kvco at each landing case's vctrl); the tuning bench's Kvco at both window thresholds
       waits for the servo (pending varactor_bias_integration)
   * - CR-13
     - The cuts of CR-4 alone left about 225 CPU minutes and nothing for the extracted core.
     - blocks every landing on a smaller machine
     - Shares per bench in the plan. The transistor run starts from the running cores' state, the settling
       run stops once the fitted model has settled, and the model and noise benches measure the detector on its
       own blocks instead of repeating the loop bench's sweep. The oscillator benches hold their step where the
       truncation check had cut it, and the sweep and settling run take 25 steps a cycle of the behavioural
       oscillator.
     - README CPU table from the clean-clone CI run
   * - DC-1
     - On a clean clone on another host, np.polyfit returned a slope of 8.5e-35 for three equal frequencies,
       the tuning fit compared it with exactly zero, and pytest stopped CI before signoff. The Python
       packages were installed unpinned.
     - blocks every landing on that host
     - The fits refuse a slope that moves the frequency by less than 1 ppm over the fitted span, and the other
       exact comparisons in the measurements that decide a refusal became stated tolerances. numpy, scipy,
       matplotlib and pytest are pinned in requirements.txt, which .ci/run and make python install from.
     - pytest (the degenerate fits, a slope of 8.5e-35 put in by hand); the clean-clone CI log
   * - DC-2
     - Each tail carried about 4 mA through one via2, one via3 and one via4, up to 8.3 times the kit's rating,
       and each coil port ended in a single via4.
     - blocks the drawn core's reliability
     - Cut arrays and metal3 plates on every tail, pair and port path, sized from the kit's 90 °C ratings
       derated to 125 °C by Black's equation (x0.28, the kit gives no derating) with 1.2 times the current.
       The tail source now has 55 / 55 / 8 cuts of via2 / via3 / via4 against 36 / 36 / 7 needed, and each
       port lead a row of 49 via4 against 28.
     - tests/test_layout_currents.py (44 paths counted in the GDS); LVS; core_f_max
   * - DC-3
     - The leads from the ports to their pins (about 2.4 Ω each) and single cuts in every tank branch were
       never simulated, because the extraction is capacitance only.
     - costs Q and range margin unseen
     - Each port lead is 2 µm of metal5 over its metal4 bus with a via4 row, 0.80 Ω and 0.053 nH, simulated
       in series with each coil port (analog/coil.spice, with the working). The coil went to 334 µm with a
       489 µm strap. The leads are wider but not shorter, because the pins sit at the cell's side edges.
     - tuning, vco_mode, core and noise benches
   * - DC-4
     - The lower ports carried 2.4% more wiring than the upper ones, because the control lines crossed only
       the lower buses, and the schematic's PMOS mode switches were nf = 16 against 15 drawn.
     - costs core balance
     - The upper buses see the same crossings (mirrored high-mode links and control lines), and the
       schematic's switches are nf = 15 with equal drain and source sides. The spread is now 0.36%.
     - tests/test_layout_balance.py (the four port totals within 1%); vco_mode (sync, other resonance)
   * - DC-5
     - The licon.16 tool row cited a KLayout deck that has no licon.16 and no varactor rule.
     - a pending row whose evidence proves nothing
     - The row states the evidence: Magic's tech file counts the varactor type as an n-tap, ten option sets
       of its generator each give one mark per gate, the deck that signoff runs has no such rule, and
       sky130A.lydrc with its front-end rules on gives no licon.16 but licon.17 on the varactor gates.
     - signoff/pending; make varactor-drc (outside CI) and its note
   * - DC-6
     - No substrate ring around either core or the block, and the one-shot's and bank inverters' ground
       joined the pairs' source rails.
     - costs isolation
     - A p-tap ring around each core and around the block, and the digital cells' ground on a metal5 strap of
       its own that meets the core's at the vss pin. The one-shot's delay capacitor and the replica still
       return on the core's rails.
     - DRC and LVS of the drawn core; the core rows (the extraction has no substrate or resistance)
   * - DC-7
     - At ff, 1.71 V, 125 °C the settling run was stopped at 513 ns, when the model had settled, while it
       still recovered from a -7.3 ps overshoot, so lock error read 9.85 ps. At ff, -40 °C with high
       passives the model gave 4.53 MHz and 54.65°.
     - blocks lock, bandwidth and margin at crossings
     - The settling run is halted and resumed each reference cycle and stops on its own error (ten cycles
       inside 4 ps, with their trend still inside ten cycles on), within a longest run of 1.6 µs. Bandwidth
       and margin wait for the loop-gain calibration (LG-1 to LG-5).
     - loop and model benches at the four crossings (crossings note); the crossing rows in the pending list
   * - DC-8
     - The transistor run's count and correction were judged by no row, and a start 158 to 415 ppm off
       frequency moves the phase by 1.5 to 3.4 ps a cycle whatever the loop does.
     - the transistor half of the two-run replacement unjudged
     - The bench prints the start's offset, counts oscillator cycles per divider cycle on the transistor
       run's own waveforms, and reads the sign of the sampler pump's charge in every cycle with more than
       5 ps of error, from the voltage across its switches.
     - loop bench rows transistor_division and transistor_correction at every corner
   * - DC-9
     - A reset moved mode_h on the edge that cleared vco_en, a write on the last edge of an attempt left
       out_of_band high for a cycle, early writes vanished without a sign, and COUNT saturated below the
       search target.
     - costs the mode-change rule and the host interface
     - The switch flop has no reset and loads only after eight cycles with vco_en low. The attempt flags are
       not set on an edge whose write restarts the search. STATUS bit 7 reads 1 from the third edge after
       reset release, the first that takes a write. COUNT reads the count less its window's target in two's
       complement (-128 to +127).
     - logic bench cases reset_switches, attempt_writes, band_override, rate0, midsearch and rate1; the
       Icarus reset test
   * - DC-10
     - Lock plots said "schematic" for extracted runs, the divider margin was a coarse bound on an ideal bias,
       the model's lock run kept typical constants, and the spur row read Kvco away from the lock code.
     - figures that say less than they seem
     - Plot titles and names from the run's netlist and corner. The divider's highest frequency by bisection
       to 1% with div2_cml on the bias cell. The lock run on the corner's measured helper windows, hold,
       dead-oscillator output and supply. The spur row's Kvco at the band of the model's first lock. On the
       bias cell the bisection found no dividing frequency at ss, -40 °C and at ss, 125 °C with low passives,
       so div2_cml now takes ib_cml mostly from the bias cell's VGS-over-R branch, with 740 Ω loads, and the
       chain divides with at least 15% margin at every corner and crossing.
     - loop, noise and tuning plots; model bench (divider_margin, lock and relock) at the corners and
       crossings; spur bench
   * - DC-11
     - The mode-change row was put together from two starts from rest, and no run changed the mode.
     - a row that claims a run it never made
     - The bench runs the change in both directions at the logic's timing: the running cores, tails off,
       switches moved 112.5 ns later, tails back after 225 ns through the filtered gate and its bypass, and
       the new mode read with the start test.
     - vco_mode bench (mode_change) at every corner and in the mismatch run
   * - DC-12
     - The jitter figure holds for the bench's 0.4 V peak reference through 50 Ω, and the reference path
       scales as one over the amplitude.
     - the jitter figure holds only for the bench's reference
     - The datasheet states the amplitude, source impedance and floor for which the figure holds, and the
       least amplitude for the jitter row.
     - planned, not yet run (datasheet)
   * - MB-1
     - Eight-phase fit read the detector slope 9 to 23% low and idle cores halved the varactor load: fast
       margin 51.9°, not 58.5°.
     - hidden margin miss
     - Detector slope read at the zero, running varactor load, C2 0.82 pF.
     - model bench (phase_margin)
   * - MB-2
     - Rate written first, reference moved 30 or 40 µs later: the attempt ended with cal_fail, no lock in 2 ms.
     - a host order that never locks
     - README, and the datasheet when written: move the reference first.
     - model lock testbench
