* Stand-in cells for tests of the dummy_bitline_load measurement: each cell is one capacitor on its bitline
* bitcell_c is one bitcell's load on bl, dummy_c one dummy cell's on rbl
.param bitcell_c=2f dummy_c=2f

.subckt bitcell fa wlb wl bl vss
cload bl vss {bitcell_c}
.ends bitcell

.subckt dummy_bitline rbl vdd vss
cload0 rbl vss {dummy_c}
cload1 rbl vss {dummy_c}
cload2 rbl vss {dummy_c}
cload3 rbl vss {dummy_c}
cload4 rbl vss {dummy_c}
cload5 rbl vss {dummy_c}
cload6 rbl vss {dummy_c}
cload7 rbl vss {dummy_c}
cload8 rbl vss {dummy_c}
cload9 rbl vss {dummy_c}
cload10 rbl vss {dummy_c}
cload11 rbl vss {dummy_c}
cload12 rbl vss {dummy_c}
cload13 rbl vss {dummy_c}
.ends dummy_bitline
