* slabdcm startup: settling of both outputs after a 100 us VDD ramp
.include ../netlist/slabdcm.spice
.param tm_open=0 tm_obs=0 vdd_ramp=1
.include fixture.sp

* INPUT
vcm CM 0 {vicm}
vsp SP CM 0
vsn SN CM 0

.control
set wr_vecnames
set wr_singlescale
save outp outn vdd
tran 20u 150m 0 20u uic
linearize
let outp = v(outp)
let outn = v(outn)
wrdata startup.txt outp outn
.endc
.end
