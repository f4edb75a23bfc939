Comparator clock as an output
=============================

With an output delay on clk_cmp, the flow ended with a hold slack of -0.02 ns at the fast corner. OpenSTA timed clk_cmp as data, and its falling edge, which follows the rising edge of clk through the gate and the output buffer, reached the port only 0.03 ns after the registers' mean clock arrival, less than the 0.05 ns hold uncertainty. Hold repair cannot buffer that path, because it is part of the clock network.

clk_cmp is now a generated clock at its port, inverted from clk, and carries no output delay. Synthesis maps the gate to a nor2b cell, for which OpenSTA infers no clock gating check, so the flow does not time cmp_enable against the clock at the gate. In the routed design cmp_enable reaches the gate at least 0.31 ns after the rising clk edge at the fast corner and 0.94 ns after it at the slow corner (report_arrival on the final layout), so the pulses are whole, but no check in the flow guards that margin.
