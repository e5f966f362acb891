* Anti-fuse bench model: a programmed cell is a resistor, a blank one leaks up to 1 uA
* r is the programmed resistance (1e12 for a blank), leak the blank leakage scale
.subckt antifuse top bottom r=1e12 leak=0
rfuse top bottom {r}
bleak top bottom i={leak}*tanh(v(top,bottom)/0.1)
cfuse top bottom 2f
.ends antifuse
