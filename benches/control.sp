wt_control reset hold, toggle and DOUT timing
.include $ROOT/cells/wt_control.spice

* apply the supplies
Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}

* raise READY at 2 us
Vready ready_source 0 PWL(0 0 2u 0 2.002u {vdd})
Rready ready_source ready 1k

* hold CMP high until 2.5 us, then pulse it every 5 us (30 ns, 30 ns, 3 ns, 30 ns, 2 us, 30 ns)
Vcmp cmp_source 0 PWL(0 {vdd} 2.5u {vdd} 2.502u 0
+ 5u 0 5.002u {vdd} 5.032u {vdd} 5.034u 0
+ 10u 0 10.002u {vdd} 10.032u {vdd} 10.034u 0
+ 15u 0 15.002u {vdd} 15.003u {vdd} 15.005u 0
+ 20u 0 20.002u {vdd} 20.032u {vdd} 20.034u 0
+ 25u 0 25.002u {vdd} 27u {vdd} 27.002u 0
+ 32u 0 32.002u {vdd} 32.032u {vdd} 32.034u 0)
Rcmp cmp_source cmp 1k

XDUT vdd 0 vddd cmp ready rst ph phb dout ready_out wt_control

* load RST with the reset switch and 20 fF of wire
XMswitch 0 rst 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCrst rst 0 cap_cmim w=3.6u l=3.6u

* load each phase with two steering switches and 20 fF of wire
* Source and drain sit at VDD, which gives the switches their largest gate charge.
XMsteer1 vdd ph vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsteer2 vdd ph vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCph ph 0 cap_cmim w=3.6u l=3.6u
XMsteer3 vdd phb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsteer4 vdd phb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCphb phb 0 cap_cmim w=3.6u l=3.6u

* load DOUT with wire (50 fF) and the synchroniser input (10 fF)
XCdout_wire dout 0 cap_cmim w=5.7u l=5.7u
XCdout_flop dout 0 cap_cmim w=2.5u l=2.5u

* load READY_OUT like DOUT
XCready_wire ready_out 0 cap_cmim w=5.7u l=5.7u
XCready_flop ready_out 0 cap_cmim w=2.5u l=2.5u

.control
* Keep the step at 1 ns or less. With 5 ns steps ngspice once flipped the flop within a single
* step while none of its inputs moved.
save v(vdd) v(vddd) v(cmp) v(ready) v(rst) v(ph) v(phb) v(dout) v(ready_out) i(Vvdd) i(Vvddd)
tran 0.05n 36u 0 1n

* set thresholds from the supplies
let supply = v(vdd)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let halfd = v(vddd)[0]/2
let missing = 1e99

* check the stuck case before and after READY rises
echo "checking the stuck case"
let rst_stuck_min = missing
meas tran rst_stuck_min min v(rst) from=0.05u to=2.5u
let ph_stuck_max = missing
meas tran ph_stuck_max max v(ph) from=0.05u to=4.9u
let dout_stuck_max = missing
meas tran dout_stuck_max max v(dout) from=0.05u to=4.9u

* measure the hold from CMP falling to RST falling
echo "measuring the reset hold"
let hold_start = missing
meas tran hold_start trig v(cmp) val=$&half fall=1 td=2.4u targ v(rst) val=$&half fall=1 td=2.4u
let hold_1 = missing
meas tran hold_1 trig v(cmp) val=$&half fall=1 td=4.9u targ v(rst) val=$&half fall=1 td=4.9u
let hold_2 = missing
meas tran hold_2 trig v(cmp) val=$&half fall=1 td=9.9u targ v(rst) val=$&half fall=1 td=9.9u
let hold_short = missing
meas tran hold_short trig v(cmp) val=$&half fall=1 td=14.9u targ v(rst) val=$&half fall=1 td=14.9u
let hold_4 = missing
meas tran hold_4 trig v(cmp) val=$&half fall=1 td=19.9u targ v(rst) val=$&half fall=1 td=19.9u
let hold_long = missing
meas tran hold_long trig v(cmp) val=$&half fall=1 td=26.5u targ v(rst) val=$&half fall=1 td=26.5u
let hold_6 = missing
meas tran hold_6 trig v(cmp) val=$&half fall=1 td=31.9u targ v(rst) val=$&half fall=1 td=31.9u
let rst_delay = missing
meas tran rst_delay trig v(cmp) val=$&half rise=1 td=4.9u targ v(rst) val=$&half rise=1 td=4.9u
let rst_long_min = missing
meas tran rst_long_min min v(rst) from=25.01u to=27u

