Calibration record overwritten at tt
====================================

The first calibration plot at tt showed en falling at 1.0 us and the core current dropping to zero, although the cal bench raises en once. At tt the bench runs the deck a second time with an 80 ns en drop in search A, and both runs wrote the same file, cal_record.txt, so the second run replaced the first.

The bench now names the record after its run (cal_record.txt and cal_glitch_record.txt), and ``make plots`` reads the first.
