* Model block run: the reference alone, with its enable shifter, in each range
.param range=0

* supply, also vpp_col as in a read with VPP tied to VDD
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* reference enable shifter
vref_on ref_on_source 0 {vdd}
rref_on ref_on_source ref_on 1k
xreference_shifter ref_on ref_out vdd vdd 0 wl_shifter
vsense_reference ref_out ref_top 0

* blocking gate at the plan's boosted level, range selects
* range 0 is the normal range, 1 the margin range and 2 the blank-margin range, which reads the normal leg
vwlb wlb_source 0 {1.8*vdd}
rwlb wlb_source wlb 1k
vnormal_select normal_select_source 0 {(range == 1 ? 0 : 1) * vdd}
rnormal_select normal_select_source normal_select 1k
vmargin_select margin_select_source 0 {(range == 1 ? 1 : 0) * vdd}
rmargin_select margin_select_source margin_select 1k
vmargin_range margin_range_source 0 {(range == 1 ? 1 : 0) * vdd}
rmargin_range margin_range_source margin_range 1k
vblank_range blank_range_source 0 {(range == 2 ? 1 : 0) * vdd}
rblank_range blank_range_source blank_range 1k
vload_on load_on_source 0 {(range == 2 ? 0 : 1) * vdd}
rload_on load_on_source load_on 1k

xref ref_top wlb normal_select margin_select margin_range blank_range load_on bl rbl vdd 0 reference

.control
foreach range 0 1 2
  alterparam range = $range
  if $range = 0
    set name = normal
  end
  if $range = 1
    set name = margin
  end
  if $range = 2
    set name = blank
  end
  reset
  op
  let current_ua = i(vsense_reference) * 1e6
  let level_mv = v(rbl) * 1000
  echo "reference_{$name}_ua = $&current_ua"
  echo "rbl_{$name}_mv = $&level_mv"
  destroy all
end
.endc
