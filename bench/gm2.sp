* slabdcm gm2: signed conductance of each GM2 half-pair at its output, biased by the bias block's schematic
.include ../netlist/slabdcm_gm2.spice
.include ../netlist/slabdcm_bias.spice

* SUPPLY AND BIAS
* The control-well servo's inputs sit on VCQ, where it rests; GM2 sees none of it.
.param iref=5n
vdd VDD 0 {vdd}
iref 0 IREF {iref}
xbias VDD 0 IREF VBP VBPC VG1 VG2 VOCM VOCR VCQ VCQ VCQ VCQ slabdcm_bias
xdut VDD 0 OUTP OUTN VOCR VG2 VBP slabdcm_gm2

* OUTPUTS
* Each output is held at a level plus a swept step. The level is set to VOCM after a first operating point,
* since the loads hold the outputs there.
vqp QP 0 0.24
vhp OUTP QP 0
vqn QN 0 0.24
vhn OUTN QN 0

.options abstol=1e-15 reltol=1e-5 vntol=1e-8

.control
op
let level_v = v(vocm)
print level_v
alter vqp dc = level_v
alter vqn dc = level_v

* CONDUCTANCE OF EACH HALF
* i(vhp) is the current out of the block at OUTP, so the current into the output is its negative. Each half
* prints under one name, which judges the worse of the two.
dc vhp -10m 10m 10m
let gm2_ns = -1e9 * (i(vhp)[2] - i(vhp)[0]) / 20m
print gm2_ns
dc vhn -10m 10m 10m
let gm2_ns = -1e9 * (i(vhn)[2] - i(vhn)[0]) / 20m
print gm2_ns
.endc
.end
