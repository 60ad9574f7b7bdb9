* slabdcm psrr: differential gain and the gains from a 10 mV supply ripple at 50 Hz to the outputs
.include ../netlist/slabdcm.spice
.param tm_open=0 tm_obs=0 vdd_ramp=0
.include fixture.sp

* INPUT
* A run keeps its mismatch sample across alterparam, so both gains belong to the same sample.
.param adm=5m
vcm CM 0 {vicm}
vsp SP CM dc 0 sin(0 {adm} 50)
vsn SN CM dc 0 sin(0 {-adm} 50)

.options abstol=1e-15 reltol=1e-5 vntol=1e-8

.control
set wr_vecnames
set wr_singlescale
save outp outn sp sn vdd

* DIFFERENTIAL
tran 20u 80m 0 50u
linearize
let vod = v(outp) - v(outn)
let vid = v(sp) - v(sn)
wrdata dm.txt vod vid

* SUPPLY
* The fixture's supply is a constant PWL. It becomes a sine only after the reset, which reloads the circuit.
alterparam adm=0
reset
let supply = @vdd[pwl]
let level = supply[3]
alter @vdd[sin] = [ $&level 10m 50 ]
tran 20u 80m 0 50u
linearize
let vod = v(outp) - v(outn)
let ocm = (v(outp) + v(outn))/2
let vsupply = v(vdd)
wrdata supply.txt vod ocm vsupply
.endc
.end
