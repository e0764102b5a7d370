* wavetherm current steering
.subckt wt_steer VDD VSS IP IV PH PHB RAMP DUMP
* PH is high in the VBE half. Both currents flow at all times, one into RAMP and the other
* into DUMP, which a diode holds near the middle of the ramp.

* PTAT current, to the ramp while PH is low
XSP1 RAMP PH IP VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; small, for little charge injection
XSP2 DUMP PHB IP VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XSP1

* VBE current, to the ramp while PH is high
XSV1 RAMP PHB IV VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XSP1
XSV2 DUMP PH IV VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XSP1

* dump diode, about 0.5 V at 0.5 to 0.8 uA in weak inversion
XMD DUMP DUMP VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; wide, near 0.5 V at 0.5 to 0.8 uA
.ends wt_steer
