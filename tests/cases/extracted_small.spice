* small extracted cell for the reduction tests
.subckt cell a b g vdd vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=3p pd=8u as=4p ps=10u w=5u l=1u pre_layout=0
X2 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=70p ps=600u w=5u l=1u pre_layout=0
X3 a g b vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.4u pre_layout=0
X4 a n1 vss rppd l=10u w=0.5u
X5 n1 n2 vss rppd l=20u w=0.5u
X6 n2 b vss rppd l=30u w=0.5u
X7 b n3 vss rppd l=10u w=0.5u
X8 n3 vdd vss rppd l=10u w=0.5u
X9 n3 g vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
C0 n1 vss 4f
C1 n2 a 2f
C2 a b 1f
Rfloat0 n2 0 1e15
.ends cell
