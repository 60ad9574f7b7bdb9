* slabdcm model cmrr: differential and common-mode to differential gain of the Verilog-A channel at 50 Hz
.include model_dut.sp
.include network.sp

* INPUT
* The stimulus of the cmrr bench, through the same electrode networks
.param adm=5m acm=0
vcm CM 0 {vicm}
vic CMS CM dc 0 sin(0 {acm} 50)
vsp SP CMS dc 0 sin(0 {adm} 50)
vsn SN CMS dc 0 sin(0 {-adm} 50)

.options abstol=1e-15 reltol=1e-5 vntol=1e-9

.control
set wr_vecnames
set wr_singlescale
tran 20u 80m 0 50u
linearize
let vod = v(outp) - v(outn)
let vid = v(sp) - v(sn)
wrdata model_dm.txt vod vid
alterparam adm=0
alterparam acm=20m
reset
tran 20u 80m 0 50u
linearize
let vod = v(outp) - v(outn)
let vcm = v(cms) - v(cm)
wrdata model_cm.txt vod vcm
.endc

.include settings.sp
.end
