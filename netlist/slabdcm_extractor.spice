* slabdcm_extractor

.subckt slabdcm_extractor VDD VSS INP INN VG1 VBPC VE
* One PU a side at the pair's density of 1 nA per PU, so VE sits at the pair's source level
xa VSS VG1 VE INP sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xb VSS VG1 VE INN sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484

* TAIL
* Two TU (4 nA) shared with the CM amplifier's feedback device, which adds two more PU on VE
xt1 VE VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt2 VE VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends
