* slabdcm offset: input-referred offset, DC gain and output common mode of a settled channel
.include ../netlist/slabdcm.spice
.param tm_open=0 tm_obs=0 vdd_ramp=0
.include fixture.sp

* INPUT
* A run keeps its mismatch sample across alterparam, so the offset and the gain belong to the same sample.
.param vid=0
vcm CM 0 {vicm}
vsp SP CM {vid/2}
vsn SN CM {-vid/2}

.control
save outp outn

* ZERO INPUT
tran 1m 150m 0 1m
let vod = v(outp) - v(outn)
let ocm = (v(outp) + v(outn))/2
meas tran vod0 avg vod from=130m to=150m
meas tran vocm0 avg ocm from=130m to=150m
set vod0 = "$&vod0"
set vocm0 = "$&vocm0"

* 10 MV DIFFERENTIAL INPUT
alterparam vid=10m
reset
tran 1m 150m 0 1m
let vod = v(outp) - v(outn)
meas tran vod1 avg vod from=130m to=150m
let dc_gain = (vod1 - ($vod0))/10m
let vod_mv = 1e3*($vod0)
let offset_mv = 1e3*($vod0)/dc_gain
let ocm_mv = 1e3*($vocm0)
print dc_gain vod_mv offset_mv ocm_mv
.endc
.end
