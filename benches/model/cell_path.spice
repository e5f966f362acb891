* Model block run: one cell path with its word-line shifter, into the bitline load of the reference block
.param rfuse=10k
.param range=1

* supply, also vpp_col as in a read with VPP tied to VDD
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* selected row: shifter, fuse, blocking and access devices
vrow_on row_on_source 0 {vdd}
rrow_on row_on_source row_on 1k
xrow_shifter row_on wlp_out vdd vdd 0 wl_shifter
vsense_cell wlp_out wlp 0
xfuse wlp fa antifuse r={rfuse} leak=0
xcell fa wlb wl bl 0 bitcell

* The blocking gate sits at the plan's boosted level of 1.8 vdd; the reference leg sees the same wlb.
vwlb wlb_source 0 {1.8*vdd}
rwlb wlb_source wlb 1k
vword_line word_line_source 0 {vdd}
rword_line word_line_source wl 1k

* reference block with both legs deselected: only its bitline loads act
* range 0 is the normal range, 1 the margin range and 2 the blank-margin range
vmargin_range margin_range_source 0 {(range == 1 ? 1 : 0) * vdd}
rmargin_range margin_range_source margin_range 1k
vblank_range blank_range_source 0 {(range == 2 ? 1 : 0) * vdd}
rblank_range blank_range_source blank_range 1k
vload_on load_on_source 0 {(range == 2 ? 0 : 1) * vdd}
rload_on load_on_source load_on 1k
rnormal_select normal_select 0 1k
rmargin_select margin_select 0 1k
rref_top ref_top vdd 1k
xref ref_top wlb normal_select margin_select margin_range blank_range load_on bl rbl vdd 0 reference

.control
* Two fuse values either side of each range's trip give the straight line 1/I = (R_path + R) / V_drive.
foreach range 0 1 2
  alterparam range = $range
  if $range = 0
    set name = normal
    set fuses = ( 65e3 130e3 )
  end
  if $range = 1
    set name = margin
    set fuses = ( 7e3 14e3 )
  end
  if $range = 2
    set name = blank
    set fuses = ( 250e3 500e3 )
  end
  set point = low
  foreach fuse $fuses
    alterparam rfuse = $fuse
    reset
    op
    let current_ua = i(vsense_cell) * 1e6
    let bitline_mv = v(bl) * 1000
    echo "fuse_{$name}_{$point}_ohm = $fuse"
    echo "cell_{$name}_{$point}_ua = $&current_ua"
    echo "bl_{$name}_{$point}_mv = $&bitline_mv"
    set point = high
    destroy all
  end
end
.endc
