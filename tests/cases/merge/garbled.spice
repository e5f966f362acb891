* a finger without its width
.subckt broken a b
X0 a b a a sg13_lv_nmos l=0.13u ad=0.1p
.ends broken
