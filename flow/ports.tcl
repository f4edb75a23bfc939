# sar_cal ports from the flow's labels

# Make each label of the routed GDS a port, since Magic reads the flow's pin text as plain labels.
drc off
gds read $::env(SAR_CAL_GDS)
load sar_cal
select top cell
select area labels
set names {}
foreach label [lindex [what -list] 1] { lappend names [lindex $label 0] }
foreach name [lsort -unique $names] {
    findlabel $name
    port make
}

# write the block
select top cell
gds write sar_cal_ports.gds
quit -noprompt
