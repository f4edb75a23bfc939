* Calibration drive for the transient benches

* supplies and controls
Vsupply_rf supply_rf 0 {vdd}
Vsupply supply 0 {vdd}

Vlow low_gain_drive 0 0

Xip rf_drive rf_out supply_rf supply en_drive clk_drive done c0 c1 c2 c3 c4 c5 low_gain_drive ip_on_board
