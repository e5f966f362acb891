* a netlist cut short before its subcircuit
X0 a b a a sg13_lv_nmos w=1u l=0.13u
