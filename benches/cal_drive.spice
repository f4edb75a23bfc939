* Calibration drive for the transient benches

* supplies and controls, enable at 0.2 us
Vsupply_rf supply_rf 0 {vdd}
Vsupply supply 0 {vdd}
Vclk clk_drive 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)

Vlow low_gain_drive 0 0

Xip rf_drive rf_out supply_rf supply en_drive clk_drive done c0 c1 c2 c3 c4 c5 low_gain_drive ip_on_board
