* extraction with a net that the schematic does not have
.subckt inverter in out vdd vss
Cw0 in stray 2.5e-17
.ends inverter
