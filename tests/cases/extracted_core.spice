* wt_core, a short extracted netlist in the form Magic writes
.subckt wt_core VSS A B R2T T1 D1X D1Y T2 D2X D2Y
X0 net_117_27 net_113_5_57 VSS rppd l=21u w=1u b=0
X4 T1 T1 T1 T1 sg13_hv_pmos ad=6.12p pd=36.68u as=0 ps=0 w=18u l=36u pre_layout=0
X58 VSS VSS VSS VSS npn13g2 nx=1
X59 bq bq VSS VSS npn13g2 nx=1
X60 A A VSS VSS npn13g2 nx=1
Cw0 A B 2.91985e-14
.ends wt_core
