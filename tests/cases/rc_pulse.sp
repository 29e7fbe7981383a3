rc pulse written by ngspice wrdata
V1 a 0 pulse(0 0.7 100p 20p 20p 180p 400p)
R1 a b 1k
C1 b 0 50f
Vdd vdd 0 0.7
Rload vdd 0 700
.tran 10p 1n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata rc_pulse.txt v(a) v(b) vdd#branch
.endc
.end
