Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the
specification and the plan. Each finding below comes with the case that failed, and the plan was changed to
fix it. A second reading of the plan added the cases R2-1 and R2-2. No limit of the specification was eased.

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
     - tuning bench (band span, overlap); fll bench (window thresholds); logic bench and model lock row
       (planned, not yet run)
   * - DR-2
     - With the crossover at 2.8 MHz the closed loop peaks by 1.45 dB and its -3 dB point reaches 4.45 MHz,
       over the 4 MHz limit at nominal gain.
     - blocks bandwidth
     - Crossover 1.8 MHz, zero 0.40 MHz, pole 8.1 MHz, giving 2.8 MHz closed loop and 63 degrees. The model
       reports the closed-loop bandwidth.
     - model/loop_design.py and its tests; model bandwidth and margin rows (planned, not yet run)
   * - DR-3
     - The four gain spreads stacked at one corner give x0.62 to x1.53 against the x0.72 to x1.40 that 2 to
       4 MHz allows.
     - blocks bandwidth at corners
     - Pulse width is the hold half of the reference less a guard, the core tail rises with temperature,
       pump gm tracks the filter resistor through a constant-gm bias, and a pump gain code per
       {mode, bank[3]} trims Kvco.
     - spur bench (Tp/T_ref), bias bench (currents over corners); model bandwidth row at every corner
       (planned, not yet run)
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
     - divider bench (free_run_mhz); logic bench out-of-band and calibration-fail cases (planned, not yet run)
   * - DR-8
     - A rate write before the reference has settled makes the first trial count against the old reference
       and relock only after a second search, near 95 us.
     - blocks relock in a common host order
     - The datasheet requires the reference at its new frequency before the write, and a rate write aborts a
       search and clears the counter handshake.
     - model relock row and datasheet (planned, not yet run)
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
