* slabdcm tester: production test of the channel and its test pins, from power-up, at two input CM levels
.include ../netlist/slabdcm.spice
.include network.sp

* SEQUENCE
* Normal mode with a 10 Hz differential tone, TM_OBS with a 150 Hz differential tone, TM_OPEN as well,
* then both pins low. The 50 Hz CM tone runs throughout, at 50 mV in normal mode for the CMRR and at 20 mV
* from t_obs, where the CM loop is read at ATP1 and ATP2 as in the testmode bench. The 10 Hz tone crosses
* zero 100 ms before t_obs, after its start-up transient has decayed, and again at t_obs. Each tone is
* stopped or changed at a zero crossing by a second sine. Keep t_obs at a zero crossing of 50 Hz and
* t_open - t_obs at whole cycles of 150 Hz. The transient stops at 200 ms, 15 ms after t_release.
.param t_obs=110m t_open=150m t_release=185m edge=1u
.param acm=50m acm_test=20m adm=10m iref=5n open=1

* POWER-UP AND SECOND INSERTION
* ngspice's transient operating point (optran) powers the part from a discharged state for t_wait before each
* sequence, with steps of 0.5 ms, while the sequence keeps its 50 us. With 2 ms steps one mismatch sample at tt
* ended the servo's acquisition 94 mV off. The second insertion powers the part up again at the top of the
* input CM range and asserts TM_OBS alone.
.param t_wait=2 vicm_high=0.32 cpad=50p
.csparam t_wait={t_wait}
.csparam vicm_high={vicm_high}

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref 0 IREF {iref}

* CM TONE
vcm CM 0 {vicm}
vtone CM1 CM dc 0 sin(0 {acm} 50)
vtest CMS CM1 dc 0 sin(0 {acm_test-acm} 50 {t_obs} 0 {18000*t_obs})

* DIFFERENTIAL TONES
v10 D1 0 dc 0 sin(0 {adm} 10 0 0 {-3600*t_obs})
v10stop D2 D1 dc 0 sin(0 {-adm} 10 {t_obs})
v150 D3 D2 dc 0 sin(0 {adm} 150 {t_obs})
v150stop D D3 dc 0 sin(0 {-adm} 150 {t_open})
esp SP CMS D 0 0.5
esn SN CMS D 0 -0.5

* TEST PINS
vobs OBS 0 pwl(0 0 {t_obs} 0 {t_obs+edge} {vtm} {t_release} {vtm} {t_release+edge} 0)
vopen OPEN 0 pwl(0 0 {t_open} 0 {t_open+edge} {open*vtm} {t_release} {open*vtm} {t_release+edge} 0)
robs OBS TM_OBS 1k
ropen OPEN TM_OPEN 1k

* ATP LOADS
ca1 ATP1 0 100p
ra1 ATP1 0 10G
ca2 ATP2 0 100p
ra2 ATP2 0 10G

* OUTPUT PADS
* Wafer probe pads on OUTP and OUTN with the tester's channels, beside the next stage in network.sp
cpadp OUTP 0 {cpad}
cpadn OUTN 0 {cpad}

xdut VDD 0 INP INN OUTP OUTN IREF TM_OPEN TM_OBS ATP1 ATP2 slabdcm


.control
set wr_vecnames
set wr_singlescale

* FIRST INSERTION
save outp outn atp1 atp2 tm_obs tm_open cms cm d i(vdd) i(vobs) i(vopen)
optran 0 0 0 0.5m $&t_wait 0
tran 50u 200m 0 50u
linearize
let outp = v(outp)
let outn = v(outn)
let atp1 = v(atp1)
let atp2 = v(atp2)
let tm_obs = v(tm_obs)
let tm_open = v(tm_open)
let vic = v(cms) - v(cm)
let vid = v(d)
let idd = -i(vdd)
let itm_obs = -i(vobs)
let itm_open = -i(vopen)
wrdata tester.txt outp outn atp1 atp2 tm_obs tm_open vic vid idd itm_obs itm_open

* SECOND INSERTION
* TM_OBS from 10 to 50 ms under a 20 mV CM tone; TM_OPEN stays low
alterparam vicm=$&vicm_high
alterparam acm=20m
alterparam adm=0
alterparam t_obs=10m
alterparam t_open=30m
alterparam t_release=50m
alterparam open=0
reset
save atp1 atp2 tm_obs cms cm
optran 0 0 0 0.5m $&t_wait 0
tran 50u 55m 0 50u
linearize
let atp1 = v(atp1)
let atp2 = v(atp2)
let tm_obs = v(tm_obs)
let vic = v(cms) - v(cm)
wrdata tester_high.txt atp1 atp2 tm_obs vic
.endc
.end
