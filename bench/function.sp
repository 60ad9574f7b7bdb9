* slabdcm function: passband gain of a 20 mVpp differential sine at 10 Hz
.include ../netlist/slabdcm.spice
.param tm_open=0 tm_obs=0 vdd_ramp=0
.include fixture.sp

* INPUT
vcm CM 0 {vicm}
vsp SP CM dc 0 sin(0 5m 10)
vsn SN CM dc 0 sin(0 -5m 10)

.control
save outp outn
tran 1m 400m 0 1m
linearize
let vod = v(outp) - v(outn)
let ocm = (v(outp) + v(outn))/2
meas tran vpp pp vod from=200m to=400m
meas tran ocm_avg avg ocm from=200m to=400m
let gain_db = 20*log10(vpp/0.02)
let ocm_mv = ocm_avg*1000
print gain_db ocm_mv
.endc
.end
