Sine through an RC lag of 30 degrees at 4.8 GHz

.subckt lag in
r1 in mid 1k
c1 mid 0 19.1434f
.ends

vsrc a 0 sin(0 0.5 4.8g)
x1 a lag
vdd vdd 0 1.8
rload vdd 0 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap
tran 4p 2n
wrdata sine_rc.txt v(a) v(x1.mid) i(vdd)
.endc
.end
