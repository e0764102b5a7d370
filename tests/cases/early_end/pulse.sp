* DOUT as a pulse of 0.4 duty cycle and 12 us period, rising at 1 us, with the sensor's supplies
VDOUT DOUT 0 PULSE(0 1.2 1u 1n 1n 4.8u 12u)
VDD VDD 0 3.3
RDD VDD 0 50k
VDDD VDDD 0 1.2
RDDD VDDD 0 1meg
VREADY READY 0 1.2
