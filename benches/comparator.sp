wt_comparator delay, switching swing and supply current at both ends of the threshold range
.include $ROOT/cells/wt_core.spice
.include $ROOT/cells/wt_opamp_ptat.spice
.include $ROOT/cells/wt_opamp_vbe.spice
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

* Timing of the two thresholds
* Each threshold gets a slow ramp at 0.05 V/us and a fast one at 0.3 V/us, both from 0 V to
* 0.1 V above it, each reset in 5 ns and preceded by 1 us at 0 V.
.param threshold_800=0.8 threshold_1100=1.1
.param begin_800=0
.param slow_start_800={begin_800 + 1u}
.param slow_top_800={slow_start_800 + (threshold_800 + 0.1)/0.05e6}
.param fast_start_800={slow_top_800 + 1.005u}
.param fast_top_800={fast_start_800 + (threshold_800 + 0.1)/0.3e6}
.param begin_1100={fast_top_800 + 1.005u}
.param slow_start_1100={begin_1100 + 1u}
.param slow_top_1100={slow_start_1100 + (threshold_1100 + 0.1)/0.05e6}
.param fast_start_1100={slow_top_1100 + 1.005u}
.param fast_top_1100={fast_start_1100 + (threshold_1100 + 0.1)/0.3e6}
.param stop={fast_top_1100 + 0.805u}
.csparam begin_800={begin_800} slow_start_800={slow_start_800} slow_top_800={slow_top_800}
.csparam fast_start_800={fast_start_800} fast_top_800={fast_top_800}
.csparam begin_1100={begin_1100} slow_start_1100={slow_start_1100} slow_top_1100={slow_top_1100}
.csparam fast_start_1100={fast_start_1100} fast_top_1100={fast_top_1100} stop={stop}

* Threshold from a high-impedance reference
Vth threshold 0 pwl(0 {threshold_800} {begin_1100} {threshold_800} {begin_1100 + 10n} {threshold_1100})
Rth threshold inn 10k

* Ramp through the reset switch resistance
Vramp ramp 0 pwl(0 0 {slow_start_800} 0 {slow_top_800} {threshold_800 + 0.1} {slow_top_800 + 5n} 0
+ {fast_start_800} 0 {fast_top_800} {threshold_800 + 0.1} {fast_top_800 + 5n} 0
+ {slow_start_1100} 0 {slow_top_1100} {threshold_1100 + 0.1} {slow_top_1100 + 5n} 0
+ {fast_start_1100} 0 {fast_top_1100} {threshold_1100 + 0.1} {fast_top_1100 + 5n} 0 {stop} 0)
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
echo "comparator: transient over both ramps at both thresholds"
tran 1n $&stop 0 1n

let failures = 0
let dead_ns = -1
let switching_mv = -1000

* Read the bias while the first slow ramp is below both thresholds
let i_bias = 1
let bias_end = slow_start_800 + 10u
meas tran i_bias avg i(vicmp) from=$&slow_start_800 to=$&bias_end > /dev/null
if i_bias gt 0
  echo "failed: i_bias"
  let failures = failures + 1
else
  let icmp_ua = -i_bias * 1e6
  print icmp_ua
end

