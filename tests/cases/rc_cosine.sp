* RC lag of a 1 GHz cosine, the source of rc_cosine.txt
v1 a 0 sin(0.9 0.9 1g 0 0 90)
r1 a b 1k
c1 b 0 0.1p
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 6n 0 20p
wrdata rc_cosine.txt v(a) v(b)
.endc
.end
