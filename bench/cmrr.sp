* slabdcm cmrr: differential and common-mode to differential gain of one sample at 50 Hz
.include ../netlist/slabdcm.spice
* The blocks around the core, for the core's own configuration, where the core is the only cell
.include ../netlist/slabdcm_gm2.spice
.include ../netlist/slabdcm_bias.spice
.include ../netlist/slabdcm_testmode.spice
.param tm_open=0 tm_obs=0 vdd_ramp=0
.include fixture.sp

* INPUT
* A run keeps its mismatch sample across alterparam, so both gains belong to the same sample.
.param adm=5m acm=0
vcm CM 0 {vicm}
vic CMS CM dc 0 sin(0 {acm} 50)
vsp SP CMS dc 0 sin(0 {adm} 50)
vsn SN CMS dc 0 sin(0 {-adm} 50)

.options abstol=1e-15 reltol=1e-5 vntol=1e-8

.control
set wr_vecnames
set wr_singlescale
save outp outn sp sn cms cm

* DIFFERENTIAL
tran 20u 80m 0 100u
linearize
let vod = v(outp) - v(outn)
let vid = v(sp) - v(sn)
wrdata dm.txt vod vid

* COMMON MODE
alterparam adm=0
alterparam acm=20m
reset
tran 20u 80m 0 100u
linearize
let vod = v(outp) - v(outn)
let vcm = v(cms) - v(cm)
wrdata cm.txt vod vcm
.endc
.end
