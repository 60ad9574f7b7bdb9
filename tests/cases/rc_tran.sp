* RC low-pass at 50 Hz for the measure tests
vid in 0 dc 0 sin(0 1 50)
r1 in out 1k
c1 out 0 1u

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.1m 60m 0 0.2m
wrdata rc_tran_raw.txt v(out) v(in)
linearize v(out) v(in)
let vod = v(out)
let vid = v(in)
wrdata rc_tran_linear.txt vod vid
.endc
.end
