* slabdcm tmleak: current that the test-mode block draws from VC, OUTP and OUTN with TM_OPEN and TM_OBS low
.include ../netlist/slabdcm_filter.spice
* The channel around the block, for the block's own configuration, where the block is the only cell
.include ../netlist/slabdcm_core.spice
.include ../netlist/slabdcm_gm2.spice
.include ../netlist/slabdcm_bias.spice
.include ../netlist/slabdcm_testmode.spice
.param vicm=0.27

* The currents are below 1 pA, so the junctions' gmin and the current tolerance are set well below that
.options gmin=1e-14 abstol=1e-15 reltol=1e-5 vntol=1e-8

vdd VDD 0 {vdd}
vcm CM 0 {vicm}

* ONE CHANNEL FOR EACH ATP LEVEL
* Each has its electrodes, reference and loads, and a 0 V source in each of VC, OUTP and OUTN between the
* channel and the block, whose current is what the block draws.
iref0 0 IREF0 5n
rp0 CM INP0 51k
cp0 CM INP0 47n
rn0 CM INN0 102k
cn0 CM INN0 23.5n
clp0 OUTP0 0 1p
cln0 OUTN0 0 1p
xfilter0 VDD 0 INP0 INN0 OUTP0 OUTN0 IREF0 VC0 VCQ0 VBP0 VBPC0 slabdcm_filter
vc0 VC0 VCT0 0
vp0 OUTP0 OUTPT0 0
vn0 OUTN0 OUTNT0 0
xtm0 VDD 0 0 0 VCT0 VCQ0 VBPC0 VBP0 OUTPT0 OUTNT0 0 0 slabdcm_testmode

iref1 0 IREF1 5n
rp1 CM INP1 51k
cp1 CM INP1 47n
rn1 CM INN1 102k
cn1 CM INN1 23.5n
clp1 OUTP1 0 1p
cln1 OUTN1 0 1p
xfilter1 VDD 0 INP1 INN1 OUTP1 OUTN1 IREF1 VC1 VCQ1 VBP1 VBPC1 slabdcm_filter
vc1 VC1 VCT1 0
vp1 OUTP1 OUTPT1 0
vn1 OUTN1 OUTNT1 0
xtm1 VDD 0 0 0 VCT1 VCQ1 VBPC1 VBP1 OUTPT1 OUTNT1 VDD VDD slabdcm_testmode

.control
save vc0#branch vp0#branch vn0#branch vc1#branch vp1#branch vn1#branch vc0 vcq0
tran 1m 150m 0 1m
meas tran ivc0 avg i(vc0) from=130m to=150m
meas tran ip0 avg i(vp0) from=130m to=150m
meas tran in0 avg i(vn0) from=130m to=150m
meas tran ivc1 avg i(vc1) from=130m to=150m
meas tran ip1 avg i(vp1) from=130m to=150m
meas tran in1 avg i(vn1) from=130m to=150m
meas tran vcavg avg v(vc0) from=130m to=150m
meas tran vcqavg avg v(vcq0) from=130m to=150m
let vc_mv = 1000*vcavg
let vcq_mv = 1000*vcqavg
let vc_pa = 1e12*ivc0
let vc_vdd_pa = 1e12*ivc1
let outp_pa = 1e12*ip0
let outp_vdd_pa = 1e12*ip1
let outn_pa = 1e12*in0
let outn_vdd_pa = 1e12*in1

* The largest of the six, with its sign
let leak_pa = vc_pa
foreach name vc_vdd_pa outp_pa outp_vdd_pa outn_pa outn_vdd_pa
  if abs($name) > abs(leak_pa)
    let leak_pa = $name
  end
end
print vc_mv vcq_mv vc_pa vc_vdd_pa outp_pa outp_vdd_pa outn_pa outn_vdd_pa leak_pa
.endc
.end
