wrdata layouts for the measurement tests
va a 0 sin(0 1 100meg)
ra a b 1k
cb b 0 1p
.tran 0.1n 5n

.control
run
wrdata paired.txt v(a) v(b)
set wr_singlescale
wrdata single.txt v(a) v(b)
set wr_vecnames
wrdata named.txt v(a) v(b)
.endc
.end
