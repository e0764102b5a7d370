* wt_control oscillator control

.subckt wt_control VDD VSS VDDD CMP READY RST PH PHB DOUT READY_OUT

* buffer READY
XMRN1 ready_n READY VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load, one gate
XMRP1 ready_n READY VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches the NMOS pull-down
XMRN2 clear_n ready_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives three flop inputs
XMRP2 clear_n ready_n VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches the NMOS pull-down

* request reset while CMP is high or READY is low
* The pull-up charges the hold capacitor through the resistor and the pull-down empties it directly,
* so the reset starts at once and ends one RC delay after CMP falls. Nothing conducts at rest.
* The hold is 11 ns at ff and -40 C, the fastest case, and 19 ns at ss and 125 C, the slowest.
XMHP1 hold_top CMP VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; on-resistance small against the resistor
XMHP2 hold_mid ready_n hold_top VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; on-resistance small against the resistor
XRH hold_mid hold VSS rppd w=0.5u l=130u b=0 ; sets the hold with the capacitor
XMHN1 hold CMP VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; empties the capacitor within a 3 ns CMP pulse
XMHN2 hold ready_n VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same as the CMP pull-down
XCH hold VSS cap_cmim w=13.5u l=13.5u ; about 0.28 pF

* square the hold ramp
* A plain inverter reads the ramp. A Schmitt trigger here stopped the ff transient at -40 C with
* timestep too small when it regenerated.
XMTN1 request hold VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load, keeps crowbar current low
XMTP1 request hold VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches the NMOS pull-down

* drive RST and the flop clock
XMIN1 request_n request VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives two inverters
XMIP1 request_n request VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches the NMOS pull-down
XMON1 RST request_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; reset switch gate and wire, about 40 fF
XMOP1 RST request_n VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; reset switch gate and wire, about 40 fF
XMCN1 clock request_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two flop inputs
XMCP1 clock request_n VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches the NMOS pull-down

* toggle on each rising clock
* Six NAND gates make an edge-triggered flop with clear, and D is q_n.
* load = nand(load_n, set_n)
XMF1P1 load load_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic minimum
XMF1P2 load set_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic minimum
XMF1N1 load set_n load_s1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two-high stack
XMF1N2 load_s1 load_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two-high stack

* set_n = nand(load, clear_n, clock)
XMF2P1 set_n load VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic minimum
XMF2P2 set_n clear_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic minimum
XMF2P3 set_n clock VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic minimum
XMF2N1 set_n clock set_s1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; three-high stack
XMF2N2 set_s1 clear_n set_s2 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; three-high stack
XMF2N3 set_s2 load VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; three-high stack

* reset_n = nand(set_n, clock, load_n)
XMF3P1 reset_n set_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic minimum
XMF3P2 reset_n clock VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic minimum
XMF3P3 reset_n load_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic minimum
XMF3N1 reset_n clock reset_s1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; three-high stack
XMF3N2 reset_s1 set_n reset_s2 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; three-high stack
XMF3N3 reset_s2 load_n VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; three-high stack

* load_n = nand(reset_n, q_n, clear_n)
XMF4P1 load_n reset_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic minimum
XMF4P2 load_n q_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic minimum
XMF4P3 load_n clear_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic minimum
XMF4N1 load_n reset_n load_n_s1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; three-high stack
XMF4N2 load_n_s1 q_n load_n_s2 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; three-high stack
XMF4N3 load_n_s2 clear_n VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; three-high stack

* q = nand(set_n, q_n)
XMF5P1 q set_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic minimum
XMF5P2 q q_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic minimum
XMF5N1 q set_n q_s1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two-high stack
XMF5N2 q_s1 q_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two-high stack

* q_n = nand(q, reset_n, clear_n)
XMF6P1 q_n q VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic minimum
XMF6P2 q_n reset_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic minimum
XMF6P3 q_n clear_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic minimum
XMF6N1 q_n reset_n q_n_s1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; three-high stack
XMF6N2 q_n_s1 q q_n_s2 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; three-high stack
XMF6N3 q_n_s2 clear_n VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; three-high stack

* drive PH and PHB
* Each NOR gate rises only after the other output has fallen, so both steering switches
* conduct briefly at every change of phase.
* PH = nor(q_n, PHB)
XMPHP1 ph_mid q_n VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two-high stack into about 40 fF
XMPHP2 PH PHB ph_mid VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two-high stack into about 40 fF
XMPHN1 PH q_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fast fall into about 40 fF
XMPHN2 PH PHB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fast fall into about 40 fF

* PHB = nor(q, PH)
XMPBP1 phb_mid q VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two-high stack into about 40 fF
XMPBP2 PHB PH phb_mid VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two-high stack into about 40 fF
XMPBN1 PHB q VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fast fall into about 40 fF
XMPBN2 PHB PH VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fast fall into about 40 fF

* shift PH down to VDDD
* Two NMOS push DOUT up from PH and pull it down from PHB. Both see a gate drive near VDD and
* track over corners, so the rise and fall delays match. Both are off during the phase overlap.
XMDU VDDD PH DOUT VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; follower pull-up into 60 fF
XMDD DOUT PHB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pull-down into 60 fF

* shift READY down to VDDD
* The same follower and pull-down as DOUT's. When VDD collapses neither gate is driven, so a weak
* sink on VDDD pulls READY_OUT low and a brown-out never leaves it floating high.
XMRU VDDD clear_n READY_OUT VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; follower pull-up into 60 fF
XMRD READY_OUT ready_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pull-down into 60 fF
XMRS READY_OUT VDDD VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; sink of a few tens of nA, weak against the follower

.ends wt_control
