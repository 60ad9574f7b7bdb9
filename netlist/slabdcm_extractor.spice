* slabdcm_extractor
.include slabdcm_wires.spice

.subckt slabdcm_extractor VDD VSS INP INN VG1 VBPC VE
* One PU a side at 1 nA, the input pair's current density, so VE sits at the pair source
xa VSS VG1 VE INP sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18
xb VSS VG1 VE INN sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18

* TAIL
* Two TU (4 nA) shared with the CM amplifier's feedback device, which adds two more PU on VE
xt1 VE VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt2 VE VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ESTIMATED WIRE LOADS
xwires VSS INP INN VE slabdcm_extractor_wires
.ends
