* slabdcm testmode: input CM to output CM gain at 50 Hz with TM_OPEN low and high
.include ../netlist/slabdcm.spice
.param tm_open=0 tm_obs=0 vdd_ramp=0
.include fixture.sp

* INPUT
vcm CM 0 {vicm}
vic CMS CM dc 0 sin(0 20m 50)
vsp SP CMS 0
vsn SN CMS 0

.control
set wr_vecnames
set wr_singlescale
save outp outn atp2 cms cm xdut.xfilter.vocm

* OUTPUTS, TM_OBS LOW
tran 50u 300m 0 100u
linearize
let ocm = (v(outp) + v(outn))/2
let vic = v(cms) - v(cm)
let vocm = v(xdut.xfilter.vocm)
wrdata closed.txt ocm vic vocm

alterparam tm_open=1
reset
tran 50u 300m 0 100u
linearize
let ocm = (v(outp) + v(outn))/2
let vic = v(cms) - v(cm)
wrdata open.txt ocm vic

* ATP2, TM_OBS HIGH
alterparam tm_open=0
alterparam tm_obs=1
reset
tran 50u 300m 0 100u
linearize
let vic = v(cms) - v(cm)
let atp2 = v(atp2)
wrdata closed_atp2.txt atp2 vic

alterparam tm_open=1
reset
tran 50u 300m 0 100u
linearize
let vic = v(cms) - v(cm)
let atp2 = v(atp2)
wrdata open_atp2.txt atp2 vic
.endc
.end
