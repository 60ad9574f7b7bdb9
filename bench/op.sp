* slabdcm op: saturation margins, servo gate levels and loop gains, junction share and output-node budget
.include ../netlist/slabdcm.spice
.param tm_open=0 tm_obs=0 vdd_ramp=0
.include fixture.sp

* INPUT
vcm CM 0 {vicm}
vsp SP CM 0
vsn SN CM 0

.include probes.sp

* OUTPUT NODE PROBE
.param aod=0
iop 0 OUTP dc 0 ac {aod}
ion 0 OUTN dc 0 ac {-aod}

* GM2 ALONE
* A second GM2 on copies of the channel's VG2, VOCR and VBP, its outputs held at copies of the channel's. Its
* devices are extracted and cannot be probed by name, so its bulk transconductance is read as the current into
* its OUTP per volt of ac on its VOCR: the reference device's bulk transconductance, divided between the two
* source conductances, which the matched output device equals at the operating point.
.param ag2t=0
eg2t G2T 0 xdut.xfilter.vg2 0 1
eocrt OCRT0 0 xdut.xfilter.vocr 0 1
vocrt OCRT OCRT0 dc 0 ac {ag2t}
ebpt BPT 0 xdut.vbp 0 1
eopt OPT0 0 OUTP 0 1
vopt OPT OPT0 dc 0
eont ONT 0 OUTN 0 1
xg2t VDD 0 OPT ONT OCRT G2T BPT slabdcm_gm2

.control
set width=300

* OPERATING POINT
op
let vg1_v = v(xdut.xfilter.vg1)
let vg2_v = v(xdut.xfilter.vg2)
let vc_v = v(xdut.vc)
print vdd vg1_v vg2_v vc_v
show m : vds vdsat vbs id ibs

* GM2 ON OUTP
* The in-phase current into the copy's OUTP per volt on its VOCR, at 0.1 Hz
alterparam ag2t=1
reset
ac lin 1 0.1 0.1
let g2 = real(i(vopt))
set g2 = "$&g2"
alterparam ag2t=0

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

* OUTPUT NODE
* A differential current into the outputs at 0.1 Hz, where the filter capacitors are negligible
alterparam acm=0
alterparam holdcm=0
alterparam aod=1
reset
ac lin 1 0.1 0.1
let g2_ns = $g2*1e9
let gout_ns = 1e9/mag(v(outp))
let gpar_ns = gout_ns - g2_ns
let gpar_pct = 100*gpar_ns/g2_ns
print g2_ns gout_ns gpar_ns gpar_pct
.endc
.end
