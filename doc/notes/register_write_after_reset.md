# First register write after reset

The reset synchroniser of tobrin_ctrl is two flops on ctrl_clk. After rst_n rises, the first edge sets the first flop and the second edge releases the internal reset, but the register flops still sample the reset on that edge. A write is therefore accepted from the third rising edge of ctrl_clk after rst_n rises, and writes on the first two edges are dropped without a trace.

The rate0 case of the logic bench (model with Icarus, rst_n rising 1 ns after an edge) aims a CTRL write at edges 1 to 8 after the release and reads the rate back. The first edge that takes the write is edge 3 (`logic.write_accept_edge`). The case then writes rate 0 on edge 3, reads it back, locks and measures the oscillator over 2 µs of lock at 4.687500 GHz.

For the datasheet: the first write is taken on the third rising edge of ctrl_clk after rst_n rises, when rst_n meets setup to the first edge. If rst_n rises inside that edge's setup window, the first flop may resolve one edge later, so a controller that does not time rst_n against ctrl_clk presents its first write on the fourth edge or later.

The earlier rate0 case wrote on the first edge, so the write was dropped and the case ran at the reset rate of 1. It passed because the rate register has no effect on the search, which follows the reference alone.
