* Anti-fuse cell below the fuse: blocking and access devices
.subckt bitcell fa wlb wl bl vss
* blocking device keeps b below vdd minus its threshold, so the access device never sees VPP
xblock b wlb fa vss sg13_hv_nmos w=2u l=0.45u
* access device, gate at vdd level
xaccess bl wl b vss sg13_lv_nmos w=2u l=0.13u
.ends bitcell
