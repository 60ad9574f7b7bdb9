* slabdcm_bias
.include slabdcm_wires.spice

.subckt slabdcm_bias VDD VSS IREF VBP VBPC VG1 VG2 VOCM VOCR VCQ
* MIRROR TREE
* nfet unit NU: 2/8 at 1 nA. pfet unit TU: pfet_01v8_lvt 4/8 at 2 nA, long and wide enough to stay in weak inversion with VSD >= 0.14 V
xn0a IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; IREF diode, 5 NU for 5 nA
xn0b IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn0c IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn0d IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn0e IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* VBP: pfet diode of one TU fed by two NU (2 nA)
xn1a VBP IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn1b VBP IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* VBPC: a separate diode for the extractor tail and the CM-amplifier current source, so that test mode can pull it to VDD alone
xn2a VBPC IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2b VBPC IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp2 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* LOAD REPLICA AND VOCM
* One TU into one load unit (nfet_01v8_lvt 15/20), diode connected. Each output load is eleven such units carrying eleven TU,
* so the load gate line sits exactly where the loads balance the pfet currents with the output at VOCM.
xp3 VOCM VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn3 VOCM VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58

* GM2 WELL REFERENCE VOCR
* The same diode as VOCM at twice the current. It carries the GM2 reference wells, whose forward-biased
* junctions inject about 0.6 nA at 70 C. On the load gate line that current lifted VOCM and pulled the outputs
* 120 mV low, so the load gates keep a diode of their own.
xp9 VOCR VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp10 VOCR VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn9 VOCR VOCR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xn10 VOCR VOCR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58

* CONTROL-WELL REFERENCE VCQ
xp4 VCQ VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; VCQ, the same diode as VOCM
xn4 VCQ VCQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58

* GM1 GATE SERVO
* Replica of two pair units (bulk at VCQ) on one TU. The sense nfet (0.42/20 at 2 nA) holds the replica source at its
* own VGS: 0.46 V at ss_cold, 0.35 V at ff_hot, which follows the tail headroom and cuts the well forward bias when hot.
xp5 VR1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xr1 VSS VG1 VR1 VCQ sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78
xn5 VG1 VR1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp6 VG1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* GM2 GATE SERVO
xp7 VR2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xr2 VSS VG2 VR2 VOCR sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78
xn6 VG2 VR2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp8 VG2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ESTIMATED WIRE LOADS
xwires VSS VBP VBPC VG1 VG2 VR1 VR2 VOCM VOCR VCQ slabdcm_bias_wires
.ends
