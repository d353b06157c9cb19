* fingers of one device with drain and source in either order, one with another junction, one of another length, a capacitor
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=10u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=10u l=0.5u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=10u l=0.5u pre_layout=0
X3 b g a vss sg13_lv_nmos ad=2p pd=4u as=1p ps=2u w=10u l=0.5u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=1p pd=2u as=2p ps=4u w=10u l=0.5u pre_layout=0
X5 a g b vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=10u l=1u pre_layout=0
C0 a vss 1.5f
.ends
