* slabdcm bias mirror: current of a test TU on VBP and on VBPC over its 2 nA share of IREF
.include ../netlist/slabdcm_bias.spice

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref 0 IREF 5n

* The control-well servo's inputs sit on VCQ, where it rests
xdut VDD 0 IREF VBP VBPC VG1 VG2 VOCM VOCR VCQ VCQ VCQ VCQ VCR slabdcm_bias

* TEST UNITS
* One TU from VDD on each diode, its drain held at mid-supply through a 0 V source
vmid MID 0 {vdd/2}
xtp TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
vtp TP MID 0
xtc TC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
vtc TC MID 0

.control
op
let vbp_ratio = i(vtp)/2n
let vbpc_ratio = i(vtc)/2n
print vbp_ratio vbpc_ratio
let mirror_ratio = vbp_ratio
if abs(vbpc_ratio - 1) > abs(vbp_ratio - 1)
  let mirror_ratio = vbpc_ratio
end
print mirror_ratio
.endc
.end
