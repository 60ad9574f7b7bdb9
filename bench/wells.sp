* slabdcm wells: input capacitance at 50 Hz and the bandwidth of the common-mode compensation loop
.include ../netlist/slabdcm.spice
.param tm_open=0 tm_obs=0 vdd_ramp=0
.include fixture.sp

* INPUT
.param acp=1 acn=0
vcm CM 0 0.22
vsp SP CM dc 0 ac {acp}
vsn SN CM dc 0 ac {acn}

.control
save sp inp xdut.vc
ac lin 1 50 50
let yinp = (v(sp) - v(inp))*(1/51e3 + j(2*pi*frequency*47e-9))/v(inp)
let cinp_pf = imag(yinp)/(2*pi*frequency)*1e12
print cinp_pf

alterparam acn=1
reset
ac dec 50 1 100k
let vc_gain = mag(v(xdut.vc))
meas ac vc_lf find vc_gain at=2
let vc_edge = vc_lf/sqrt(2)
let vc_cm_gain = vc_lf
print vc_cm_gain
meas ac vc_pole_hz when vc_gain=vc_edge fall=1
.endc
.end
