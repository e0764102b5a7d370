* wavetherm cascoded current mirror bank
.subckt wt_mirror VDD VSS G1 G2 VC VBN VBP A B IP IV R2T ICMP
* G1 is op-amp 1's output, G2 op-amp 2's. Every matched unit is its own instance.

* core branch A, 16 units of 0.5 uA
XMA1 NA G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, 80 um2 long L for ratio matching
XMA2 NA G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, 80 um2 long L for ratio matching
XMA3 NA G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, 80 um2 long L for ratio matching
XMA4 NA G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, 80 um2 long L for ratio matching
XMA5 NA G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, 80 um2 long L for ratio matching
XMA6 NA G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, 80 um2 long L for ratio matching
XMA7 NA G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, 80 um2 long L for ratio matching
XMA8 NA G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, 80 um2 long L for ratio matching
XMA9 NA G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, 80 um2 long L for ratio matching
XMA10 NA G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, 80 um2 long L for ratio matching
XMA11 NA G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, 80 um2 long L for ratio matching
XMA12 NA G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, 80 um2 long L for ratio matching
XMA13 NA G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, 80 um2 long L for ratio matching
XMA14 NA G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, 80 um2 long L for ratio matching
XMA15 NA G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, 80 um2 long L for ratio matching
XMA16 NA G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, 80 um2 long L for ratio matching
XMCA A VC NA VDD sg13_hv_pmos w=64u l=2u ng=1 as=21.76p ad=21.76p ps=128.7u pd=128.7u   ; cascode, 16 units wide

* core branch B, 2 units, so I_A/I_B = 8
XMB1 NB G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, as XMA
XMB2 NB G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, as XMA
XMCB B VC NB VDD sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u     ; cascode, 2 units wide

* steered PTAT copy, 1 unit = I_B/2
XMP1 NP G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, as XMA
XMCP IP VC NP VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; cascode, 1 unit wide

* VBE-to-current output, 6 degenerated units into R2; gm*Ru near 3 brings loop 2 gain to about 2
XRV1 VDD SV1 VSS rppd w=0.5u l=12.575u b=28 ; 200 kOhm, gm*Ru near 3 per unit, bent into 29 legs to fit under its unit with the value of 385 um straight
XMV1 NV G2 SV1 VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, same W/L as the G1 units so VC serves both
XRV2 VDD SV2 VSS rppd w=0.5u l=12.575u b=28 ; 200 kOhm, gm*Ru near 3 per unit, bent into 29 legs to fit under its unit with the value of 385 um straight
XMV2 NV G2 SV2 VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, same W/L as the G1 units so VC serves both
XRV3 VDD SV3 VSS rppd w=0.5u l=12.575u b=28 ; 200 kOhm, gm*Ru near 3 per unit, bent into 29 legs to fit under its unit with the value of 385 um straight
XMV3 NV G2 SV3 VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, same W/L as the G1 units so VC serves both
XRV4 VDD SV4 VSS rppd w=0.5u l=12.575u b=28 ; 200 kOhm, gm*Ru near 3 per unit, bent into 29 legs to fit under its unit with the value of 385 um straight
XMV4 NV G2 SV4 VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, same W/L as the G1 units so VC serves both
XRV5 VDD SV5 VSS rppd w=0.5u l=12.575u b=28 ; 200 kOhm, gm*Ru near 3 per unit, bent into 29 legs to fit under its unit with the value of 385 um straight
XMV5 NV G2 SV5 VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, same W/L as the G1 units so VC serves both
XRV6 VDD SV6 VSS rppd w=0.5u l=12.575u b=28 ; 200 kOhm, gm*Ru near 3 per unit, bent into 29 legs to fit under its unit with the value of 385 um straight
XMV6 NV G2 SV6 VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, same W/L as the G1 units so VC serves both
XMCV R2T VC NV VDD sg13_hv_pmos w=24u l=2u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u   ; cascode, 6 units wide

* steered VBE copy, 1 unit = I_V/6
XRVC VDD SVC VSS rppd w=0.5u l=12.575u b=28 ; as XRV
XMVC NVC G2 SVC VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, as XMV
XMCVC IV VC NVC VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; cascode, 1 unit wide

* NMOS bias VBN, one unit of 0.5 uA
XMN1 NN G1 VDD VDD sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, as XMA
XMCN VBN VC NN VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode, 1 unit wide
XMNB VBN VBN VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; long L for a quiet VBN

* cascode bias, VC one NMOS VGS above ground
* VC is taken from ground, not from VDD. The degenerated VBE units need about 0.3 V more drain
* room than the G1 units, and a VDD-referred diode long enough for them moved VC by 0.7 V over
* temperature.
XMNC NT VBN VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; VBN unit, 0.5 uA
XMPT NT NT VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; turn-around diode, not matched to the units
XMPC VC NT VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; copy of XMPT
XMND VC VC VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; same W/L as XMNB, so VC sits near VBN

* PMOS bias VBP, 1 uA for the op-amp and comparator units
XMNP1 VBP VBN VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 0.5 uA
XMNP2 VBP VBN VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 0.5 uA
XMPB VBP VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; bias unit, short L for a small gate load

* comparator bias, 2 uA
XMK1 ICMP VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit
XMK2 ICMP VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit
.ends wt_mirror
