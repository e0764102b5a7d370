wt_convert in d_cosim: counter mu against the edge-time duty cycle

* Run from a folder that holds build/cosim/wt_convert_cosim.vvp, because
* d_cosim opens the sim_args path relative to the working directory.

.param vddd = 1.2
.param period = 12.3u
.param duty = 0.4
.param edge = 10n

* Sensor DOUT
* The high time at the 0.6 V threshold is pw plus half of each edge.
vdout dout_a 0 pulse(0 {vddd} 0 {edge} {edge} {duty*period - edge} {period})

* READY, high from 0.5 us
vready ready_a 0 pwl(0 0 0.5u 0 {0.5u + 100p} {vddd})

* Reset, released at 1 us while DOUT is high
vrst rst_a 0 pwl(0 0 1u 0 {1u + 100p} {vddd})

* Bridge DOUT, READY and reset into the logic
* Equal thresholds keep the bridge out of its unknown state, which the
* synchroniser would otherwise sample as x.
abridge [dout_a ready_a rst_a] [dout ready rst_n] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

* Clock at 500 MHz
vcontrol control 0 0
aclock control clk clock_500m
.model clock_500m d_osc cntl_array=[-1 1] freq_array=[500e6 500e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p

* Counter with the transistor-bench parameters of the wrapper
acounter [ready dout rst_n clk] [error valid mu15 mu14 mu13 mu12 mu11 mu10 mu9 mu8
+ mu7 mu6 mu5 mu4 mu3 mu2 mu1 mu0] counter
.model counter d_cosim simulation="ivlng" sim_args=["build/cosim/wt_convert_cosim.vvp"]
+ delay=1p queue_size=1024

* Read the outputs back as voltages
aread [error valid mu15 mu14 mu13 mu12 mu11 mu10 mu9 mu8 mu7 mu6 mu5 mu4 mu3 mu2 mu1 mu0]
+ [error_a valid_a m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f
+ t_rise=1p t_fall=1p
bmu mu_a 0 v = (v(m15)*32768 + v(m14)*16384 + v(m13)*8192 + v(m12)*4096
+ + v(m11)*2048 + v(m10)*1024 + v(m9)*512 + v(m8)*256 + v(m7)*128 + v(m6)*64
+ + v(m5)*32 + v(m4)*16 + v(m3)*8 + v(m2)*4 + v(m1)*2 + v(m0)) / 65536

.control
set num_threads=1
save dout_a valid_a error_a mu_a
tran 1n 90u

* Find the two valid pulses and read mu during each
meas tran t_valid_first when v(valid_a)=0.5 rise=1
meas tran t_valid_second when v(valid_a)=0.5 rise=2
let t_read_first = t_valid_first + 1n
let t_read_second = t_valid_second + 1n
meas tran mu_first find v(mu_a) at=$&t_read_first
meas tran mu_counter find v(mu_a) at=$&t_read_second
meas tran error_max max v(error_a) from=2u to=90u

* Take the duty cycle of DOUT from its edge times
* Reset ends in the first high phase, so the first conversion runs from the
* second rising edge to the fourth and is discarded. The two published ones
* run from the fourth to the sixth and from the sixth to the eighth, which
* is why the run lasts seven periods.
meas tran rise_4 when v(dout_a)=0.6 rise=4
meas tran fall_4 when v(dout_a)=0.6 fall=4
meas tran rise_5 when v(dout_a)=0.6 rise=5
meas tran fall_5 when v(dout_a)=0.6 fall=5
meas tran rise_6 when v(dout_a)=0.6 rise=6
meas tran fall_6 when v(dout_a)=0.6 fall=6
meas tran rise_7 when v(dout_a)=0.6 rise=7
meas tran fall_7 when v(dout_a)=0.6 fall=7
meas tran rise_8 when v(dout_a)=0.6 rise=8

let mu_expected_first = (fall_4 - rise_4 + fall_5 - rise_5) / (rise_6 - rise_4)
let mu_expected = (fall_6 - rise_6 + fall_7 - rise_7) / (rise_8 - rise_6)
let mu_difference_first = mu_first - mu_expected_first
let mu_difference = mu_counter - mu_expected

* Bound the quantisation
* Two high phases and the window can each be one clock count off.
let counts = (rise_8 - rise_6) * 500e6
let mu_limit = 3 / counts

echo
print t_valid_first t_valid_second rise_6 rise_8 error_max
print mu_first mu_expected_first mu_difference_first
print mu_counter mu_expected mu_difference mu_limit
.endc

.end
