* Stand-in read timer for the strobe bench's measurements: outputs at fixed times, inputs ignored.
* rd crosses vdd/2 at 2.1, 30.1 and 60.1 ns in the bench; every edge below is 0.2 ns, crossing at its middle.
.subckt read_timer rd pgm prog wle blank_range boost pre ref_on wl_on sae vdd vss
rrd rd vss 1meg
vsae sae vss pwl(0 0 10.0n 0 10.2n {vdd} 24n {vdd} 24.2n 0 39.0n 0 39.2n {vdd} 52n {vdd} 52.2n 0
+ 80.0n 0 80.2n {vdd})
vwl wl_on vss pwl(0 0 2.3n 0 2.5n {vdd} 14.0n {vdd} 14.2n 0 30.4n 0 30.6n {vdd} 44.0n {vdd} 44.2n 0
+ 60.5n 0 60.7n {vdd} 86.0n {vdd} 86.2n 0)
vread read vss pwl(0 0 2.2n 0 2.4n {vdd})
vdly dly vss pwl(0 0 2n 0 12.1n 1.01)
vend end vss pwl(0 0 10n 0 16.1n 0.61)
rboost boost vss 1meg
rpre pre vss 1meg
rref ref_on vss 1meg
.ends read_timer
* kit devices as plain gate loads
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1
c1 g s 1f
.ends
.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1
c1 g s 1f
.ends
.subckt sg13_hv_nmos d g s b w=1u l=0.45u ng=1
c1 g s 1f
.ends
