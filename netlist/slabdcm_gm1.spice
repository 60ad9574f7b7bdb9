* slabdcm_gm1
.include slabdcm_wires.spice

.subckt slabdcm_gm1 VDD VSS INP INN VC VG1 VBP VOCM OUTP OUTN
* INPUT PAIR
* Pair unit PU: pfet_01v8 400/0.35 in 40 fingers of 10 um with drains at both ends. At ss_cold, gate at VSS, source
* at 0.46 V and well at 0.22 V, one PU carries about 1.6 nA, so five PU reach 5 nA with the servo off its rail.
* L = 0.35 um keeps the well near 2 pF a PU; at L = 1 um the same current needs 25 times the area.
* ps and pd include the gate edges because the kit model (permod = 1) takes them out again.
xa1 OUTN VG1 S1 INP sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18   ; INP device drains into OUTN, so OUTP follows INP
xa2 OUTN VG1 S1 INP sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18
xa3 OUTN VG1 S1 INP sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18
xa4 OUTN VG1 S1 INP sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18
xa5 OUTN VG1 S1 INP sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18
xb1 OUTP VG1 S1 INN sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18
xb2 OUTP VG1 S1 INN sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18
xb3 OUTP VG1 S1 INN sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18
xb4 OUTP VG1 S1 INN sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18
xb5 OUTP VG1 S1 INN sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18

* INPUT TAIL
* Tail unit TU: pfet_01v8_lvt 4/8 at 2 nA, about 2.8 nS for 12 nA at VSD = 0.14 V (ss_cold). Six TU rather than the
* five that GM2 at 20 nA asks for, to make up the output node conductance.
xt1 S1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; six TU, 12 nA
xt2 S1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt3 S1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt4 S1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt5 S1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt6 S1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* CONTROL PAIR
* Same units as the input pair, both wells on VC, with a tail of its own
xc1 OUTP VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18
xc2 OUTP VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18
xc3 OUTP VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18
xc4 OUTP VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18
xc5 OUTP VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18
xd1 OUTN VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18
xd2 OUTN VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18
xd3 OUTN VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18
xd4 OUTN VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18
xd5 OUTN VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 as=58 ad=60.9 ps=411.6 pd=432.18

* CONTROL TAIL
xu1 S2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; six TU, 12 nA
xu2 S2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu3 S2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu4 S2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu5 S2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu6 S2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ACTIVE LOADS
* Load unit LU: nfet_01v8_lvt 15/20. Eleven a side for the 22 nA that the pairs and GM2 bring (3300 um2 for flicker).
* Gates on VOCM, the diode of the load replica in the bias block, so the loads balance the pfets at VOCM.
xlp1 OUTP VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xlp2 OUTP VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xlp3 OUTP VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xlp4 OUTP VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xlp5 OUTP VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xlp6 OUTP VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xlp7 OUTP VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xlp8 OUTP VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xlp9 OUTP VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xlp10 OUTP VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xlp11 OUTP VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xln1 OUTN VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xln2 OUTN VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xln3 OUTN VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xln4 OUTN VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xln5 OUTN VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xln6 OUTN VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xln7 OUTN VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xln8 OUTN VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xln9 OUTN VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xln10 OUTN VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xln11 OUTN VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58

* ESTIMATED WIRE LOADS
xwires VSS S1 S2 INP INN VC OUTP OUTN slabdcm_gm1_wires
.ends
