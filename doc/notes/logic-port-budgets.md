# Hold repair against the whole clock tree

**Seen.** The first flow run of burca_logic counted the port delays from the clk
pin. Hold repair then added nine dlygate4sd3_1 delay cells on the inputs, beside
the 19 port buffers (scripts/flow.sh, before the change).

**Cause.** With the input delays taken from the clk pin, the launch of the code
has no clock latency while the capturing flops have the whole tree's. At the slow
corner with the late derate that is about 0.54 ns on the routed tree, which every
short input path had to make up with delay cells.

**Fix.** The port delays count from the mean clock arrival at the flops once the
tree is built (`at_mean_arrival`), and the constraints are read again after clock
tree synthesis (`flow/post_cts.tcl`, with the stock repair after the tree skipped).
The register that sends the code sits on the same SoC clock, so this is the budget
that the SoC sees. Hold repair now adds five delay cells, on rst_n and code[3:0].
