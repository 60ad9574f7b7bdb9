* slabdcm model gm2: output current of each GM2 half-pair against its well, and their tail current
.include dut.sp

* SUPPLY AND REFERENCE
* GM2 has a supply of its own, whose current is the two half-pairs' tails.
.param iref=5n vout_p=0.24 vout_n=0.24
vdd VDD 0 {vdd}
vdd2 VDD2 0 {vdd}
iref 0 IREF {iref}

* The control-well servo's inputs sit on VCQ, where it rests; GM2 sees none of it.
xbias VDD 0 IREF VBP VBPC VG1 VG2 VOCM VOCR VCQ VCQ VCQ VCQ VCR slabdcm_bias
xgm2 VDD2 0 OUTP OUTN VOCR VG2 VBP slabdcm_gm2

* OUTPUTS
* Each output sits at its operating level plus a swept step.
vqp QP 0 {vout_p}
vhp OUTP QP 0
vqn QN 0 {vout_n}
vhn OUTN QN 0

.control
set wr_vecnames
set wr_singlescale
op
let itail = -i(vdd2)/2
print itail

save i(vhp) i(vhn) outp outn vocr
dc vhp -0.12 0.12 0.005
let well = v(outp) - v(vocr)
let iout = i(vhp)
wrdata gm2p.txt well iout
dc vhn -0.12 0.12 0.005
let well = v(outn) - v(vocr)
let iout = i(vhn)
wrdata gm2n.txt well iout
.endc

.include settings.sp
.end
