* wavetherm linearity from a DC sweep of the two steered currents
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

* bias core with both steered outputs held at mid-ramp
VDD VDD 0 {vdd}
VTHS VTHS 0 1.0
RTH VTHS VTH 10k
XBIAS VDD 0 G1 G1 G2 G2 IP IV ICMP READY wt_bias
VP IP 0 0.55
VV IV 0 0.55
XCMP VDD 0 RAMP VTH ICMP CMP wt_comparator
VRAMP RAMP 0 0
CCMP CMP 0 20f

* Solve with KLU, because SPARSE loses the operating point of the bias loops on the extracted core
.option klu

.control
* Run the operating point's transient fallback for 200 us, because its default 10 us leaves
* the bias loops unsettled.
optran 1 1 1 100n 200u 0
set wr_singlescale
* Step by a quarter degree and keep the 5 C points, because each point starts from the last one
* and lags it by a share of I_P that grows with the step.
* Sweep out from 27 C both ways, because the operating point with the comparator's resistor
* loads is not found from scratch at -40 C, and every point after the first starts from the last.
dc temp 27 -40 -0.25
wrdata linearity_cold.txt i(vp) i(vv)
dc temp 27 125 0.25
wrdata linearity_hot.txt i(vp) i(vv)
.endc
.end
