* wavetherm noise of the charging currents and the comparator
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

.param vth=1.0
VDD VDD 0 {vdd}

* bias core with both steered outputs held at half the threshold
* The H elements are noiseless and turn each output current into 1 V/A.
XBIAS VDD 0 G1 G1 G2 G2 IP IV ICMP READY wt_bias
VHALF HALF 0 DC {vth/2} AC 1
VP IP HALF 0
VV IV HALF 0
HP NOISE_PTAT 0 VP 1
HV NOISE_VBE 0 VV 1

* comparator at its trip point, biased from ICMP
* A servo moves the threshold until CMP sits at 0.2 V, where the ramp crosses the threshold
* with the hold switch still off. At half the supply the hold makes the comparator bistable,
* and the servo cannot settle in the operating point's transient fallback. The servo stays
* in the AC and noise runs, closed up to a few MHz. The post script removes it from the
* measured gain with the gain and time constant written to operating.txt. The input-referred
* noise needs no correction, because the servo is noiseless and drives the other input.
VRAMP RAMP 0 DC {vth} AC 1
XCMP VDD 0 RAMP VTH ICMP CMP wt_comparator
CCMP CMP 0 20f
VREF REF 0 {vth}
VTARGET TARGET 0 0.2
ESERVO SERVO REF CMP TARGET 0.02
RSERVO SERVO VTHS 100k noisy=0
CSERVO VTHS 0 200p
RTH VTHS VTH 10k

.control
* Run the operating point's transient fallback for 200 us, because its default 10 us leaves
* the bias loops unsettled.
optran 1 1 1 100n 200u 0
set wr_singlescale
op

* stop on an operating point whose loops are not regulated
let ptat_a = i(vp)
let vbe_a = i(vv)
let threshold_v = v(vth)
let servo_gain = @eservo[gain]
let servo_tau = @rservo[resistance] * @cservo[capacitance]
let ip_ua = 1e6 * ptat_a
let iv_ua = 1e6 * vbe_a
let trip_offset_uv = 1e6 * (v(vth) - v(ramp))
let cmp_v = v(cmp)
print ip_ua iv_ua trip_offset_uv cmp_v
if abs(v(xbias.a) - v(xbias.b)) > 1e-3 | v(ready) < 0.5 * v(vdd) | ip_ua < 0.1 | iv_ua < 0.1
  echo "Error: noise bench bias loops not regulated"
  quit 1
end
if abs(v(cmp) - v(target)) > 0.1
  echo "Error: noise bench comparator not at its trip point"
  quit 1
end
wrdata operating.txt ptat_a vbe_a threshold_v servo_gain servo_tau

* spectra of each current
noise v(noise_ptat) vhalf dec 20 1 1e9
setplot noise1
wrdata ptat_noise.txt onoise_spectrum
noise v(noise_vbe) vhalf dec 20 1 1e9
setplot noise3
wrdata vbe_noise.txt onoise_spectrum

* comparator gain with the servo closed, and its noise
ac dec 20 1 1e9
wrdata comparator_gain.txt v(cmp)
noise v(cmp) vramp dec 20 1 1e9
setplot noise5
wrdata comparator_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
