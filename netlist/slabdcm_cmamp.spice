* slabdcm_cmamp
.include slabdcm_wires.spice

.subckt slabdcm_cmamp VDD VSS VE VC VG1 VBPC
* Feedback device: two PU on VE with the well on VC. The loop holds VE still, so VC must move by exactly
* minus the input CM for the four PU on VE to keep their current.
xf VSS VG1 VE VC sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78

* Gain device: three of the servo sense nfet (0.42/20) written out, 6 nA at the VGS that carries 2 nA in the sense
* device, so VE settles at the servo's source level. One 1.26/20 device would sit 26 mV lower (narrow-width effect).
xg1 VC VE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xg2 VC VE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xg3 VC VE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* CURRENT BOOST
* Three TU (6 nA) on VBPC, which test mode pulls to VDD. Written out because one 12/8 device gives a fifth less
* current and moves VC 50 mV below the input CM.
xb1 VC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xb2 VC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xb3 VC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ESTIMATED WIRE LOADS
xwires VSS VE VC slabdcm_cmamp_wires
.ends