let half_supply = v(mid)[0]
foreach threshold 800 1100
  echo "comparator: threshold $threshold mV"
  let begin = begin_{$threshold}
  let slow_start = slow_start_{$threshold}
  let slow_fall = slow_top_{$threshold} - 0.1u
  let fast_rise = fast_start_{$threshold} - 0.5u
  let fast_fall = fast_top_{$threshold} - 0.1u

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
  let i_mean = 1
  let t_onset = -1
  let v_inp_onset = -10
  let v_inn_onset = -10

  * Find the crossings of each ramp and its reset
  * Every delay runs from INP crossing INN to OUT crossing half the supply.
  meas tran t_in_rise_slow when v(inp)=v(inn) rise=1 td=$&slow_start > /dev/null
  meas tran t_out_rise_slow when v(out)=v(mid) rise=1 td=$&slow_start > /dev/null
  meas tran t_in_fall_slow when v(inp)=v(inn) fall=1 td=$&slow_fall > /dev/null
  meas tran t_out_fall_slow when v(out)=v(mid) fall=1 td=$&slow_fall > /dev/null
  meas tran t_in_rise_fast when v(inp)=v(inn) rise=1 td=$&fast_rise > /dev/null
  meas tran t_out_rise_fast when v(out)=v(mid) rise=1 td=$&fast_rise > /dev/null
  meas tran t_in_fall_fast when v(inp)=v(inn) fall=1 td=$&fast_fall > /dev/null
  meas tran t_out_fall_fast when v(out)=v(mid) fall=1 td=$&fast_fall > /dev/null

  * Take the idle current in the last half microsecond at 0 V before the slow ramp
  let idle_from = begin + 0.5u
  meas tran i_idle avg i(vcomparator) from=$&idle_from to=$&slow_start > /dev/null
  meas tran v_out_idle max v(out) from=$&idle_from to=$&slow_start > /dev/null

  * Average the current over the slow ramp up to its crossing, as in one charging phase
  if t_in_rise_slow gt 0
    meas tran i_mean avg i(vcomparator) from=$&slow_start to=$&t_in_rise_slow > /dev/null
  end

  * Find where the slow ramp draws 20 % more than the idle current
  * Below that input every stage is switched and the output mirrors are off.
  if i_idle lt 0
    let onset_level = 1.2 * i_idle
    meas tran t_onset when i(vcomparator)=$&onset_level fall=1 td=$&slow_start > /dev/null
  end
  if t_onset gt 0
    meas tran v_inp_onset find v(inp) at=$&t_onset > /dev/null
    meas tran v_inn_onset find v(inn) at=$&t_onset > /dev/null
  end

  * Report every measure that did not run
  foreach name t_in_rise_slow t_out_rise_slow t_in_fall_slow t_out_fall_slow t_in_rise_fast t_out_rise_fast t_in_fall_fast t_out_fall_fast t_onset
    if $name lt 0
      echo "failed: $name at $threshold mV"
      let failures = failures + 1
    end
  end
  foreach name i_idle i_mean
    if $name gt 0
      echo "failed: $name at $threshold mV"
      let failures = failures + 1
    end
  end
  foreach name v_out_idle v_inp_onset v_inn_onset
    if $name lt -5
      echo "failed: $name at $threshold mV"
      let failures = failures + 1
    end
  end
  if (v_out_idle gt -5) * (v_out_idle gt half_supply) gt 0
    echo "failed: v_out_idle at $threshold mV, OUT was not low before the slow ramp"
    let failures = failures + 1
  end

  * Print the delays whose crossings were found
  let ok_rise_slow = (t_in_rise_slow gt 0) * (t_out_rise_slow gt 0)
  let ok_fall_slow = (t_in_fall_slow gt 0) * (t_out_fall_slow gt 0)
  let ok_rise_fast = (t_in_rise_fast gt 0) * (t_out_rise_fast gt 0)
  let ok_fall_fast = (t_in_fall_fast gt 0) * (t_out_fall_fast gt 0)
  if ok_rise_slow gt 0
    let delay_rise_slow = (t_out_rise_slow - t_in_rise_slow) * 1e9
    echo "delay_rise_slow_vth{$threshold}_ns = $&delay_rise_slow"
  end
  if ok_rise_fast gt 0
    let delay_rise_fast = (t_out_rise_fast - t_in_rise_fast) * 1e9
    echo "delay_rise_fast_vth{$threshold}_ns = $&delay_rise_fast"
  end
  if ok_fall_slow gt 0
    let delay_fall_slow = (t_out_fall_slow - t_in_fall_slow) * 1e9
    echo "delay_fall_slow_vth{$threshold}_ns = $&delay_fall_slow"
  end
  if ok_fall_fast gt 0
    let delay_fall_fast = (t_out_fall_fast - t_in_fall_fast) * 1e9
    echo "delay_fall_fast_vth{$threshold}_ns = $&delay_fall_fast"
  end

  * Add the slower rise to the slower fall
  if ok_rise_slow * ok_rise_fast * ok_fall_slow * ok_fall_fast gt 0
    let rise_worst = delay_rise_slow
    if delay_rise_fast gt rise_worst
      let rise_worst = delay_rise_fast
    end
    let fall_worst = delay_fall_slow
    if delay_fall_fast gt fall_worst
      let fall_worst = delay_fall_fast
    end
    let dead = rise_worst + fall_worst
    echo "dead_vth{$threshold}_ns = $&dead"
    if dead gt dead_ns
      let dead_ns = dead
    end
  end

  * Print the currents and the switching swing
  if (i_idle lt 0) * (v_out_idle gt -5) gt 0
    let idle = -i_idle * 1e6
    echo "idle_vth{$threshold}_ua = $&idle"
  end
  if i_mean lt 0
    let average = -i_mean * 1e6
    echo "mean_vth{$threshold}_ua = $&average"
  end
  if (v_inp_onset gt -5) * (v_inn_onset gt -5) gt 0
    let swing = (v_inn_onset - v_inp_onset) * 1e3
    echo "swing_vth{$threshold}_mv = $&swing"
    if swing gt switching_mv
      let switching_mv = swing
    end
  end
end

* Count the output edges
* Exactly four rising and four falling edges are expected, any more is chatter.
let high = v(out) gt v(mid)
let last = length(high) - 1
let before = length(high) - 2
let step = high[1,$&last] - high[0,$&before]
let edges_up = mean(step gt 0) * length(step)
let edges_down = mean(step lt 0) * length(step)
echo "comparator: OUT rises $&edges_up times and falls $&edges_down times"
if abs(edges_up - 4) gt 0.5
  echo "failed: edges_up"
  let failures = failures + 1
end
if abs(edges_down - 4) gt 0.5
  echo "failed: edges_down"
  let failures = failures + 1
end

* Print the worse of the two thresholds once both were measured
if failures eq 0
  print dead_ns
  print switching_mv
end

if failures gt 0
  echo "Error: comparator bench had $&failures failed checks"
  quit 1
end
echo "comparator: all checks passed"
.endc
.end
