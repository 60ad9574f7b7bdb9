* slabdcm ocmshift: output CM shift caused by the test-mode block with its pins low
.include ../netlist/slabdcm.spice

.param tm_open=0 tm_obs=0 vicm=0.27
vdd VDD 0 {vdd}
vcm CM 0 {vicm}
vopen OPEN 0 pwl(0 0 1u {vtm*tm_open})
vobs OBS 0 pwl(0 0 1u {vtm*tm_obs})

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

* ATP1 AND ATP2 AT 0 V
xf1 CM INP1 INN1 OUTP1 OUTN1 IREF1 channel_fixture
ropen1 OPEN TM_OPEN1 1k
robs1 OBS TM_OBS1 1k
x1 VDD 0 INP1 INN1 OUTP1 OUTN1 IREF1 TM_OPEN1 TM_OBS1 0 0 slabdcm

* ATP1 AND ATP2 AT VDD
xf2 CM INP2 INN2 OUTP2 OUTN2 IREF2 channel_fixture
ropen2 OPEN TM_OPEN2 1k
robs2 OBS TM_OBS2 1k
x2 VDD 0 INP2 INN2 OUTP2 OUTN2 IREF2 TM_OPEN2 TM_OBS2 VDD VDD slabdcm

* NO TEST-MODE BLOCK
xf3 CM INP3 INN3 OUTP3 OUTN3 IREF3 channel_fixture
x3 VDD 0 INP3 INN3 OUTP3 OUTN3 IREF3 VC3 VCQ3 VBP3 VBPC3 slabdcm_filter

.control
save outp1 outn1 outp2 outn2 outp3 outn3
tran 1m 150m 0 1m
let ocm1 = (v(outp1) + v(outn1))/2
let ocm2 = (v(outp2) + v(outn2))/2
let ocm3 = (v(outp3) + v(outn3))/2
meas tran ocm_atp0 avg ocm1 from=130m to=150m
meas tran ocm_atpvdd avg ocm2 from=130m to=150m
meas tran ocm_filter avg ocm3 from=130m to=150m
let shift0_mv = 1000*abs(ocm_atp0 - ocm_filter)
let shiftvdd_mv = 1000*abs(ocm_atpvdd - ocm_filter)
if shift0_mv > shiftvdd_mv
  let ocm_shift_mv = shift0_mv
else
  let ocm_shift_mv = shiftvdd_mv
end
print shift0_mv shiftvdd_mv ocm_shift_mv
.endc
.end
