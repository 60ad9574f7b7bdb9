* slabdcm power: supply power of a settled transient
.include ../netlist/slabdcm.spice
.param tm_open=0 tm_obs=0 vdd_ramp=0
.include fixture.sp

* INPUT
vcm CM 0 {vicm}
vsp SP CM 0
vsn SN CM 0

.control
save i(vdd) vdd
tran 1m 150m 0 1m
meas tran idd avg i(vdd) from=130m to=150m
meas tran vsupply avg v(vdd) from=130m to=150m
let power_nw = -idd*vsupply*1e9
print power_nw
.endc
.end
