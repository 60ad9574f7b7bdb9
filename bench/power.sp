* slabdcm power: supply power of a settled transient and the well-to-source junction share
.include ../netlist/slabdcm.spice
.param tm_open=0 tm_obs=0 vdd_ramp=0
.include fixture.sp

* INPUT
vcm CM 0 0.22
vsp SP CM 0
vsn SN CM 0

.control
save i(vdd) vdd

* BULK-DRIVEN DEVICES
set dev = ( xfilter.xcore.xgm1.xa1 xfilter.xcore.xgm1.xa2 xfilter.xcore.xgm1.xa3 xfilter.xcore.xgm1.xa4 xfilter.xcore.xgm1.xa5 xfilter.xcore.xgm1.xb1 xfilter.xcore.xgm1.xb2 xfilter.xcore.xgm1.xb3 xfilter.xcore.xgm1.xb4 xfilter.xcore.xgm1.xb5 xfilter.xcore.xgm1.xc1 xfilter.xcore.xgm1.xc2 xfilter.xcore.xgm1.xc3 xfilter.xcore.xgm1.xc4 xfilter.xcore.xgm1.xc5 xfilter.xcore.xgm1.xd1 xfilter.xcore.xgm1.xd2 xfilter.xcore.xgm1.xd3 xfilter.xcore.xgm1.xd4 xfilter.xcore.xgm1.xd5 xfilter.xgm2.xop1 xfilter.xgm2.xop2 xfilter.xgm2.xop3 xfilter.xgm2.xop4 xfilter.xgm2.xop5 xfilter.xgm2.xrp1 xfilter.xgm2.xrp2 xfilter.xgm2.xrp3 xfilter.xgm2.xrp4 xfilter.xgm2.xrp5 xfilter.xgm2.xon1 xfilter.xgm2.xon2 xfilter.xgm2.xon3 xfilter.xgm2.xon4 xfilter.xgm2.xon5 xfilter.xgm2.xrn1 xfilter.xgm2.xrn2 xfilter.xgm2.xrn3 xfilter.xgm2.xrn4 xfilter.xgm2.xrn5 xfilter.xcore.xext.xa xfilter.xcore.xext.xb xfilter.xcore.xcma.xf xfilter.xbias.xr1 xfilter.xbias.xr2 )
foreach d $dev
  save @m.xdut.{$d}.msky130_fd_pr__pfet_01v8[ibs] @m.xdut.{$d}.msky130_fd_pr__pfet_01v8[id]
end

tran 1m 150m 0 1m
meas tran idd avg i(vdd) from=130m to=150m
meas tran vsupply avg v(vdd) from=130m to=150m
let power_nw = -idd*vsupply*1e9

let ijunction = 0
let idrain = 0
foreach d $dev
  let ibs = @m.xdut.{$d}.msky130_fd_pr__pfet_01v8[ibs]
  let id = @m.xdut.{$d}.msky130_fd_pr__pfet_01v8[id]
  let ijunction = ijunction + ibs[length(ibs)-1]
  let idrain = idrain + abs(id[length(id)-1])
end
let junction_pct = 100*ijunction/idrain
let junction_pa = ijunction*1e12
print power_nw junction_pct junction_pa
.endc
.end
