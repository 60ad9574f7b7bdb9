* slabdcm_gm1

.subckt slabdcm_gm1 VDD VSS INP INN VC VG1 VBP VOCM OUTP OUTN
* INPUT PAIR
* Pair unit PU: pfet_01v8 400/0.21 in 10 fingers of 40 um with drains at both ends, so every source
* diffusion lies between two gates and its well junction has no long side. L = 0.21 um is in the
* 0.18 to 0.25 um model bin, which carries three to five times the current of L = 0.25 um at about
* the same gds. At ss_cold six PU carry 6 nA with the gate servo 0.116 V above VSS.
xa1 OUTN VG1 S1 INP sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484   ; INP device drains into OUTN, so OUTP follows INP
xa2 OUTN VG1 S1 INP sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xa3 OUTN VG1 S1 INP sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xa4 OUTN VG1 S1 INP sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xa5 OUTN VG1 S1 INP sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xa6 OUTN VG1 S1 INP sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xb1 OUTP VG1 S1 INN sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xb2 OUTP VG1 S1 INN sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xb3 OUTP VG1 S1 INN sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xb4 OUTP VG1 S1 INN sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xb5 OUTP VG1 S1 INN sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xb6 OUTP VG1 S1 INN sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484

* INPUT TAIL
* Tail unit TU: pfet_01v8_lvt 4/8 at 2 nA, under 1 nS each at ss_cold with 0.14 V across it
xt1 S1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; six TU, 12 nA
xt2 S1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt3 S1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt4 S1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt5 S1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt6 S1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* CONTROL PAIR
* Same units as the input pair, both wells on VC, with a tail of its own
xc1 OUTP VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xc2 OUTP VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xc3 OUTP VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xc4 OUTP VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xc5 OUTP VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xc6 OUTP VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xd1 OUTN VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xd2 OUTN VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xd3 OUTN VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xd4 OUTN VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xd5 OUTN VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xd6 OUTN VG1 S2 VC sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484

* CONTROL TAIL
xu1 S2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; six TU, 12 nA
xu2 S2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu3 S2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu4 S2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu5 S2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu6 S2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ACTIVE LOADS
* Load unit LU: nfet_01v8_lvt 15/20 at 2 nA. Twelve a side for the 24 nA that the pairs and GM2 bring.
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
xlp12 OUTP VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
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
xln12 OUTN VOCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
.ends
