* 16-bit anti-fuse OTP column: read and program path
.subckt otp_column vdd vss vpp en ready row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11
+ row12 row13 row14 row15 rd margin blank_margin pgm prog dout wlp0 wlp1 wlp2 wlp3 wlp4 wlp5 wlp6 wlp7 wlp8 wlp9
+ wlp10 wlp11 wlp12 wlp13 wlp14 wlp15 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10 fa11 fa12 fa13
+ fa14 fa15
* VPP path
xclamp vpp trig_b trig_fast vss vpp_clamp
xenable_shifter en en_hv trig_b vdd vss wl_shifter
xswitch vpp vpp_col en_hv trig_b trig_fast ready wle vdd vss vpp_switch

* read timing and word-line bootstrap
xtimer rd pgm prog wle blank_range boost pre ref_on wl_on sae vdd vss read_timer
xboost boost boost_hv wlb vdd vss wlb_boost

* reference, precharge and sense amplifier
xreference_shifter ref_on ref_top vpp_col vdd vss wl_shifter
xreference_select wl_on margin blank_margin normal_select margin_select margin_range blank_range load_on vdd vss
+ reference_select
xreference ref_top wlb normal_select margin_select margin_range blank_range load_on bl rbl vdd vss reference
xdummy_bitline rbl vdd vss dummy_bitline
xprecharge pre pgm prog bl rbl vdd vss precharge
xsense sae bl rbl dout vdd vss sense_amp

* rows
xrow_shifter0 row0 wlp0 vpp_col vdd vss wl_shifter
xrow_gate0 row0 wl_on wl0 vdd vss row_gate
xcell0 fa0 wlb wl0 bl vss bitcell
xrow_shifter1 row1 wlp1 vpp_col vdd vss wl_shifter
xrow_gate1 row1 wl_on wl1 vdd vss row_gate
xcell1 fa1 wlb wl1 bl vss bitcell
xrow_shifter2 row2 wlp2 vpp_col vdd vss wl_shifter
xrow_gate2 row2 wl_on wl2 vdd vss row_gate
xcell2 fa2 wlb wl2 bl vss bitcell
xrow_shifter3 row3 wlp3 vpp_col vdd vss wl_shifter
xrow_gate3 row3 wl_on wl3 vdd vss row_gate
xcell3 fa3 wlb wl3 bl vss bitcell
xrow_shifter4 row4 wlp4 vpp_col vdd vss wl_shifter
xrow_gate4 row4 wl_on wl4 vdd vss row_gate
xcell4 fa4 wlb wl4 bl vss bitcell
xrow_shifter5 row5 wlp5 vpp_col vdd vss wl_shifter
xrow_gate5 row5 wl_on wl5 vdd vss row_gate
xcell5 fa5 wlb wl5 bl vss bitcell
xrow_shifter6 row6 wlp6 vpp_col vdd vss wl_shifter
xrow_gate6 row6 wl_on wl6 vdd vss row_gate
xcell6 fa6 wlb wl6 bl vss bitcell
xrow_shifter7 row7 wlp7 vpp_col vdd vss wl_shifter
xrow_gate7 row7 wl_on wl7 vdd vss row_gate
xcell7 fa7 wlb wl7 bl vss bitcell
xrow_shifter8 row8 wlp8 vpp_col vdd vss wl_shifter
xrow_gate8 row8 wl_on wl8 vdd vss row_gate
xcell8 fa8 wlb wl8 bl vss bitcell
xrow_shifter9 row9 wlp9 vpp_col vdd vss wl_shifter
xrow_gate9 row9 wl_on wl9 vdd vss row_gate
xcell9 fa9 wlb wl9 bl vss bitcell
xrow_shifter10 row10 wlp10 vpp_col vdd vss wl_shifter
xrow_gate10 row10 wl_on wl10 vdd vss row_gate
xcell10 fa10 wlb wl10 bl vss bitcell
xrow_shifter11 row11 wlp11 vpp_col vdd vss wl_shifter
xrow_gate11 row11 wl_on wl11 vdd vss row_gate
xcell11 fa11 wlb wl11 bl vss bitcell
xrow_shifter12 row12 wlp12 vpp_col vdd vss wl_shifter
xrow_gate12 row12 wl_on wl12 vdd vss row_gate
xcell12 fa12 wlb wl12 bl vss bitcell
xrow_shifter13 row13 wlp13 vpp_col vdd vss wl_shifter
xrow_gate13 row13 wl_on wl13 vdd vss row_gate
xcell13 fa13 wlb wl13 bl vss bitcell
xrow_shifter14 row14 wlp14 vpp_col vdd vss wl_shifter
xrow_gate14 row14 wl_on wl14 vdd vss row_gate
xcell14 fa14 wlb wl14 bl vss bitcell
xrow_shifter15 row15 wlp15 vpp_col vdd vss wl_shifter
xrow_gate15 row15 wl_on wl15 vdd vss row_gate
xcell15 fa15 wlb wl15 bl vss bitcell

* estimated wire loads, equal on both bitlines
cwire_bl bl vss 15f
cwire_rbl rbl vss 15f
.ends otp_column
