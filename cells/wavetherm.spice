* wavetherm top level
* Benches include the nine leaf blocks before this file. The C entries are estimated wire
* loads of the nets that run between blocks, not devices. The core's nets A, B and R2T have
* none, because the drawn core's extraction carries their wiring. The wiring inside the drawn
* mirror and op-amps is in their extractions, so the estimates on G1, G2, VC and VBP stand
* for the runs between blocks alone.

* Bias core with both op-amp loops. Each loop is closed one level up by giving its two
* ports the same net (G1O with G1, G2O with G2), so a loop bench can open it with a probe.
.subckt wt_bias VDD VSS G1O G1 G2O G2 IP IV ICMP READY
XCORE VSS A B R2T T1 D1X D1Y T2 D2X D2Y wt_core
XOP1 VDD VSS VBP T1 D1X D1Y G1O wt_opamp_ptat ; crosses near 40 kHz
XOP2 VDD VSS VBP T2 D2Y D2X G2O DRV2 wt_opamp_vbe ; inputs crossed, because its output stage inverts; crosses near 95 kHz
XMIR VDD VSS G1 G2 VC VBN VBP A B IP IV R2T ICMP wt_mirror
XSU VDD VSS G1 VC VBN READY D1Y DRV2 wt_startup

* wire estimates
* The gate lines and VBP are set from VDD and run beside it, so their wire capacitance is to VDD.
CWG1 G1 VDD 50f
CWG2 G2 VDD 30f
CWVC VC VSS 50f
CWVBP VBP VDD 40f
.ends wt_bias

.subckt wavetherm VDD VSS VDDD VTH DOUT READY
XBIAS VDD VSS G1 G1 G2 G2 IP IV ICMP CORE_READY wt_bias

* oscillator
XSTEER VDD VSS IP IV PH PHB RAMP DUMP wt_steer
XRAMP VSS RAMP RST wt_ramp
XCMP VDD VSS RAMP VTH ICMP CMP wt_comparator
XCTL VDD VSS VDDD CMP CORE_READY RST PH PHB DOUT READY wt_control

* wire estimates
CWIP IP VSS 30f
CWIV IV VSS 30f
CWICMP ICMP VSS 20f
CWRAMP RAMP VSS 40f
CWVTH VTH VSS 30f
CWCMP CMP VSS 20f
CWRST RST VSS 20f
CWPH PH VSS 20f
CWPHB PHB VSS 20f
CWREADY CORE_READY VSS 20f
CWDOUT DOUT VSS 50f
CWREADYOUT READY VSS 50f
.ends wavetherm
