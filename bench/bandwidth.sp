* slabdcm bandwidth: differential -3 dB frequency
.include ../netlist/slabdcm.spice
.param tm_open=0 tm_obs=0 vdd_ramp=0
.include fixture.sp

* INPUT
vcm CM 0 {vicm}
vsp SP CM dc 0 ac 0.5
vsn SN CM dc 0 ac -0.5

.control
set wr_vecnames
set wr_singlescale
save outp outn
ac dec 50 1 3k
let gain_db = vdb(outp, outn)
wrdata response.txt gain_db
meas ac dc_gain_db find gain_db at=2
let edge = dc_gain_db - 3
meas ac f3db_hz when gain_db=edge fall=1
print dc_gain_db f3db_hz
.endc
.end
