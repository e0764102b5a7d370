* wavetherm two-stage Miller op-amp, less its input pair
.subckt wt_opamp VDD VSS VBP T DX DY OUT miller_side=52u zero_length=460u
* The PMOS input pair sits in wt_core. DX is the drain of the pair device whose gate is the
* inverting input, DY the other one, so OUT rises when the DY-side gate rises.

* tail, 2 uA from two 1 uA VBP units
XMT1 T VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit
XMT2 T VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit

* mirror load
* The load area is limited by the mirror pole at DX. Above that pole the tail current, which
* follows G1 through VBN and VBP, is no longer cancelled, and with 2400 um2 loads the PTAT loop
* lost its margin.
XMLX DX DX VSS VSS sg13_hv_nmos w=16.8u l=70u ng=1 as=5.712p ad=5.712p ps=34.28u pd=34.28u ; 1176 um2, W/L 0.24 keeps DX low enough for the pair at 125 C
XMLY DY DX VSS VSS sg13_hv_nmos w=16.8u l=70u ng=1 as=5.712p ad=5.712p ps=34.28u pd=34.28u ; matches XMLX

* second stage, 4 uA
XMS OUT DY VSS VSS sg13_hv_nmos w=9.6u l=10u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u ; 4x the load W/L at 4x its current, short L keeps DY light
XMP1 OUT VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit
XMP2 OUT VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit
XMP3 OUT VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit
XMP4 OUT VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit

* Miller compensation, sized per loop in wt_bias
XCC DY CZ cap_cmim w={miller_side} l={miller_side}              ; square, 1.5 fF/um2
* The zero resistor is two halves in series, because one rppd of 900 um left the operating point
* singular at the resistor model's internal node.
XRZ1 CZ CM VSS rppd w=1u l={zero_length/2} b=0                  ; half the zero resistor, 260 Ohm per um
XRZ2 CM OUT VSS rppd w=1u l={zero_length/2} b=0                 ; other half
.ends wt_opamp
