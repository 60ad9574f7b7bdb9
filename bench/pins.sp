* slabdcm pins: floating test pins with pad leakage read low
.include ../netlist/slabdcm.spice

.param vicm=0.27 leak=100p pad=10p

* ELECTRODES, REFERENCE AND OUTPUT LOADS OF ONE CHANNEL
.subckt channel_fixture CM INP INN OUTP OUTN IREF
iref 0 IREF 5n
rp CM INP 51k
cp CM INP 47n
rn CM INN 102k
cn CM INN 23.5n
clp OUTP 0 1p
cln OUTN 0 1p
.ends

vcm CM 0 {vicm}

* FLOATING PINS
* Each pin starts at the tester's level, as if just released, then floats on its pad with the leakage
* flowing in. The pin must settle below 50 mV, where every switch and bias source on it is off.
vdd VDD 0 {vdd}
xf1 CM INP1 INN1 OUTP1 OUTN1 IREF1 channel_fixture
cpo TM_OPEN1 0 {pad}
ilo 0 TM_OPEN1 {leak}
cpb TM_OBS1 0 {pad}
ilb 0 TM_OBS1 {leak}
x1 VDD 0 INP1 INN1 OUTP1 OUTN1 IREF1 TM_OPEN1 TM_OBS1 ATP11 ATP21 slabdcm
ca11 ATP11 0 100p
ca21 ATP21 0 100p
.ic v(tm_open1)={vtm} v(tm_obs1)={vtm}

.control
save tm_open1 tm_obs1
tran 100u 60m 0 100u
meas tran open_v avg v(tm_open1) from=50m to=60m
meas tran obs_v avg v(tm_obs1) from=50m to=60m
meas tran open_low when v(tm_open1)=50m fall=1
meas tran obs_low when v(tm_obs1)=50m fall=1
let tm_open_float_mv = 1000*open_v
let tm_obs_float_mv = 1000*obs_v
let pin_float_mv = tm_open_float_mv
if tm_obs_float_mv > tm_open_float_mv
  let pin_float_mv = tm_obs_float_mv
end
let pin_low_ms = 1000*open_low
if obs_low > open_low
  let pin_low_ms = 1000*obs_low
end
print tm_open_float_mv tm_obs_float_mv pin_float_mv pin_low_ms
.endc
.end
