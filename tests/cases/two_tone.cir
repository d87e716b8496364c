Carrier at 4.8 GHz with a tone 40 dB below at 6.4 GHz

vcarrier a mid sin(0 1 4.8g)
vtone mid 0 sin(0 0.01 6.4g)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap
tran 10p 12n
wrdata two_tone.txt v(a)
.endc
.end
