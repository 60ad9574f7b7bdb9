* slabdcm testmode: input CM to output CM gain at 50 Hz with TM_OPEN low and high, and the ATP follower gains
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
save outp outn atp1 atp2 cms cm xdut.vc xdut.xfilter.vocm

* OUTPUTS, TM_OBS LOW
tran 50u 120m 0 100u
linearize
let ocm = (v(outp) + v(outn))/2
let vic = v(cms) - v(cm)
let vocm = v(xdut.xfilter.vocm)
wrdata closed.txt ocm vic vocm

alterparam tm_open=1
reset
tran 50u 120m 0 100u
linearize
let ocm = (v(outp) + v(outn))/2
let vic = v(cms) - v(cm)
wrdata open.txt ocm vic

* TM_OBS HIGH
* ATP1 is read with TM_OPEN low, where the CM tone moves VC by 9 to 54 mV, and ATP2 with TM_OPEN high, where
* VC is held and the output CM moves by 0.18 to 0.25 mV (0.016 mV at tt with TM_OPEN low).
alterparam tm_open=0
alterparam tm_obs=1
reset
tran 50u 120m 0 100u
linearize
let vic = v(cms) - v(cm)
let ocm = (v(outp) + v(outn))/2
let vc = v(xdut.vc)
let atp1 = v(atp1)
let atp2 = v(atp2)
wrdata observe_closed.txt atp1 atp2 vc ocm vic

alterparam tm_open=1
reset
tran 50u 120m 0 100u
linearize
let vic = v(cms) - v(cm)
let ocm = (v(outp) + v(outn))/2
let vc = v(xdut.vc)
let atp1 = v(atp1)
let atp2 = v(atp2)
wrdata observe_open.txt atp1 atp2 vc ocm vic
.endc
.end
