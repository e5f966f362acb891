* Tiny netlist for the column area: two levels, a continuation line and a wire load
.subckt pair a b vdd vss
xn a b vss vss sg13_lv_nmos w=2u l=0.13u
xp a b vdd vdd sg13_lv_pmos w=4u l=0.5u
+ ng=2
.ends pair

.subckt leg top bottom vss
xr top middle vss rppd w=0.5u l=10u b=1
xc middle vss cap_cmim w=12u l=12u
xh bottom middle vss vss sg13_hv_nmos w=2u l=0.45u
.ends leg

.subckt inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends inverter

.subckt half a b vdd vss
xpair0 a b vdd vss pair
xpair1 b a vdd vss pair
.ends half

.subckt tiny a b c vdd vss
xhalf0 a b vdd vss half
xhalf1 b c vdd vss half
xleg a c vss leg
xinverter0 a b vdd vss inverter
xinverter1 b c vdd vss inverter
xinverter2 c a vdd vss inverter
cwire a vss 5f
.ends tiny
