* SUPPLY AND REFERENCE
* Nominal input CM of the electrodes; the channel accepts 0.22 to 0.32 V
.param vicm=0.27
vdd VDD 0 pwl(0 {vdd*(1-vdd_ramp)} 100u {vdd})
iref 0 IREF 5n

* ELECTRODES
rp SP INP 51k
cp SP INP 47n
rn SN INN 102k
cn SN INN 23.5n

* TEST PINS
vopen OPEN 0 pwl(0 0 1u {vtm*tm_open})
vobs OBS 0 pwl(0 0 1u {vtm*tm_obs})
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
