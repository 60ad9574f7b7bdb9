* slabdcm_gm2
.include slabdcm_wires.spice

.subckt slabdcm_gm2 VDD VSS OUTP OUTN VOCR VG2 VBP
* HALF-PAIR ON OUTP
* Each device is ten PU (five of 800/0.35) at 10 nA, so GM2 returns gmb/2 of 10 nA per volt of OUTP - VOCR.
* The output device's well and drain are both on OUTP. The reference wells sit on VOCR.
xop1 OUTP VG2 SP OUTP sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78
xop2 OUTP VG2 SP OUTP sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78
xop3 OUTP VG2 SP OUTP sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78
xop4 OUTP VG2 SP OUTP sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78
xop5 OUTP VG2 SP OUTP sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78
xrp1 VSS VG2 SP VOCR sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78
xrp2 VSS VG2 SP VOCR sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78
xrp3 VSS VG2 SP VOCR sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78
xrp4 VSS VG2 SP VOCR sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78
xrp5 VSS VG2 SP VOCR sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78

* TAIL ON OUTP
* Two groups of five TU, 20 nA, twice the input tail
xtp1 SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtp2 SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtp3 SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtp4 SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtp5 SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtp6 SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtp7 SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtp8 SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtp9 SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtp10 SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* HALF-PAIR ON OUTN
xon1 OUTN VG2 SN OUTN sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78
xon2 OUTN VG2 SN OUTN sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78
xon3 OUTN VG2 SN OUTN sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78
xon4 OUTN VG2 SN OUTN sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78
xon5 OUTN VG2 SN OUTN sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78
xrn1 VSS VG2 SN VOCR sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78
xrn2 VSS VG2 SN VOCR sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78
xrn3 VSS VG2 SN VOCR sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78
xrn4 VSS VG2 SN VOCR sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78
xrn5 VSS VG2 SN VOCR sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=80 as=116 ad=118.9 ps=823.2 pd=843.78

* TAIL ON OUTN
xtn1 SN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn2 SN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn3 SN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn4 SN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn5 SN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn6 SN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn7 SN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn8 SN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn9 SN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn10 SN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ESTIMATED WIRE LOADS
xwires VSS SP SN OUTP OUTN VOCR slabdcm_gm2_wires
.ends
