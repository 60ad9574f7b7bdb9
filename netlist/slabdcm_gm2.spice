* slabdcm_gm2

.subckt slabdcm_gm2 VDD VSS OUTP OUTN VOCR VG2 VBP
* HALF-PAIR ON OUTP
* GM2 unit: pfet_01v8_lvt 48/4 in six fingers of 8 um. Its gmb/I stays at 0.69 to 0.71 of the pair unit's
* over the corners, so the gain tracks, and its source junction is under 0.1 % of the pfet_01v8 arrays'
* at the same current. A pfet_01v8 half-pair would need 30 PU a device at ss_cold and its wells would load
* each output with about 20 nS of junction at ff_hot.
* The output device's well and drain are both on OUTP, so its VSD equals its well forward bias (0.17 V).
xop OUTP VG2 SP OUTP sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=6 as=7.2 ad=8.4 ps=52.8 pd=60.8   ; 12 nA at balance
xrp VSS VG2 SP VOCR sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=6 as=7.2 ad=8.4 ps=52.8 pd=60.8

* TAIL ON OUTP
* Twelve TU, 24 nA. GM2 returns gmb/2 of one 12 nA device per volt of OUTP - VOCR, which with the output
* node's own conductance balances the input pair's gmb/2 at 0 dB.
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
xtp11 SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtp12 SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* HALF-PAIR ON OUTN
xon OUTN VG2 SN OUTN sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=6 as=7.2 ad=8.4 ps=52.8 pd=60.8
xrn VSS VG2 SN VOCR sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=6 as=7.2 ad=8.4 ps=52.8 pd=60.8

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
xtn11 SN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn12 SN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends
