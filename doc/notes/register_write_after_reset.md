# First register write after reset

The reset synchroniser of tobrin_ctrl is two flops on ctrl_clk. After rst_n rises, the first edge sets the first flop and the second edge releases the internal reset, but the register flops still sample the reset on that edge. A write is therefore accepted from the third rising edge of ctrl_clk after rst_n rises.

## Cause

Writes on the first two edges were dropped without a trace. A host that then repeated a rate write found the rate changed and started a search it did not expect.

## Fix

STATUS bit 7 (ready) shows when writes are accepted. The read flops leave reset on the same edge as the register flops, and the bit reads 1 whenever they are out of reset.

| edge after rst_n rises | write taken | STATUS bit 7 read after the edge |
|---|---|---|
| 1, 2 | no | 0 |
| 3 and later | yes | 1 |

A host polls STATUS until bit 7 reads 1 and then writes. A read presented for edge k returns the bit as it stood at edge k, so a write on the edge after the first ready read is always taken.

## Verification

The rate0 case of the logic bench (model with Icarus, rst_n rising 1 ns after an edge) aims a CTRL write at edges 1 to 8 after the release and reads the rate back. The first edge that takes the write is edge 3 (`logic.write_accept_edge`). It then reads STATUS after each of the first eight edges of another release, and bit 7 first reads 1 after edge 3 and stays there (`logic.ready_edge`). The case then writes rate 0 on edge 3, reads it back, locks and measures the oscillator over 2 µs of lock at 4.687500 GHz. The reset_switches case writes after polling the bit, five times. Run once with the RTL before the fix, bit 7 never read 1 and rate0_ready_edge failed.

For the datasheet: STATUS bit 7 reads 1 from the third rising edge of ctrl_clk after rst_n rises, and the first write is taken on that edge, when rst_n meets setup to the first edge. If rst_n rises inside that edge's setup window, the first flop may resolve one edge later, so both move to the fourth edge together. A controller that waits for the bit needs no timing of rst_n against ctrl_clk.
