* slabdcm servoloop: crossover and phase margin of the control-well servo, at gmin 1e-14 S and the default
.include ../netlist/slabdcm.spice
.param tm_open=0 tm_obs=0 vdd_ramp=0
.include fixture.sp

* INPUT
vcm CM 0 {vicm}
vsp SP CM 0
vsn SN CM 0

.include probes.sp

.control
* CONTROL-WELL SERVO LOOP
* Return ratio at VCR from the impedance with VC free and held, kept complex for the phase margin, at gmin
* 1e-14 S and at ngspice's default
alterparam acr=1
reset
option gmin=1e-14
ac dec 20 1m 100
let vcr_free = v(xdut.xfilter.vcr)
set servofree = $curplot
alterparam holdvc=1
reset
option gmin=1e-14
ac dec 20 1m 100
let servo_return = v(xdut.xfilter.vcr)/{$servofree}.vcr_free - 1
let servo_mag = mag(servo_return)
let servo_phase = 180/pi*cph(servo_return)
meas ac servo_crossover_hz when servo_mag=1 fall=1
meas ac servo_phase_at find servo_phase at=$&servo_crossover_hz
let servo_phase_margin = 180 + servo_phase_at
print servo_phase_margin
set crossover14 = "$&servo_crossover_hz"

alterparam holdvc=0
reset
ac dec 20 1m 100
let vcr_free = v(xdut.xfilter.vcr)
set servofree = $curplot
alterparam holdvc=1
reset
ac dec 20 1m 100
let servo_return = v(xdut.xfilter.vcr)/{$servofree}.vcr_free - 1
let servo_mag = mag(servo_return)
meas ac servo_crossover_default_hz when servo_mag=1 fall=1
let servo_gmin_ratio = servo_crossover_default_hz/$crossover14
print servo_gmin_ratio
.endc
.end
