* slabdcm powercycle: VC - VCM 1 s after VDD returns from a 2 s dropout, less its settled value
.include ../netlist/slabdcm.spice
.param tm_open=0 tm_obs=0 vdd_ramp=0
.include fixture.sp
.param vdd_off=0.5 vdd_on=2.5

* INPUT
vcm CM 0 {vicm}
vsp SP CM 0
vsn SN CM 0

.control
save xdut.vc inp inn
tran 2m 3.5 0 2m
let dvc_mv = 1000*(v(xdut.vc) - (v(inp) + v(inn))/2)
meas tran dvc_before find dvc_mv at=0.49
meas tran dvc_after find dvc_mv at=3.5
let power_cycle_mv = dvc_after - dvc_before
print power_cycle_mv

* The same at gmin 1e-14 S, as the servo's divided currents are a few pA
reset
option gmin=1e-14
tran 2m 3.5 0 2m
let dvc_mv = 1000*(v(xdut.vc) - (v(inp) + v(inn))/2)
meas tran dvc_before14 find dvc_mv at=0.49
meas tran dvc_after14 find dvc_mv at=3.5
let power_cycle_gmin14_mv = dvc_after14 - dvc_before14
print power_cycle_gmin14_mv
.endc
.end