* measure DOUT delays from RST rising (rise at pulses 1 and 3, fall at pulses 2 and 4)
echo "measuring DOUT delays"
let dout_rise_1 = missing
meas tran dout_rise_1 trig v(rst) val=$&half rise=1 td=4.9u targ v(dout) val=$&halfd rise=1 td=4.9u
let dout_fall_2 = missing
meas tran dout_fall_2 trig v(rst) val=$&half rise=1 td=9.9u targ v(dout) val=$&halfd fall=1 td=9.9u
let dout_rise_3 = missing
meas tran dout_rise_3 trig v(rst) val=$&half rise=1 td=14.9u targ v(dout) val=$&halfd rise=1 td=14.9u
let dout_fall_4 = missing
meas tran dout_fall_4 trig v(rst) val=$&half rise=1 td=19.9u targ v(dout) val=$&halfd fall=1 td=19.9u

* measure the phase crossing and the overlap below VDD/2
echo "measuring the phase overlap"
let cross_rise = missing
meas tran cross_rise find v(ph) when v(ph)=v(phb) cross=1 td=4.9u
let cross_fall = missing
meas tran cross_fall find v(ph) when v(ph)=v(phb) cross=1 td=9.9u
let overlap_rise = missing
meas tran overlap_rise trig v(phb) val=$&half fall=1 td=4.9u targ v(ph) val=$&half rise=1 td=4.9u
let overlap_fall = missing
meas tran overlap_fall trig v(ph) val=$&half fall=1 td=9.9u targ v(phb) val=$&half rise=1 td=9.9u

* sample the phase after each pulse
let ph_1 = missing
meas tran ph_1 find v(ph) at=5.5u
let ph_2 = missing
meas tran ph_2 find v(ph) at=10.5u
let ph_3 = missing
meas tran ph_3 find v(ph) at=15.5u
let ph_4 = missing
meas tran ph_4 find v(ph) at=20.5u
let ph_5 = missing
meas tran ph_5 find v(ph) at=27.5u
let ph_6 = missing
meas tran ph_6 find v(ph) at=35u

* sample DOUT in each phase
let dout_high = missing
meas tran dout_high find v(dout) at=7u
let dout_low = missing
meas tran dout_low find v(dout) at=12u

* check READY_OUT before and after READY rises
echo "measuring READY_OUT"
let ready_out_before = missing
meas tran ready_out_before max v(ready_out) from=0.05u to=1.9u
let ready_out_after = missing
meas tran ready_out_after min v(ready_out) from=3u to=36u
let ready_out_delay = missing
meas tran ready_out_delay trig v(ready) val=$&half rise=1 targ v(ready_out) val=$&halfd rise=1

* average the supply current over one 5 us interval with one reset
echo "measuring supply current"
let idd_average = missing
meas tran idd_average avg i(Vvdd) from=7.5u to=12.5u
let iddd_average = missing
meas tran iddd_average avg i(Vvddd) from=7.5u to=12.5u
let idd_quiet = missing
meas tran idd_quiet avg i(Vvdd) from=6u to=9.5u

* count PH transitions over every time point
let ph_high = v(ph) gt half
let points = length(ph_high)
let ph_change = ph_high[1,points-1] - ph_high[0,points-2]
let toggles = mean(abs(ph_change))*length(ph_change)
let toggles_expected = 6

