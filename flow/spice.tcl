# sar_cal as kit cells in SPICE
read_db $::env(SAR_CAL_ODB)

# Keep the fill and tap cells, since the layout holds them.
write_cdl -include_fillers -masters $::env(SAR_CAL_MASTERS) $::env(SAR_CAL_SPICE)
