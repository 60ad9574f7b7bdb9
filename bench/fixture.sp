* SUPPLY AND REFERENCE
* A bench may set vdd_off and vdd_on after this file to drop VDD for a while
.param iref=5n vdd_off=1e3 vdd_on=2e3
vdd VDD 0 pwl(0 {vdd*(1-vdd_ramp)} 100u {vdd} {vdd_off} {vdd} {vdd_off+100u} 0 {vdd_on} 0 {vdd_on+100u} {vdd})
iref 0 IREF {iref}

* ELECTRODES AND OUTPUT LOADS
.include network.sp

* TEST PINS
vopen OPEN 0 pwl(0 0 1u {vtm*tm_open})
vobs OBS 0 pwl(0 0 1u {vtm*tm_obs})
ropen OPEN TM_OPEN 1k
robs OBS TM_OBS 1k

* ATP LOADS
ca1 ATP1 0 100p
ra1 ATP1 0 10G
ca2 ATP2 0 100p
ra2 ATP2 0 10G

xdut VDD 0 INP INN OUTP OUTN IREF TM_OPEN TM_OBS ATP1 ATP2 slabdcm
