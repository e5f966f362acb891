* Stand-in cells for tests of the bitline_balance measurement: each cell leaks through one resistor
* bitcell_r is one bitcell's path from bl to vss, dummy_r one dummy cell's from rbl
.param bitcell_r=1e9 dummy_r=1e9

.subckt bitcell fa wlb wl bl vss
rleak bl vss {bitcell_r}
.ends bitcell

.subckt dummy_bitline rbl vdd vss
rleak0 rbl vss {dummy_r}
rleak1 rbl vss {dummy_r}
rleak2 rbl vss {dummy_r}
rleak3 rbl vss {dummy_r}
rleak4 rbl vss {dummy_r}
rleak5 rbl vss {dummy_r}
rleak6 rbl vss {dummy_r}
rleak7 rbl vss {dummy_r}
rleak8 rbl vss {dummy_r}
rleak9 rbl vss {dummy_r}
rleak10 rbl vss {dummy_r}
rleak11 rbl vss {dummy_r}
rleak12 rbl vss {dummy_r}
rleak13 rbl vss {dummy_r}
.ends dummy_bitline
