Comparator clock as an output
=============================

With an output delay on clk_cmp, the flow ended with a hold slack of -0.02 ns at the fast corner. OpenSTA timed clk_cmp as data, and its falling edge, which follows the rising edge of clk through the gate and the output buffer, reached the port only 0.03 ns after the registers' mean clock arrival, less than the 0.05 ns hold uncertainty. Hold repair cannot buffer that path, because it is part of the clock network.

clk_cmp is now a generated clock at its port, inverted from clk, and carries no output delay. Synthesis maps the gate to a nor2b cell. OpenSTA infers a clock gating check only where the gated clock reaches a register clock pin, and clk_cmp leaves through its port, so no gating check is inferred and cmp_enable was at first not timed against the clock at the gate.

The constraints now place two data checks on the gate. flow/comparator_gate.tcl finds the cell that drives clk_cmp by following buffers and inverters back from the port, and tells its clock input (traced back to the clk port) from its enable. cmp_enable must settle before the falling edge of clk at the gate opens it (setup) and must not change before the rising edge closes it (hold), both with zero margin and the clock uncertainty of clk. The checks are carried in the constraints that every step of the flow writes out, and flow/corner_slack.tcl writes their slack at each corner to a second report, which the flow bench reads. The bench fails if that report is missing or cannot be read.

When the two checks were first applied to the routed design, OpenSTA reported a setup slack of -50.62 ns and a hold slack of 100.27 ns at the fast corner. OpenSTA times a data check on one edge, so setup was checked against the falling edge before the launching rising edge and hold against the rising edge a period before it. A multicycle path of 1 for setup and -1 for hold through the enable pin moves the checks to the next falling edge and to the launching edge.

The flow bench gave these slacks in ``signoff sim signoff/rumba_front.toml flow`` on this revision.

=====================================  ========  ========
Check at the gate                      slow      fast
=====================================  ========  ========
Setup, against the falling clk edge    48.55 ns  49.38 ns
Hold, against the rising clk edge      0.889 ns  0.269 ns
=====================================  ========  ========

The hold slacks agree with the margins that report_arrival measured on an earlier routed layout (0.94 ns slow, 0.31 ns fast) less the 0.05 ns hold uncertainty.
