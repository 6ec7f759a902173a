* three fingers of one NMOS (the middle one drawn flipped), a PMOS beside them and a wiring capacitor
.subckt pair a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.1p ps=1u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.2p pd=2u as=0.4p ps=4u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.3p pd=5u as=0.1p ps=1u w=2u l=0.13u pre_layout=0
X3 a g b vdd sg13_lv_pmos ad=0.3p pd=5u as=0.1p ps=1u w=2u l=0.13u pre_layout=0
C0 a b 1f
.ends pair
