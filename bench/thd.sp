* slabdcm thd: harmonic distortion of a differential sine at 50 Hz
.include ../netlist/slabdcm.spice
.param tm_open=0 tm_obs=0 vdd_ramp=0
.include fixture.sp

* INPUT
.param vidpp=0.05
vcm CM 0 {vicm}
vsp SP CM dc 0 sin(0 {vidpp/4} 50)
vsn SN CM dc 0 sin(0 {-vidpp/4} 50)

.options reltol=1e-5 abstol=1e-15 vntol=1e-8

.control
set wr_vecnames
set wr_singlescale
save outp outn
tran 20u 200m 0 50u
linearize
let vod = v(outp) - v(outn)
wrdata thd.txt vod
.endc
.end
