# sar_cal pins on the south edge
# The block sits north of the analog cell, whose logic pins face it.
set_io_pin_constraint -region bottom:* -pin_names {clk en cmp done clk_cmp fast swap half code[*]}
