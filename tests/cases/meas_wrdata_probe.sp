* wrdata layouts as ngspice writes them: a 1 MHz sine on a, half of it on b, the source current i(v1)
V1 a 0 sin(0 1 1meg)
R1 a b 1k
R2 b 0 1k
.options method=trap
.control
set num_threads=1
tran 10n 3u 0 10n
wrdata pairs.txt v(a) v(b) i(v1)
set wr_singlescale
wrdata single.txt v(a) v(b) i(v1)
set wr_vecnames
wrdata named.txt v(a) v(b) i(v1)
quit 0
.endc
.end