* count failed measures
let failed = (rst_stuck_min ge missing) + (ph_stuck_max ge missing) + (dout_stuck_max ge missing)
let failed = failed + (hold_start ge missing) + (hold_1 ge missing) + (hold_2 ge missing) + (hold_short ge missing)
let failed = failed + (rst_delay ge missing) + (hold_4 ge missing) + (hold_long ge missing) + (hold_6 ge missing) + (rst_long_min ge missing)
let failed = failed + (dout_rise_1 ge missing) + (dout_fall_2 ge missing) + (dout_rise_3 ge missing) + (dout_fall_4 ge missing)
let failed = failed + (cross_rise ge missing) + (cross_fall ge missing) + (overlap_rise ge missing) + (overlap_fall ge missing)
let failed = failed + (ph_1 ge missing) + (ph_2 ge missing) + (ph_3 ge missing) + (ph_4 ge missing) + (ph_5 ge missing) + (ph_6 ge missing)
let failed = failed + (idd_average ge missing) + (iddd_average ge missing) + (idd_quiet ge missing)
let failed = failed + (dout_high ge missing) + (dout_low ge missing)
let failed = failed + (ready_out_before ge missing) + (ready_out_after ge missing) + (ready_out_delay ge missing)

* derive the figures
compose holds values $&hold_start $&hold_1 $&hold_2 $&hold_short $&hold_4 $&hold_long $&hold_6
let hold_ns = 1e9*vecmin(holds)
let hold_max_ns = 1e9*vecmax(holds)
let hold_short_ns = 1e9*hold_short
let rst_delay_ns = 1e9*rst_delay
let dout_rise_ns = 1e9*dout_rise_1
let dout_fall_ns = 1e9*dout_fall_2
let skew_a = dout_rise_1 - dout_fall_2
let skew_b = dout_rise_3 - dout_fall_4
compose skews values $&skew_a $&skew_b
let skew_failed = (dout_rise_1 ge missing) + (dout_fall_2 ge missing) + (dout_rise_3 ge missing) + (dout_fall_4 ge missing)
let dout_skew_ns = 1e9*vecmax(abs(skews)) + missing*skew_failed
compose crossings values $&cross_rise $&cross_fall
let cross_v = vecmax(crossings)
compose overlaps values $&overlap_rise $&overlap_fall
let overlap_ns = 1e9*vecmin(overlaps)
let stuck_rst_ok = (rst_stuck_min gt high) * (rst_stuck_min lt missing) * (ph_stuck_max lt low) * (dout_stuck_max lt 0.1*halfd)
let long_rst_ok = (rst_long_min gt high) * (rst_long_min lt missing)
let sequence_ok = (ph_1 gt high) * (ph_2 lt low) * (ph_3 gt high) * (ph_4 lt low) * (ph_5 gt high) * (ph_6 lt low)
let dout_levels_ok = (dout_high gt 0.95*v(vddd)[0]) * (dout_high lt missing) * (dout_low lt 0.05*v(vddd)[0])
let ready_out_ok = (ready_out_before lt 0.1*v(vddd)[0]) * (ready_out_after gt 0.9*v(vddd)[0]) * (ready_out_after lt missing)
let ready_out_ns = 1e9*ready_out_delay
let idd_ua = -1e6*idd_average
let iddd_ua = -1e6*iddd_average
let idd_quiet_ua = -1e6*idd_quiet

* print the figures
echo "hold_ns = $&hold_ns"
echo "hold_max_ns = $&hold_max_ns"
echo "hold_short_ns = $&hold_short_ns"
echo "rst_delay_ns = $&rst_delay_ns"
echo "toggles = $&toggles"
echo "toggles_expected = $&toggles_expected"
echo "sequence_ok = $&sequence_ok"
echo "dout_rise_ns = $&dout_rise_ns"
echo "dout_fall_ns = $&dout_fall_ns"
echo "dout_skew_ns = $&dout_skew_ns"
echo "cross_v = $&cross_v"
echo "overlap_ns = $&overlap_ns"
echo "stuck_rst_ok = $&stuck_rst_ok"
echo "long_rst_ok = $&long_rst_ok"
echo "dout_high_v = $&dout_high"
echo "dout_levels_ok = $&dout_levels_ok"
echo "ready_out_ok = $&ready_out_ok"
echo "ready_out_ns = $&ready_out_ns"
echo "ready_out_high_v = $&ready_out_after"
echo "idd_ua = $&idd_ua"
echo "iddd_ua = $&iddd_ua"
echo "idd_quiet_ua = $&idd_quiet_ua"
echo "failed_measures = $&failed"
.endc

.end
