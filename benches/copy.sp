copy bench: reference copy into R_ref, then the DAC steps

* supplies and reference current
vsupply vdd 0 {vdd}
iref vdd iref_in 50u
rrefpar vdd iref_in 100meg
viref iref_in iref 0

* enabled, code from the step setting
* Half is bit 0 of the setting and code0 to code5 are bits 1 to 6, so the
* setting is twice code + half/2. The reset code 32 is setting 64.
ven en 0 {vdd}
vsetting setting 0 64
bhalf half 0 v = {vdd} * (v(setting) - 2 * floor(v(setting) / 2))
bcode0 code0 0 v = {vdd} * (floor(v(setting) / 2) - 2 * floor(v(setting) / 4))
bcode1 code1 0 v = {vdd} * (floor(v(setting) / 4) - 2 * floor(v(setting) / 8))
bcode2 code2 0 v = {vdd} * (floor(v(setting) / 8) - 2 * floor(v(setting) / 16))
bcode3 code3 0 v = {vdd} * (floor(v(setting) / 16) - 2 * floor(v(setting) / 32))
bcode4 code4 0 v = {vdd} * (floor(v(setting) / 32) - 2 * floor(v(setting) / 64))
bcode5 code5 0 v = {vdd} * (floor(v(setting) / 64) - 2 * floor(v(setting) / 128))

* bias_dac alone
xdac vdd 0 iref en code0 code1 code2 code3 code4 code5 half vb copy bias_dac
vcopy ref copy 0

* R_ref as cal_loads builds it, five units in series from vdd, 2 pF to vdd
xref1 ref_1 vdd 0 sky130_fd_pr__res_high_po_2p85 l=9.28
xref2 ref_2 ref_1 0 sky130_fd_pr__res_high_po_2p85 l=9.28
xref3 ref_3 ref_2 0 sky130_fd_pr__res_high_po_2p85 l=9.28
xref4 ref_4 ref_3 0 sky130_fd_pr__res_high_po_2p85 l=9.28
xref5 ref ref_4 0 sky130_fd_pr__res_high_po_2p85 l=9.28
xcref1 ref vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mf=1
xcref2 ref vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mf=1

* vb hold for the step check, open until the first operating point is read
rhold vb hold 1e12
vhold hold 0 0

.control
set num_threads=1

* copy at the reset code with vb on MB alone
op
let signed = 100 * (i(vcopy) / i(viref) - 1)
let magnitude = abs(signed)
let copy_ua = 1e6 * i(vcopy)
let vb_level = v(vb)
echo "copy_error_pct = $&magnitude"
echo "copy_error_signed_pct = $&signed"
echo "copy_ua = $&copy_ua"
echo "ref_v = $&v(ref)"
echo "vb_code32_v = $&vb_level"

* hold vb at its code 32 level, so MB's share stays fixed and vhold takes every step
alter vhold dc = vb_level
alter rhold = 1e-3

* step through every setting in order of code + half/2
dc vsetting 0 127 1
let current = i(vhold)
let steps = current[1,127] - current[0,126]
let min_step = vecmin(steps)
let index = 0
while steps[index] > min_step
  let index = index + 1
end
let min_at = (index + 1) / 2
let dac_lsb_ua = 1e6 * (current[127] - current[0]) / 63.5
let dac_min_step_ua = 1e6 * min_step
echo "dac_lsb_ua = $&dac_lsb_ua"
echo "dac_min_step_ua = $&dac_min_step_ua"
echo "dac_min_step_at = $&min_at"
.endc
.end
