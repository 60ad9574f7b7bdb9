* slabdcm model ac: passband gain at 10 Hz and -3 dB frequency of the Verilog-A channel
.include model_dut.sp
.include network.sp

* INPUT
vcm CM 0 {vicm}
vsp SP CM dc 0 ac 0.5
vsn SN CM dc 0 ac -0.5

.control
ac dec 50 1 3k
let gain_db = vdb(outp, outn)
let gain_re = real((v(outp) - v(outn))/(v(sp) - v(sn)))
meas ac gain_10hz_db find gain_db at=10
meas ac gain_10hz_re find gain_re at=10
meas ac dc_gain_db find gain_db at=2
let edge = dc_gain_db - 3
meas ac f3db_hz when gain_db=edge fall=1
print gain_10hz_db gain_10hz_re f3db_hz
.endc

.include settings.sp
.end
