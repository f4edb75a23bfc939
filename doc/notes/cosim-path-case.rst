Calibration lost under a path with capitals
===========================================

From a checkout whose path had capital letters, the cal and sp benches ended with "measure t_done out of interval". ngspice lowers the case of the d_cosim sim_args path, so Icarus could not open the compiled logic, and the run went on with the logic missing. ngspice reported it only as a warning of mismatched co-simulator input counts, and with some decks it hung after that warning.

The command benches now link the compiled module into their run folder and name it by a relative path, which has no capitals. The bench runner watches the log while ngspice runs, and stops and fails the run on that warning or on "Unable to open input file". tests/test_cosim_path.py runs one calibration from a folder named with capitals and checks that a deck with a missing module fails.
