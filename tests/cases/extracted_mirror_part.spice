* a part of a mirror as Magic extracts it, written for the test of layout/extracted.py
.subckt part VDD VSS G1 A B
X0 VDD G1 NA VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=20u pre_layout=0
X1 NA G1 VDD VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=20u pre_layout=0
X2 VDD VDD VDD VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=20u pre_layout=0
X3 NB G1 VDD VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=2u l=20u pre_layout=0
X4 NB G1 VDD VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=2u l=20u pre_layout=0
X5 VDD net_12_7 VSS rppd l=385.4u w=0.5u b=0
X6 B VC NB VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
Cw0 G1 VDD 1.2e-15
.ends
