* slabdcm servostep: recovery of the control-well servo from a 10 mV input CM step, at gmin 1e-14 S
.include ../netlist/slabdcm.spice
.param tm_open=0 tm_obs=0 vdd_ramp=0
.include fixture.sp

* INPUT
* The CM steps up 10 mV at 1 ms; the fast CM loop moves VC by -10 mV, and the servo brings VC - VCM back
vcm CM 0 pwl(0 {vicm} 1m {vicm} 1.1m {vicm+0.01})
vsp SP CM 0
vsn SN CM 0

* The servo's divided currents are a few pA, so the recovery is taken with gmin far below ngspice's default
.option gmin=1e-14

.control
set wr_vecnames
set wr_singlescale
save xdut.vc inp inn
tran 10m 40 0 20m
linearize
let dvc = v(xdut.vc) - (v(inp) + v(inn))/2
wrdata servostep.txt dvc
.endc
.end
