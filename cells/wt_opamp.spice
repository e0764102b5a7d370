* wavetherm two-stage Miller op-amp, less its input pair
.subckt wt_opamp VDD VSS VBP T DX DY OUT
* The PMOS input pair sits in wt_core. DX is the drain of the pair device whose gate is the
* inverting input, DY the other one, so OUT rises when the DY-side gate rises.

* tail, 2 uA from two 1 uA VBP units
XMT1 T VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit
XMT2 T VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit

* mirror load, 600 um2 each so its offset stays below the pair's
XMLX DX DX VSS VSS sg13_hv_nmos w=12u l=50u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 12x50 um, long L keeps its gm and offset low
XMLY DY DX VSS VSS sg13_hv_nmos w=12u l=50u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; matches XMLX

* second stage, 4 uA
XMS OUT DY VSS VSS sg13_hv_nmos w=9.6u l=10u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u ; 4x the load W/L at 4x its current, short L keeps DY light
XMP1 OUT VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit
XMP2 OUT VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit
XMP3 OUT VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit
XMP4 OUT VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit

* Miller compensation
XCC DY CZ cap_cmim w=73u l=73u                                                    ; 8 pF, loop 2 crosses near 150 kHz
XRZ CZ OUT VSS rppd w=1u l=230u b=0                                               ; 60 kOhm puts the zero ahead of the output pole
.ends wt_opamp
