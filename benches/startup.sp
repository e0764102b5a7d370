* wavetherm start-up from a 10 us supply ramp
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

* analog supply ramps from 0 V in 10 us, logic supply already up
VDD VDD 0 PWL(0 0 10u {vdd})
VDDD VDDD 0 {vddd}
VTHS VTHS 0 1.0
RTH VTHS VTH 10k
XDUT VDD 0 VDDD VTH DOUT READY wavetherm
CSYNC DOUT 0 10f
CREADY READY 0 10f

.control
set wr_singlescale
save v(dout) v(vdd) v(xdut.ramp)
tran 10n 200u 0 20n
wrdata startup.txt v(dout)
* supply and ramp for the datasheet's plot
wrdata waveforms.txt v(vdd) v(xdut.ramp) v(dout)
.endc
.end
