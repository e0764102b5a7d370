* wavetherm supply current over one period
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

VDD VDD 0 PWL(0 0 2u {vdd})
VDDD VDDD 0 {vddd}
VTHS VTHS 0 PWL(0 0 2u 0 3u 1.0)
RTH VTHS VTH 10k
XDUT VDD 0 VDDD VTH DOUT READY wavetherm
CSYNC DOUT 0 10f
CREADY READY 0 10f
VHALF HALF 0 {vddd/2}

.control
save v(dout) v(half) i(vdd) i(vddd)
tran 10n 100u 0 20n
let half = v(half)[0]
meas tran t_first when v(dout)=$&half rise=1 td=60u
meas tran t_second when v(dout)=$&half rise=2 td=60u
meas tran i_analog avg i(vdd) from=$&t_first to=$&t_second
meas tran i_logic avg i(vddd) from=$&t_first to=$&t_second
let period_us = (t_second - t_first)*1e6
let idd_ua = -(i_analog + i_logic)*1e6
print period_us idd_ua
.endc
.end
