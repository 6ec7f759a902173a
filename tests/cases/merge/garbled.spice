* a finger with no width
.subckt pair a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.1p ps=1u l=0.13u pre_layout=0
.ends pair
