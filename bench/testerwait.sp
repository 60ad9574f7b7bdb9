* slabdcm testerwait: control-well servo after the tester's power-up and after its dropout between insertions
.include ../netlist/slabdcm.spice
.param tm_open=0 tm_obs=0 vdd_ramp=1
.include fixture.sp

* TIMING
* The part powers up at the insertion's CM, dwells until the servo has settled, and loses VDD for t_off while
* the CM moves to the second insertion's level. Each settled reference is taken at the end of a dwell. Steps
* stay at 0.5 ms, as in the tester bench's wait, because the servo's acquisition rings for about 0.3 s.
.param t_wait=2 t_off=200m t_dwell=10 vicm_high=0.32
.param vdd_off={t_dwell} vdd_on={t_dwell+t_off}
.csparam t_wait={t_wait}
.csparam t_dwell={t_dwell}
.csparam t_on={t_dwell+t_off+100u}

* INPUT
vcm CM 0 pwl(0 {vicm} {t_dwell+t_off/2} {vicm} {t_dwell+t_off/2+1m} {vicm_high})
vsp SP CM 0
vsn SN CM 0

* OUTPUT PADS
cpadp OUTP 0 50p
cpadn OUTN 0 50p

.control
save xdut.vc inp inn xdut.xfilter.xbias.set
let t_end = 2*t_dwell
tran 0.5m $&t_end 0 0.5m
let servo = 1000*(v(xdut.vc) - (v(inp) + v(inn))/2)
let set = v(xdut.xfilter.xbias.set)
let t_half = t_wait/2
let t_first = t_wait
let t_settled = t_dwell - 1m
let t_second = t_on + t_wait
meas tran set_half_v find set at=$&t_half
meas tran servo_half find servo at=$&t_half
meas tran set_wait_v find set at=$&t_first
meas tran servo_wait find servo at=$&t_first
meas tran servo_settled find servo at=$&t_settled
meas tran set_high_v find set at=$&t_second
meas tran servo_high find servo at=$&t_second
meas tran servo_high_settled find servo at=$&t_end
let servo_half_mv = servo_half - servo_settled
let servo_wait_mv = servo_wait - servo_settled
let servo_high_mv = servo_high - servo_high_settled
print servo_half_mv servo_wait_mv servo_high_mv
.endc
.end
