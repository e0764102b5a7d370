* PTAT core loop, opened at op-amp 1's output
.include $ROOT/cells/wt_core.spice
.include $ROOT/cells/wt_opamp_ptat.spice
.include $ROOT/cells/wt_opamp_vbe.spice
.include $ROOT/cells/wt_mirror.spice
.include $ROOT/cells/wt_startup.spice
.include $ROOT/cells/wt_steer.spice
.include $ROOT/cells/wt_ramp.spice
.include $ROOT/cells/wt_comparator.spice
.include $ROOT/cells/wt_control.spice
.include $ROOT/cells/wavetherm.spice

* supplies and threshold
VDD VDD 0 {vdd}
VTHS VTHS 0 1.0
RTH VTHS VTH 10k

* loop under test with its real loads, phase held in the PTAT half, ramp in reset
.param vinj=1 iinj=0
XBIAS VDD 0 G1O G1 G2 G2 IP IV ICMP READY wt_bias
VPR G1O G1 DC 0 AC {vinj}
IPR 0 G1 DC 0 AC {iinj}
VPH PH 0 0
VPHB PHB 0 {vdd}
VRST RST 0 {vdd}
XSTEER VDD 0 IP IV PH PHB RAMP DUMP wt_steer
XRAMP 0 RAMP RST wt_ramp
XCMP VDD 0 RAMP VTH ICMP CMP wt_comparator
CCMP CMP 0 20f

* Solve with KLU, because SPARSE loses the operating point of the bias loops on the extracted core
.option klu

.control
* Run the operating point's transient fallback for 200 us, because its default 10 us leaves
* the bias loops unsettled.
optran 1 1 1 100n 200u 0
op
print v(xbias.a) v(xbias.b) v(G1) v(ready)
ac dec 20 10 1e9
wrdata voltage.txt i(vpr) v(G1)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 10 1e9
wrdata current.txt i(vpr) v(G1)
.endc
.end
