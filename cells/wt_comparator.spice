* wt_comparator
.subckt wt_comparator VDD VSS INP INN IBIAS OUT

* Bias stack on the pin
* The upper diode gives the gate voltage for every NMOS cascode.
XMbias_top IBIAS IBIAS nbias VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sets the cascode gate one VGS above nbias
XMbias_bottom nbias nbias VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 8 um2 for an accurate copy

* Copy into the PMOS reference
* The cascode holds the copy at the diode's VDS, otherwise every tail runs high.
XMbias_cascode pbias IBIAS pbias_cascode VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as XMbias_top
XMbias_copy pbias_cascode nbias VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XMbias_bottom
XMbias_p pbias pbias VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA unit for every tail

* Stage 1, 8 uA
* ICMP is a PTAT voltage over rppd, so each rppd load drops a voltage proportional to absolute
* temperature at every resistor corner (0.24, 0.31 and 0.43 V at ss_cold, tt and ff_hot). That
* keeps the pair's drains far below VTH + |VTP| down to VTH 0.8 V, and the gain gm*R at about 3,
* because gm/I of the pair falls with temperature as the drop rises.
XMtail1_1 tail1 pbias VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA unit
XMtail1_2 tail1 pbias VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA unit
XMtail1_3 tail1 pbias VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA unit
XMtail1_4 tail1 pbias VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA unit
XMin1_n s1p INN tail1 tail1 sg13_hv_pmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; near weak inversion with a small drain, bulk on source for gm
XMin1_p s1n INP tail1 tail1 sg13_hv_pmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; matches XMin1_n
XRload1_p s1p VSS VSS rppd w=0.5u l=150u b=0 ; 78 kOhm, narrow for the least capacitance per ohm
XRload1_n s1n VSS VSS rppd w=0.5u l=150u b=0 ; matches XRload1_p

* Stage 2, 6 uA
* The cross-coupled pair is kept at half the diode width so that mismatch does not push it into latching.
XMtail2_1 tail2 pbias VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA unit
XMtail2_2 tail2 pbias VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA unit
XMtail2_3 tail2 pbias VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA unit
XMin2_n s2p s1n tail2 tail2 sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small, loads stage 1 lightly
XMin2_p s2n s1p tail2 tail2 sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XMin2_n
XMload2_p s2p s2p VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; minimum L for speed
XMload2_n s2n s2n VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; matches XMload2_p
XMcross2_p s2p s2n VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; half the diode, gain about 2
XMcross2_n s2n s2p VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; matches XMcross2_p

* Stage 3, 14 uA
XMtail3_1 tail3 pbias VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA unit
XMtail3_2 tail3 pbias VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA unit
XMtail3_3 tail3 pbias VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA unit
XMtail3_4 tail3 pbias VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA unit
XMtail3_5 tail3 pbias VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA unit
XMtail3_6 tail3 pbias VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA unit
XMtail3_7 tail3 pbias VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA unit
XMin3_n s3p s2n tail3 tail3 sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; wide enough to switch fully
XMin3_p s3n s2p tail3 tail3 sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; matches XMin3_n
XMload3_p s3p s3p VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror reference, 1:3 per unit
XMload3_n s3n s3n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XMload3_p

* Empty the off side
* A constant sink of about a third of a unit on each load takes the off side's leak (0.4 uA at
* ff_hot against 1.1 uA of sink), so that side's load and the output mirrors behind it carry
* nothing and the idle current is the tails alone.
XMsink3_p s3p nbias VSS VSS sg13_hv_nmos w=0.7u l=1u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; W/L 0.35 of the bottom diode, small drain on s3p
XMsink3_n s3n nbias VSS VSS sg13_hv_nmos w=0.7u l=1u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; matches XMsink3_p

* Mirror s3p at 1:6
* The mirror and drive branches carry current only while s3p conducts.
XMmirror_cascode1 mirror IBIAS mirror_source VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small drain, isolates s3p from the swing
XMmirror_unit1 mirror_source s3p VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 3x the reference
XMmirror_cascode2 mirror IBIAS mirror_source VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XMmirror_cascode1
XMmirror_unit2 mirror_source s3p VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as XMmirror_unit1
XMmirror_p mirror mirror VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small gate on the fast nodes

* Compare s3p against s3n
* At balance every device sees the same VDS as its partner, so compare sits exactly at the mirror voltage.
XMcompare_p compare mirror VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XMmirror_p
XMcompare_cascode1 compare IBIAS compare_source VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XMmirror_cascode1
XMcompare_unit1 compare_source s3n VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as XMmirror_unit1
XMcompare_cascode2 compare IBIAS compare_source VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XMmirror_cascode1
XMcompare_unit2 compare_source s3n VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as XMmirror_unit1

* Compare again against a replica
* A plain inverter on compare would trip about 1 V away from its balance point and cost about 1 mV of offset.
XMdrive_p drive compare VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; replica of XMmirror_p
XMdrive_cascode1 drive IBIAS drive_source VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XMmirror_cascode1
XMdrive_unit1 drive_source s3p VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; replica of XMmirror_unit1
XMdrive_cascode2 drive IBIAS drive_source VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XMmirror_cascode1
XMdrive_unit2 drive_source s3p VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; replica of XMmirror_unit2

* Hold the high state
* OUT switches a 0.3 uA sink onto s3n, which lowers the falling threshold by about 1 mV and leaves the rising one alone.
* It keeps the kick of the output edge on the threshold node, and noise on a slow ramp, from making OUT chatter.
XMhold_sink s3n nbias hold VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; W/L 0.15 of the bottom diode, about 0.3 uA
XMhold_switch hold OUT VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; switch below the sink keeps its charge off s3n

* Output driver
XMout_n OUT drive VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; weak, puts the threshold near the drive balance
XMout_p OUT drive VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 1.5 ns 10-90 % rise into the next stage and wire

.ends wt_comparator
