* Tian probe on a two-pole loop of known margin
* The driver's 1 kOhm into the 1 kOhm load halves a gain of 1000, so the loop gain is 500
* with poles at 1 kHz and 1 MHz: crossover near 455 kHz, phase margin near 65.5 deg.
.param vinj=1 iinj=0
VPR X Y DC 0 AC {vinj}
IPR 0 Y DC 0 AC {iinj}
RL Y 0 1k
E1 M1 0 Y 0 1
R1 M1 N1 1k
C1 N1 0 {1/(2*3.14159265*1e3*1e3)}
E2 M2 0 N1 0 1
R2 M2 N2 1k
C2 N2 0 {1/(2*3.14159265*1e6*1e3)}
E3 M3 0 N2 0 -1000
RO M3 X 1k
.control
ac dec 50 10 1e9
wrdata voltage.txt i(vpr) v(y)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 50 10 1e9
wrdata current.txt i(vpr) v(y)
.endc
.end
