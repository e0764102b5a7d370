wt_comparator delay and supply current
.include $ROOT/cells/wt_core.spice
.include $ROOT/cells/wt_opamp.spice
.include $ROOT/cells/wt_mirror.spice
.include $ROOT/cells/wt_startup.spice
.include $ROOT/cells/wt_comparator.spice
.include $ROOT/cells/wavetherm.spice

* Supplies
* The comparator has its own supply branch so that its current is measured apart from the bias.
Vdd vdd 0 {vdd}
Vcomparator vdd_comparator vdd 0
Vmid mid 0 {vdd/2}

* Bias from the sensor's own bias block
* Both loops are closed and the steered copies sit at mid-ramp, so ICMP is what the comparator gets in the sensor.
Xbias vdd 0 g1 g1 g2 g2 ip iv icmp ready wt_bias
Vicmp ibias icmp 0
Vptat ip 0 0.55
Vvbe iv 0 0.55

* Threshold from a high-impedance reference
Vth threshold 0 1.0
Rth threshold inn 10k

* Ramp through the reset switch resistance
* It rises at 0.05 V/us, is reset in 5 ns at 1.1 V, then rises at 0.3 V/us and is reset again.
Vramp ramp 0 pwl(0 0 1u 0 23u 1.1 23.005u 0 24u 0 27.666667u 1.1 27.671667u 0 28.5u 0)
Rreset ramp inp 100

Xcomparator vdd_comparator 0 inp inn ibias out wt_comparator

* Load with the next stage input and its wire
XMnext_n next out 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnext_p next out vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwire out 0 20f

* Solve with KLU, because SPARSE loses the operating point of the bias loops on the extracted core
.option klu

.control
* Run the operating point's transient fallback for 200 us, because its default 10 us leaves
* the bias loops unsettled.
optran 1 1 1 100n 200u 0
save v(inp) v(inn) v(out) v(mid) vcomparator#branch vicmp#branch
echo "comparator: transient over both ramps"
tran 1n 28.5u 0 1n

* Preset every result, since a failed measure keeps the old value
let t_in_rise_slow = -1
let t_out_rise_slow = -1
let t_in_fall_slow = -1
let t_out_fall_slow = -1
let t_in_rise_fast = -1
let t_out_rise_fast = -1
let t_in_fall_fast = -1
let t_out_fall_fast = -1
let i_idle = 1
let v_out_idle = -10
let i_bias = 1

* Find the crossings of each ramp and its reset
* Every delay runs from INP crossing INN to OUT crossing half the supply.
meas tran t_in_rise_slow when v(inp)=v(inn) rise=1 td=1u > /dev/null
meas tran t_out_rise_slow when v(out)=v(mid) rise=1 td=1u > /dev/null
meas tran t_in_fall_slow when v(inp)=v(inn) fall=1 td=22.9u > /dev/null
meas tran t_out_fall_slow when v(out)=v(mid) fall=1 td=22.9u > /dev/null
meas tran t_in_rise_fast when v(inp)=v(inn) rise=1 td=23.5u > /dev/null
meas tran t_out_rise_fast when v(out)=v(mid) rise=1 td=23.5u > /dev/null
meas tran t_in_fall_fast when v(inp)=v(inn) fall=1 td=27.6u > /dev/null
meas tran t_out_fall_fast when v(out)=v(mid) fall=1 td=27.6u > /dev/null

* Average the supply current while the slow ramp is low
meas tran i_idle avg i(vcomparator) from=5u to=15u > /dev/null
meas tran v_out_idle max v(out) from=5u to=15u > /dev/null
meas tran i_bias avg i(vicmp) from=5u to=15u > /dev/null

* Report every measure that did not run
let failures = 0
foreach name t_in_rise_slow t_out_rise_slow t_in_fall_slow t_out_fall_slow t_in_rise_fast t_out_rise_fast t_in_fall_fast t_out_fall_fast
  if $name lt 0
    echo "failed: $name"
    let failures = failures + 1
  end
end
if i_idle gt 0
  echo "failed: i_idle"
  let failures = failures + 1
end
if i_bias gt 0
  echo "failed: i_bias"
  let failures = failures + 1
else
  let icmp_ua = -i_bias * 1e6
  print icmp_ua
end
if v_out_idle lt -5
  echo "failed: v_out_idle"
  let failures = failures + 1
end

* Count the output edges
* Exactly two rising and two falling edges are expected, any more is chatter.
let high = v(out) gt v(mid)
let last = length(high) - 1
let before = length(high) - 2
let step = high[1,$&last] - high[0,$&before]
let edges_up = mean(step gt 0) * length(step)
let edges_down = mean(step lt 0) * length(step)
echo "comparator: OUT rises $&edges_up times and falls $&edges_down times"
if abs(edges_up - 2) gt 0.5
  echo "failed: edges_up"
  let failures = failures + 1
end
if abs(edges_down - 2) gt 0.5
  echo "failed: edges_down"
  let failures = failures + 1
end

* Print the delays whose crossings were found
let ok_rise_slow = (t_in_rise_slow gt 0) * (t_out_rise_slow gt 0)
let ok_fall_slow = (t_in_fall_slow gt 0) * (t_out_fall_slow gt 0)
let ok_rise_fast = (t_in_rise_fast gt 0) * (t_out_rise_fast gt 0)
let ok_fall_fast = (t_in_fall_fast gt 0) * (t_out_fall_fast gt 0)
if ok_rise_slow gt 0
  let delay_rise_slow_ns = (t_out_rise_slow - t_in_rise_slow) * 1e9
  print delay_rise_slow_ns
end
if ok_rise_fast gt 0
  let delay_rise_fast_ns = (t_out_rise_fast - t_in_rise_fast) * 1e9
  print delay_rise_fast_ns
end
if ok_fall_slow gt 0
  let delay_fall_slow_ns = (t_out_fall_slow - t_in_fall_slow) * 1e9
  print delay_fall_slow_ns
end
if ok_fall_fast gt 0
  let delay_fall_fast_ns = (t_out_fall_fast - t_in_fall_fast) * 1e9
  print delay_fall_fast_ns
end

* Add the slower rise to the slower fall
if ok_rise_slow * ok_rise_fast * ok_fall_slow * ok_fall_fast gt 0
  let rise_worst = delay_rise_slow_ns
  if delay_rise_fast_ns gt rise_worst
    let rise_worst = delay_rise_fast_ns
  end
  let fall_worst = delay_fall_slow_ns
  if delay_fall_fast_ns gt fall_worst
    let fall_worst = delay_fall_fast_ns
  end
  let dead_ns = rise_worst + fall_worst
  print dead_ns
end

* Print the idle current if OUT stayed low in the window
if (i_idle lt 0) * (v_out_idle gt -5) gt 0
  if v_out_idle lt v(mid)[0]
    let idd_ua = -i_idle * 1e6
    print idd_ua
  else
    echo "failed: v_out_idle, OUT was not low in the idle window"
    let failures = failures + 1
  end
end

if failures gt 0
  echo "Error: comparator bench had $&failures failed checks"
  quit 1
end
echo "comparator: all checks passed"
.endc
.end
