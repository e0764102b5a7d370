* wavetherm capacitance from VDD to RAMP, I_P and I_V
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

.param vth=1.0 ph=0
VDD VDD 0 DC {vdd} AC 1
VDDD VDDD 0 {vddd}
VTH VTH 0 {vth}
XDUT VDD 0 VDDD VTH DOUT READY wavetherm
CSYNC DOUT 0 10f
CREADY READY 0 10f

* hold the ramp halfway to the threshold and the phase lines at their levels
* A top-level node named by its path inside XDUT is that node. A phase line that is high follows
* VDD, as its PMOS pull-up in wt_control holds it, so its source carries VDD's AC as well.
VRAMP xdut.ramp 0 DC {vth/2}
VPH xdut.ph 0 DC {ph*vdd} AC {ph}
VPHB xdut.phb 0 DC {(1-ph)*vdd} AC {1-ph}

* hold I_P and I_V at their operating points
* Each source hangs off an open resistor for the operating point, and the control section then
* sets it to the node's voltage and closes the resistor.
RIP xdut.ip IP_HOLD 1e15
VIP IP_HOLD 0 DC 0
RIV xdut.iv IV_HOLD 1e15
VIV IV_HOLD 0 DC 0

.control
* Run the operating point's transient fallback for 200 us, because its default 10 us leaves
* the bias loops unsettled.
optran 1 1 1 100n 200u 0
set wr_singlescale

foreach phase 0 1
  alterparam ph = $phase
  reset
  alter rip = 1e15
  alter riv = 1e15
  op

  * stop on an operating point whose loops are not regulated
  if abs(v(xdut.xbias.a) - v(xdut.xbias.b)) > 1e-3 | v(xdut.core_ready) < 0.5 * v(vdd)
    echo "Error: coupling bench bias loops not regulated"
    quit 1
  end
  let ip_v = v(xdut.ip)
  let iv_v = v(xdut.iv)
  print ip_v iv_v
  alter vip dc = ip_v
  alter viv dc = iv_v
  alter rip = 1m
  alter riv = 1m

  * check that the held nodes take no current at their operating points
  op
  if abs(i(vip)) > 1e-10 | abs(i(viv)) > 1e-10 | abs(v(xdut.xbias.a) - v(xdut.xbias.b)) > 1e-3
    echo "Error: coupling bench holding sources moved the operating point"
    quit 1
  end

  * current of each holding source for 1 V on VDD
  * The loops cross near 50 and 240 kHz and the B node's pole sits near 0.5 MHz, so at 10 MHz the
  * gate lines no longer follow VDD, and the comparator's 41 MHz bandwidth is still above it.
  ac lin 1 10meg 10meg
  wrdata coupling_ph{$phase}.txt i(vramp) i(vip) i(viv)
end
.endc
.end
