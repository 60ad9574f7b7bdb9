* slabdcm tester: production test sequence of TM_OBS and TM_OPEN in one transient
.include ../netlist/slabdcm.spice
.param vicm=0.27

* SEQUENCE
* Normal mode, then TM_OBS, then TM_OPEN as well, then both pins low. The CM tone runs from the TM_OBS
* edge to the release and stops there on a zero crossing, because a second sine of opposite sign cancels it.
* The transient stops 40 ms after t_release, so move its stop time with the release.
.param t_obs=40m t_open=100m t_release=160m edge=1u

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref 0 IREF 5n

* ELECTRODES
rp SP INP 51k
cp SP INP 47n
rn SN INN 102k
cn SN INN 23.5n

* CM TONE
vcm CM 0 {vicm}
vtone TONE CM dc 0 sin(0 20m 50 {t_obs})
vstop CMS TONE dc 0 sin(0 -20m 50 {t_release})
vsp SP CMS 0
vsn SN CMS 0

* TEST PINS
vobs OBS 0 pwl(0 0 {t_obs} 0 {t_obs+edge} {vtm} {t_release} {vtm} {t_release+edge} 0)
vopen OPEN 0 pwl(0 0 {t_open} 0 {t_open+edge} {vtm} {t_release} {vtm} {t_release+edge} 0)
robs OBS TM_OBS 1k
ropen OPEN TM_OPEN 1k

* LOADS
clp OUTP 0 1p
cln OUTN 0 1p
ca1 ATP1 0 100p
ra1 ATP1 0 10G
ca2 ATP2 0 100p
ra2 ATP2 0 10G

xdut VDD 0 INP INN OUTP OUTN IREF TM_OPEN TM_OBS ATP1 ATP2 slabdcm

.control
set wr_vecnames
set wr_singlescale
save outp outn atp1 atp2 tm_obs tm_open cms cm i(vdd)
tran 50u 200m 0 50u
linearize
let outp = v(outp)
let outn = v(outn)
let atp1 = v(atp1)
let atp2 = v(atp2)
let tm_obs = v(tm_obs)
let tm_open = v(tm_open)
let vic = v(cms) - v(cm)
let idd = -i(vdd)
wrdata tester.txt outp outn atp1 atp2 tm_obs tm_open vic idd
.endc
.end
