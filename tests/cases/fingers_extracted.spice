* three fingers of one transistor, one drawn the other way round, and a resistor
.subckt cell vdd vss a b
X0 a g vss vss sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=2u w=1u l=0.13u pre_layout=0
X3 a g vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=2u l=0.13u pre_layout=0
X4 b vdd vss rppd l=4.5u w=1u
C0 a vss 1.5f
.ends cell
