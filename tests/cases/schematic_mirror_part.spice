* the schematic of tests/cases/extracted_mirror_part.spice
.subckt part VDD VSS G1 A B
XMA1 NA G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 ; unit
XMA2 NA G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 ; unit
XMB1 NB G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 ; drawn as two halves
XRV1 VDD SV1 VSS rppd w=0.5u l=385u b=0 ; SV1 not labelled in the layout
XMCB B VC NB VDD sg13_hv_pmos w=4u l=2u ng=1 ; cascode
.ends
