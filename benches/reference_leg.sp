Reference legs against a bitcell whose fuse has the leg's own resistance
.include ../cells/wl_shifter.spice
.include ../cells/bitcell.spice
.include ../benches/antifuse.spice

.param range=0
.param rfuse=95k

* one supply node, also vpp_col as in a read
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* word-line shifters: ref_top, and the fuse top of the cell
vshifter_on shifter_on_source 0 {vdd}
rref_on shifter_on_source ref_on 1k
rrow_on shifter_on_source row_on 1k
xreference_shifter ref_on ref_out vdd vdd 0 wl_shifter
xrow_shifter row_on wlp_out vdd vdd 0 wl_shifter

* Zero-volt sources read the leg's and the cell's current.
vsense_reference ref_out ref_top 0
vsense_cell wlp_out wlp 0

* bootstrapped blocking gate, access gates and range
vwlb wlb_source 0 {1.8*vdd}
rwlb wlb_source wlb 1k
vnormal_select normal_select_source 0 {(1-range)*vdd}
rnormal_select normal_select_source normal_select 1k
vmargin_select margin_select_source 0 {range*vdd}
rmargin_select margin_select_source margin_select 1k
vmargin_range margin_range_source 0 {range*vdd}
rmargin_range margin_range_source margin_range 1k
vword_line word_line_source 0 {vdd}
rword_line word_line_source wl 1k

xref ref_top wlb normal_select margin_select margin_range 0 vdd bl rbl vdd 0 reference
xcell fa wlb wl bl 0 bitcell
xfuse wlp fa antifuse r={rfuse} leak=0

* Blank-margin loads: a second reference with its legs off, blank_range high and load_on low, and both
* bitlines held at 90 mV through zero-volt sources from one supply. The first reference cannot be held so,
* since its bitlines carry the cell and the legs.
vhold hold 0 90m
vsense_blank_bl hold blank_bl 0
vsense_blank_rbl hold blank_rbl 0
xblank_ref 0 0 0 0 0 vdd 0 blank_bl blank_rbl vdd 0 reference

.control
save all

* normal range: leg resistance at this corner, then the cell with that fuse
alterparam range = 0
reset
op
let leg_ohm = (v(ref_top) - v(xref.normal_fa)) / i(vsense_reference)
set normal_ohm = $&leg_ohm
alterparam rfuse = $normal_ohm
reset
op
let error = 100 * (i(vsense_reference) - i(vsense_cell)) / i(vsense_cell)
set normal_error = $&error
let level = v(rbl) * 1000
set normal_rbl = $&level
let level = v(bl) * 1000
set normal_bl = $&level
let current = i(vsense_reference) * 1e6
set normal_current = $&current
destroy all

* margin range
alterparam range = 1
alterparam rfuse = 10k
reset
op
let leg_ohm = (v(ref_top) - v(xref.margin_fa)) / i(vsense_reference)
set margin_ohm = $&leg_ohm
alterparam rfuse = $margin_ohm
reset
op
let error = 100 * (i(vsense_reference) - i(vsense_cell)) / i(vsense_cell)
set margin_error = $&error
let level = v(rbl) * 1000
set margin_rbl = $&level
let level = v(bl) * 1000
set margin_bl = $&level
let current = i(vsense_reference) * 1e6
set margin_current = $&current

* blank-margin loads, from the held reference of the last operating point
let bl_ohm = v(blank_bl) / i(vsense_blank_bl)
let rbl_ohm = v(blank_rbl) / i(vsense_blank_rbl)
let ratio = bl_ohm / rbl_ohm
set blank_ratio = $&ratio
let kohm = bl_ohm / 1000
set blank_bl_kohm = $&kohm
let kohm = rbl_ohm / 1000
set blank_rbl_kohm = $&kohm

let kohm = $normal_ohm / 1000
set normal_kohm = $&kohm
let kohm = $margin_ohm / 1000
set margin_kohm = $&kohm
echo "normal_leg_error_pct = $normal_error"
echo "margin_leg_error_pct = $margin_error"
echo "normal_leg_kohm = $normal_kohm"
echo "margin_leg_kohm = $margin_kohm"
echo "normal_leg_current_ua = $normal_current"
echo "margin_leg_current_ua = $margin_current"
echo "normal_rbl_mv = $normal_rbl"
echo "normal_bl_mv = $normal_bl"
echo "margin_rbl_mv = $margin_rbl"
echo "margin_bl_mv = $margin_bl"
echo "blank_load_ratio = $blank_ratio"
echo "blank_load_bl_kohm = $blank_bl_kohm"
echo "blank_load_rbl_kohm = $blank_rbl_kohm"
.endc
.end
