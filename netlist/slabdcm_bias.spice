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
* One TU into one load unit (nfet_01v8_lvt 15/20), diode connected. Each output load is twelve such units carrying twelve TU,
* so the load gate line sits exactly where the loads balance the pfet currents with the output at VOCM.
xp3 VOCM VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn3 VOCM VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58

* GM2 WELL REFERENCE VOCR
* The same diode as VOCM at twice the current. It carries the GM2 reference wells. With pfet_01v8 units those
* wells injected about 0.6 nA of junction current at 70 C, which lifted VOCM and pulled the outputs 120 mV low
* when they shared the load gate line, so the load gates keep a diode of their own.
xp9 VOCR VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp10 VOCR VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn9 VOCR VOCR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xn10 VOCR VOCR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58

* CONTROL-WELL REFERENCE VCQ
* Five TU into two LU. VCQ is the replica well of the GM1 gate servo and the level that TM_OPEN forces on VC.
* It sits at the nominal input CM (0.27 V) at tt, where VC then settles within 2 mV of the input CM. It is a
* diode level, so it moves from 0.32 V at ss_cold to 0.22 V at ff_hot while the input CM stays put.
xp4a VCQ VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp4b VCQ VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp4c VCQ VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp4d VCQ VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp4e VCQ VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn4a VCQ VCQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xn4b VCQ VCQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58

* GM1 GATE SERVO
* Replica of two pair units (wells on VCQ) on one TU, at the pair's 1 nA per PU. The sense unit SU (0.42/20 at
* 2 nA) holds the replica source at its own VGS: 0.46 V at ss_cold, 0.35 V at ff_hot, which follows the tail
* headroom. VG1 is then 0.10 V at ss_cold and 0.28 V at ff_hot, so the sense device stays saturated.
xp5 VR1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xr1a VSS VG1 VR1 VCQ sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xr1b VSS VG1 VR1 VCQ sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xn5 VG1 VR1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp6 VG1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* GM2 GATE SERVO
* Replica: one 8/4 finger of the GM2 unit (well on VOCR) on one TU, at GM2's 2 nA per finger
xp7 VR2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xr2 VSS VG2 VR2 VOCR sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=1.2 ad=1.4 ps=8.8 pd=10.6
xn6 VG2 VR2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp8 VG2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ESTIMATED WIRE LOADS
xwires VSS VBP VBPC VG1 VG2 VR1 VR2 VOCM VOCR VCQ slabdcm_bias_wires
.ends
