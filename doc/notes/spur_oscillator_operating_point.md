# Spur bench oscillator deck and the varactor model

With the bias cell and the Kvco gate in the spur bench's oscillator deck, ngspice printed `out of range for cosh` from the cap_var_lvt model during the first Newton iterations of the operating point, then finished it by true gmin stepping and ran the transient through. The bench treats any `Error` line as a failed run, so it retried at a 2.5% shorter step. The operating point does not depend on the step, so the retry meets the same overflow, and we stopped it after its first 85 seconds. The first attempt had already spent 100 CPU seconds.

Fix: the oscillator deck sets `.options noopiter`, so the operating point starts with gmin stepping, as the loop bench's behavioural deck does. The deck then runs without an error line at typical, slow and fast. At slow and -40 °C the overflow still came once in the operating point, so the bench now keeps a run whose only errors are such overflows before the transient starts, provided ngspice finished and the table reaches the stop time. The step retry stays for an overflow on a transient step.

The first version of the deck also placed a pfet_01v8_lvt at 0.15 µm length in the Kvco gate, for which the kit has no model. It is now 0.35 µm.
