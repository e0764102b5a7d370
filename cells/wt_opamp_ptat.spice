* wavetherm op-amp of the PTAT core loop
.subckt wt_opamp_ptat VDD VSS VBP T DX DY OUT
* The PMOS input pair sits in wt_core. DX is the drain of the pair device whose gate is the
* inverting input, DY the other one, so OUT rises when the DY-side gate rises.
* OUT is the gate line G1 itself, a diode to VDD fed by XMS, so it follows VDD with no input
* error. Every capacitance of DY goes to VSS, the rail that sets its level.

* tail, 2 uA from two 1 uA VBP units
XMT1 T VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit
XMT2 T VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit

* mirror load
XMLX DX DX VSS VSS sg13_hv_nmos w=16.8u l=70u ng=1 as=5.712p ad=5.712p ps=34.28u pd=34.28u ; 1176 um2, W/L 0.24 keeps DX low enough for the pair at 125 C
XMLY DY DX VSS VSS sg13_hv_nmos w=16.8u l=70u ng=1 as=5.712p ad=5.712p ps=34.28u pd=34.28u ; matches XMLX

* gate-line transconductor, 7 uA into the diode and the bias feed
* XMS carries seven loads' current at the loads' W/L, so DY sits at DX at balance over
* temperature and corners. Its 6000 um2 gate is the dominant pole at DY, to VSS.
XMS OUT DY VSS VSS sg13_hv_nmos w=100.8u l=60u ng=1 as=34.27p ad=34.27p ps=201.7u pd=201.7u ; W/L 1.68 = 7 x 0.24, gate near 17 pF

* gate-line diode, 3 uA
XMD OUT OUT VDD VDD sg13_hv_pmos w=24u l=20u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; six mirror units' W/L, so G1 sits one unit VSG below VDD

* bias feed, four 1 uA VBP units into OUT
* VBP follows G1 through VBN, so this current closes a local loop that stiffens OUT by about
* 1.3 times the diode's gm, flat up to the VBP pole. It holds the loop's phase near its crossing
* against the tail current, which also follows G1 and reaches DY uncancelled above the mirror
* pole at DX.
XMF1 OUT VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit
XMF2 OUT VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit
XMF3 OUT VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit
XMF4 OUT VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bias unit
.ends wt_opamp_ptat
