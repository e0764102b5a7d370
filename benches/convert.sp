* wavetherm conversion: the sensor with its counter
.include $ROOT/cells/wt_core.spice
.include $ROOT/cells/wt_opamp.spice
.include $ROOT/cells/wt_mirror.spice
.include $ROOT/cells/wt_startup.spice
.include $ROOT/cells/wt_steer.spice
.include $ROOT/cells/wt_ramp.spice
.include $ROOT/cells/wt_comparator.spice
.include $ROOT/cells/wt_control.spice
.include $ROOT/cells/wavetherm.spice

* sensor with an on-chip threshold behind 10 kOhm
* The threshold comes up after the run starts, so the operating point holds the ramp in reset.
VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
VTHS VTHS 0 PWL(0 0 0.2u 0 1.2u 1.0)
RTH VTHS VTH 10k
XDUT VDD 0 VDDD VTH DOUT wavetherm
CSYNC DOUT 0 10f

* logic reset, released at 2 us
VRST RST_A 0 PWL(0 0 2u 0 2.002u {vddd})

* bridge DOUT and reset into the logic at half the logic supply
* Equal thresholds keep the bridge out of its unknown state.
.param half = {vddd/2}
ABRIDGE [DOUT RST_A] [DOUT_D RST_N] logic_in
.model logic_in adc_bridge in_low={half} in_high={half} rise_delay=1p fall_delay=1p

* 500 MHz system clock, digital only
VCTL CTL 0 0
ACLOCK CTL CLK clock_500m
.model clock_500m d_osc cntl_array=[-1 1] freq_array=[500e6 500e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p

* counter, two periods per conversion, about 12,000 counts
ACOUNTER [DOUT_D RST_N CLK] [ERR VALID MU15 MU14 MU13 MU12 MU11 MU10 MU9 MU8
+ MU7 MU6 MU5 MU4 MU3 MU2 MU1 MU0] counter
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wt_convert_cosim.vvp"]
+ delay=1p queue_size=1024

* read the outputs back as voltages
AREAD [ERR VALID MU15 MU14 MU13 MU12 MU11 MU10 MU9 MU8 MU7 MU6 MU5 MU4 MU3 MU2 MU1 MU0]
+ [ERR_A VALID_A M15 M14 M13 M12 M11 M10 M9 M8 M7 M6 M5 M4 M3 M2 M1 M0] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1p t_fall=1p
BMU MU_A 0 V=(v(M15)*32768 + v(M14)*16384 + v(M13)*8192 + v(M12)*4096 + v(M11)*2048 + v(M10)*1024
+ + v(M9)*512 + v(M8)*256 + v(M7)*128 + v(M6)*64 + v(M5)*32 + v(M4)*16 + v(M3)*8 + v(M2)*4 + v(M1)*2 + v(M0))/65536

.control
set wr_singlescale
save v(dout) v(mu_a) v(valid_a) v(err_a)
tran 10n 64u 0 20n
wrdata convert.txt v(dout) v(mu_a) v(valid_a) v(err_a)
.endc
.end
