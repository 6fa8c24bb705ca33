* block, extracted by Magic
.subckt block IN OUT G VSS
X0 IN m1 VSS rppd l=10u w=1u
X1 m2 m1 VSS rppd l=20u w=1u
X2 m2 OUT VSS rppd l=10u w=1u
X3 OUT G s VSS sg13_lv_nmos ad=1p pd=4u as=0.5p ps=2u w=2u l=0.5u pre_layout=0
X4 s G OUT VSS sg13_lv_nmos ad=0.5p pd=2u as=0.8p ps=3u w=2u l=0.5u pre_layout=0
X5 OUT G s VSS sg13_lv_nmos ad=0.5p pd=2u as=0.5p ps=2u w=2u l=0.5u pre_layout=0
X6 s VSS VSS rppd l=5u w=1u
X7 OUT G n1 VSS sg13_lv_pmos ad=0.5p pd=2u as=0.5p ps=2u w=2u l=0.5u pre_layout=0
X8 n1 x VSS rppd l=5u w=1u
X9 x VSS VSS rppd l=5u w=1u
C0 m1 VSS 4e-15
C1 m2 G 8e-15
C2 IN OUT 1e-15
C3 G s 4e-16
.ends block
