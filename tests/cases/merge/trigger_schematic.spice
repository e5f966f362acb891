* RC trigger schematic
.subckt trigger vpp trig_b vss
xtrig_r vpp trig_b vss rppd w=0.5u l=52u b=11
xtrig_c trig_b vss cap_cmim w=45u l=45u
xdecap_a vpp vss cap_cmim w=10u l=10u
xdecap_b vpp vss cap_cmim w=10u l=10u
.ends trigger
