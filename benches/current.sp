* supply current trial
.include $ROOT/cells/wt_core.spice
.include cells/wt_opamp.spice
XCORE 0 A B R2T T1 D1X D1Y T2 D2X D2Y wt_core
VDD VDD 0 {vdd}
R1 VDD A 100k
.control
op
print v(a)
let idd_ua = -i(vdd)*1e6
print idd_ua
.endc
.end
