* wavetherm op-amp of the VBE-to-current loop
.subckt wt_opamp_vbe VDD VSS VBP T DX DY OUT DRV
* The PMOS input pair sits in wt_core. DX is the drain of the pair device whose gate is the
* inverting input, DY the other one, so DRV rises when the DY-side gate rises and OUT falls.
* OUT is the gate line G2, a degenerated diode to VDD fed by XMG, so it follows VDD with no
* input error. DY and DRV are set from VSS, and the Miller capacitor joins only those two.
* DRV is a port for the start-up kick.

* tail, 2 uA from two 1 uA VBP units
XMT1 T VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit
XMT2 T VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit

* mirror load
XMLX DX DX VSS VSS sg13_hv_nmos w=16.8u l=70u ng=1 as=5.712p ad=5.712p ps=34.28u pd=34.28u ; 1176 um2, W/L 0.24 keeps DX low enough for the pair at 125 C
XMLY DY DX VSS VSS sg13_hv_nmos w=16.8u l=70u ng=1 as=5.712p ad=5.712p ps=34.28u pd=34.28u ; matches XMLX

* second stage, 4 uA
XMS DRV DY VSS VSS sg13_hv_nmos w=9.6u l=10u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u ; 4x the load W/L at 4x its current, short L keeps DY light
XMP1 DRV VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit
XMP2 DRV VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit
XMP3 DRV VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit
XMP4 DRV VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit

* Miller compensation, 4 pF with a 120 kOhm zero resistor
* The zero resistor is two halves in series, because one long rppd left the operating point
* singular at the resistor model's internal node.
XCC DY CZ cap_cmim w=52u l=52u                                   ; square, 1.5 fF/um2
XRZ1 CZ CM VSS rppd w=1u l=230u b=0                              ; half the zero resistor, 260 Ohm per um
XRZ2 CM DRV VSS rppd w=1u l=230u b=0                             ; other half

* gate-line transconductor, degenerated
* The 220 kOhm source resistor sets its transconductance near 4 uS, so the loop crosses near
* 100 kHz, a decade under the pole of the G2 diode.
XMG OUT DRV GS VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; near weak inversion, so its VGS leaves drain room over the 1 V source drop
XRG1 GS GM VSS rppd w=0.5u l=212u b=0                            ; half of 220 kOhm
XRG2 GM VSS VSS rppd w=0.5u l=212u b=0                           ; other half

* degenerated gate-line diode, six VBE units' worth
* The diode is a replica of six VBE units at a quarter of their length, so G2 tracks their
* VSG and source drop while its own gate adds little to the line.
XMD OUT OUT SD VDD sg13_hv_pmos w=6u l=5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; W/L 1.2 = 6 x 0.2
XRD VDD SD VSS rppd w=0.5u l=64u b=0                             ; 33 kOhm, a sixth of one unit's 200 kOhm
.ends wt_opamp_vbe
