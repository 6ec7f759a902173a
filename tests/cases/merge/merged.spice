* a device that is merged already
.subckt pair a b g vdd vss
X0 a g b vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.5p as=0.1p pd=3u ps=1u pre_layout=0
.ends pair
