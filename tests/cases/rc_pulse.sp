RC pulse response for the measure tests
* Run with ngspice -b rc_pulse.sp from this folder to rewrite both wrdata files.

* pulse through an RC, tau = 200 ps
v1 in 0 pulse(0 1 0.1n 20p 20p 0.6n 1.2n)
r1 in out 1k
c1 out 0 200f

* fixed supply load, 100 uA
vdd vdd 0 0.7
r2 vdd 0 7k

.options method=trap
.control
set num_threads=1
tran 10p 2.5n 0 10p

* write both wrdata layouts
wrdata rc_pulse_pair.txt v(out) i(vdd)
set wr_singlescale
set wr_vecnames
wrdata rc_pulse_single.txt v(out) i(vdd)
.endc
.end
