* wavetherm start-up and ready
.subckt wt_startup VDD VSS G1 VC VBN READY DY1 DRV2
* A weak pull-up holds node S high while the core is off, so the injectors pull G1 and the
* cascode gate VC down and current flows. Once VBN rises, the 0.5 uA sink wins, S falls, the injector turns off and
* READY rises. Only the pull-up's trickle remains.

* sense
XMPU1 S VSS P1 VDD sg13_hv_pmos w=0.5u l=50u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; three in series, weak against the sink
XMPU2 P1 VSS P2 VDD sg13_hv_pmos w=0.5u l=50u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMPU1
XMPU3 P2 VSS VDD VDD sg13_hv_pmos w=0.5u l=50u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMPU1
XMSN1 S VBN VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; two 0.5 uA units of VBN
XMSN2 S VBN VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMSN1

* injector
* The cascode gate is pulled down too, so the cascodes conduct before their bias diode
* carries current.
XMIN G1 S VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; a few uA, pulls G1 down
XMIC VC S VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; same, opens the cascodes

* op-amp kicks
* Each gate line is a diode to VDD that sits off until its op-amp drives current into it, so
* both op-amps are pushed towards on while S is high. Without the kicks the loops crawl up from
* a starved bias and settle near 50 us.
XMK1 DY1 S1 VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; charges op-amp 1's DY, so XMS pulls G1 down
XMK2 DRV2 S1 VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; charges op-amp 2's DRV, so XMG pulls G2 down

* ready, three inverters so READY is high when S is low
XMI1P S1 S VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; strong pull-up against the weak pull-down
XMI1N S1 S VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; weak pull-down, trips low
XMI2P S2 S1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic size
XMI2N S2 S1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic size
XMI3P READY S2 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the control input and wire
XMI3N READY S2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the control input and wire
.ends wt_startup
