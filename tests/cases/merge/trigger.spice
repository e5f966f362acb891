* RC trigger as Magic writes it: two cmims on different nets, one on the same nets as another
.subckt trigger vpp trig_b vss
X3 trig_b vss cap_cmim l=45u w=45u
X4 vpp trig_b vss rppd l=52u w=0.5u b=11
X5 vpp vss cap_cmim l=10u w=10u
X6 vpp vss cap_cmim l=10u w=10u
.ends trigger
