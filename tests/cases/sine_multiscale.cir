Sine written without wr_singlescale

vsrc a 0 sin(0 0.5 4.8g)
r1 a b 1k
c1 b 0 19.1434f

.control
set num_threads=1
set wr_vecnames
option method=trap
tran 10p 0.5n
wrdata sine_multiscale.txt v(a) v(b)
.endc
.end
