* slabdcm function: passband gain at 10 Hz
.include ../netlist/slabdcm.spice

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref 0 IREF 5n

* ELECTRODES
vcm CM 0 0.22
vsp SP CM dc 0 sin(0 5m 10)
vsn SN CM dc 0 sin(0 -5m 10)
rp SP INP 51k
cp SP INP 47n
rn SN INN 102k
cn SN INN 23.5n

* TEST PINS
vopen OPEN 0 pwl(0 0 1u 0)
vobs OBS 0 pwl(0 0 1u 0)
ropen OPEN TM_OPEN 1k
robs OBS TM_OBS 1k

* LOADS
clp OUTP 0 1p
cln OUTN 0 1p
ca1 ATP1 0 100p
ra1 ATP1 0 10G
ca2 ATP2 0 100p
ra2 ATP2 0 10G

xdut VDD 0 INP INN OUTP OUTN IREF TM_OPEN TM_OBS ATP1 ATP2 slabdcm

.control
tran 1m 400m 0 1m
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
meas tran vpp pp vod from=200m to=400m
let gain_db = 20*log10(vpp/0.02)
print gain_db
.endc
.end
