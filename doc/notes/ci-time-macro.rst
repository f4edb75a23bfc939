CI time with the drawn macro
============================

Run I, ``.ci/run`` on a clean clone with every bench of the whole IP on the drawn macro's extraction, took 174.5 CPU-minutes against the 150 that CI is held to (run H took 140.6 on the drawn leaves). cal_mc grew from 38.7 to 49.9 CPU-minutes and model from 15.4 to 21.9.

One cal_mc sample, rerun by hand from its run folder, took 53 s of CPU alone and about 75 s while eight runs shared the machine. About 15 s of each run of the whole IP goes to reading and setting up the 880 devices of the flat extraction before the operating point, and the operating point takes about 5 s more. In the command benches about half of that setup is the kit's standard cell library, which the decks include for one buffer.

ngspice's KLU solver was tried in place of the default sparse solver. A cal_mc sample and a calibration run gave the same figures to the last printed digit in 53 against 60 s and 73 against 73 s, the strongarm residue deck took longer, and a two-tone run of the model bench ended without a data row and without an error. The benches therefore keep the default solver.

Run J, the same .ci/run on the submitted revision with the same code, took 145.4 CPU-minutes with every figure equal, cal_mc 35.9 of them. The two runs show how much the CPU time of one revision moves on this machine, and that the 150 CPU-minutes hold with a thin margin at best.
