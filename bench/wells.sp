* slabdcm wells: input admittance at 50 Hz, and the gain, bandwidth and loop gain of the CM compensation
.include ../netlist/slabdcm.spice
.param tm_open=0 tm_obs=0 vdd_ramp=0
.include fixture.sp

* INPUT
.param acp=1 acn=0
vcm CM 0 {vicm}
vsp SP CM dc 0 ac {acp}
vsn SN CM dc 0 ac {acn}

.include probes.sp

.control
save sp inp xdut.vc xdut.xfilter.vcr

* INPUT ADMITTANCE
ac lin 1 50 50
let yinp = (v(sp) - v(inp))*(1/51e3 + j(2*pi*frequency*47e-9))/v(inp)
let cinp_pf = imag(yinp)/(2*pi*frequency)*1e12
let ginp_ns = real(yinp)*1e9
print cinp_pf ginp_ns

* VC AGAINST THE INPUT CM
* The ratio is read as a signed real part, so a VC that follows the input CM reads positive
alterparam acn=1
reset
ac dec 50 1 100k
let vc_gain = mag(v(xdut.vc))
let vc_real = real(v(xdut.vc))
meas ac vc_cm_ratio find vc_real at=2
meas ac vc_cm_ratio_50 find vc_real at=50
meas ac vc_cm_gain find vc_gain at=2
let vc_edge = vc_cm_gain/sqrt(2)
meas ac vc_pole_hz when vc_gain=vc_edge fall=1

* LOOP GAIN AT 2 HZ
alterparam acp=0
alterparam acn=0
alterparam acm=1
reset
ac lin 1 2 2
let z = mag(v(xdut.vc))
set zfree = "$&z"
alterparam holdcm=1
reset
ac lin 1 2 2
let cm_loop_gain = mag(v(xdut.vc))/$zfree - 1
print cm_loop_gain

* CM COMPENSATION AT GMIN 1E-14
* ngspice puts gmin across every junction, and the servo's divided currents are a few pA, so its figures are
* also taken with gmin at 1e-14 S. Each reset restores the deck's options, so gmin is set after it.
alterparam acm=0
alterparam holdcm=0
alterparam acp=1
alterparam acn=1
reset
option gmin=1e-14
ac lin 1 2 2
let vc_cm_ratio_gmin14 = real(v(xdut.vc))
print vc_cm_ratio_gmin14

.endc
.end
