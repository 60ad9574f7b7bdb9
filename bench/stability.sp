* slabdcm stability: step responses of the differential path, the output CM loop and every servo
.include ../netlist/slabdcm.spice
.param tm_open=0 tm_obs=0 vdd_ramp=0
.include fixture.sp

* INPUT
* 10 mV differential step at 20 ms
vcm CM 0 {vicm}
vsp SP CM pwl(0 0 20m 0 20.001m 5m)
vsn SN CM pwl(0 0 20m 0 20.001m -5m)

* CHARGE STEP INTO BOTH OUTPUTS
* 0.1 pC into each output at 60 ms, about 10 mV on the output CM
iqp 0 OUTP pwl(0 0 60m 0 60.001m 1n 60.1m 1n 60.101m 0)
iqn 0 OUTN pwl(0 0 60m 0 60.001m 1n 60.1m 1n 60.101m 0)

* SERVO STEPS
* Small current steps into each servo's controlled node, one every 40 ms
igate1 0 xdut.xfilter.vg1 pwl(0 0 100m 0 100.001m 100p)
igate2 0 xdut.xfilter.vg2 pwl(0 0 140m 0 140.001m 100p)
icm 0 xdut.vc pwl(0 0 180m 0 180.001m 100p)
iload 0 xdut.xfilter.vocm pwl(0 0 220m 0 220.001m 100p)
iwell 0 xdut.xfilter.vocr pwl(0 0 260m 0 260.001m 100p)

.include probes.sp

.control
set wr_vecnames
set wr_singlescale
save outp outn xdut.xfilter.vg1 xdut.xfilter.xbias.vr1 xdut.xfilter.vg2 xdut.xfilter.xbias.vr2 xdut.vc xdut.xfilter.xcore.ve xdut.xfilter.vocm xdut.xfilter.vocr
tran 20u 310m 0 20u
linearize
let vod = v(outp) - v(outn)
let ocm = (v(outp) + v(outn))/2
let vg1 = v(xdut.xfilter.vg1)
let vr1 = v(xdut.xfilter.xbias.vr1)
let vg2 = v(xdut.xfilter.vg2)
let vr2 = v(xdut.xfilter.xbias.vr2)
let vc = v(xdut.vc)
let ve = v(xdut.xfilter.xcore.ve)
let vocm = v(xdut.xfilter.vocm)
let vocr = v(xdut.xfilter.vocr)
wrdata steps.txt vod ocm vg1 vr1 vg2 vr2 vc ve vocm vocr

* LOOP GAINS
* Each run keeps the operating point; the sources and capacitors act in ac only.
alterparam ag1=1
reset
ac lin 1 1 1
let z = mag(v(xdut.xfilter.vg1))
set zfree = "$&z"
alterparam hold1=1
reset
ac lin 1 1 1
let gate1_loop_gain = mag(v(xdut.xfilter.vg1))/$zfree - 1
print gate1_loop_gain

alterparam ag1=0
alterparam hold1=0
alterparam ag2=1
reset
ac lin 1 1 1
let z = mag(v(xdut.xfilter.vg2))
set zfree = "$&z"
alterparam hold2=1
reset
ac lin 1 1 1
let gate2_loop_gain = mag(v(xdut.xfilter.vg2))/$zfree - 1
print gate2_loop_gain

alterparam ag2=0
alterparam hold2=0
alterparam acm=1
reset
ac lin 1 1 1
let z = mag(v(xdut.vc))
set zfree = "$&z"
alterparam holdcm=1
reset
ac lin 1 1 1
let cmamp_loop_gain = mag(v(xdut.vc))/$zfree - 1
print cmamp_loop_gain
.endc
.end
