* slabdcm_cmamp

.subckt slabdcm_cmamp VDD VSS VE VC VG1 VBPC
* Feedback device: two PU on VE with the well on VC. The loop holds VE still, so VC must move by
* minus the input CM for the four PU on VE to keep their current.
xf1 VSS VG1 VE VC sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xf2 VSS VG1 VE VC sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484

* Gain device: six of the servo sense unit SU (nfet_01v8_lvt 0.42/20), written out and run at the
* sense unit's 2 nA each, so VE settles at the servo's source level VR1
xg1 VC VE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xg2 VC VE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xg3 VC VE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xg4 VC VE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xg5 VC VE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xg6 VC VE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* CURRENT BOOST
* Six TU (12 nA) on VBPC, which test mode pulls to VDD. Twice the gain current of a plain
* three-transistor stage, because the loop gain at VC is set by gm of the gain device over the
* output conductance of the gain and boost devices.
xb1 VC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xb2 VC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xb3 VC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xb4 VC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xb5 VC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xb6 VC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends
