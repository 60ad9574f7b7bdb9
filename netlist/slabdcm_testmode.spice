* slabdcm_testmode

.subckt slabdcm_testmode VDD VSS TM_OPEN TM_OBS VC VCQ VBPC VBP OUTP OUTN ATP1 ATP2
* TM_OPEN
* Forces the control wells to VCQ and pulls VBPC to VDD, which stops the extractor tail and the CM-amplifier
* current source. The gain device then turns off as VE falls, so the switch carries no DC current.
xs1 VC TM_OPEN VCQ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs2 VBPC TM_OPEN VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* FOLLOWER BIAS ON TM_OBS
* The follower bias sources sit on the TM_OBS pin, not on VDD. A follower lifts its input by a VSG that spans
* 0.31 V over the corners (0.33 V at ss_cold, 0.02 V at ff_hot), and under a 0.60 V VDD that left no headroom
* for VC near 0.4 V. Only the 2 nA reference comes from VDD, and every current stops when TM_OBS is low.
xr VBR VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; one TU, 2 nA
xrs VBR TM_OBS VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   ; opens the reference with TM_OBS low
xn1a VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; diode of two NU
xn1b VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2a VBT VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; two NU, 2.3 to 3.1 nA with TM_OBS across them
xn2b VBT VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp VBT VBT TM_OBS TM_OBS sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; TU diode, well on TM_OBS

* VC FOLLOWER TO ATP1
* pfet_01v8_lvt follower with its well on its source (gain near 1) on three TU from TM_OBS, 7 to 10 nA with
* 1 V or more across the TU. Its VSD stays above 0.2 V for VC down to 0.2 V at ff_hot, and at ss_cold ATP1
* sits above VDD (0.71 V). With TM_OBS low the bias sources pull its source to VSS and it is off.
xi1a F1 VBT TM_OBS TM_OBS sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xi1b F1 VBT TM_OBS TM_OBS sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xi1c F1 VBT TM_OBS TM_OBS sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xf1 VSS VC F1 F1 sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58   ; L = 1 um keeps DIBL off the gain, W/L = 20 keeps VSD at 0.2 V at ff_hot
xa1 F1 TM_OBS ATP1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* OUTPUT CM FOLLOWER TO ATP2
* Two halves of the VC follower on OUTP and OUTN share a source, which follows the mean of the outputs
xi2a F2 VBT TM_OBS TM_OBS sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xi2b F2 VBT TM_OBS TM_OBS sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xi2c F2 VBT TM_OBS TM_OBS sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xf2 VSS OUTP F2 F2 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58   ; half of xf1 at half its current, same VSG
xf3 VSS OUTN F2 F2 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xa2 F2 TM_OBS ATP2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* PIN PULL-DOWNS
* A floating test pin must read low, or the field could see the CM loop opened. Each pin has eight nfet_01v8
* 0.42/15 in series with their gates on VDD, so they draw nothing from VDD. At ss_cold (0.60 V, 0 C) the
* stack sinks 1.0 nA at 50 mV, ten times a pad leakage of 100 pA, and from a pin at 1.8 V it draws about
* 5 nA at 0.65 V and 27 C, which the tester supplies. L = 15 um because the kit's ss bin of 0.42/20 fails
* its parameter check (Pclm < 0).
xpdo1 TM_OPEN VDD PO1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdo2 PO1 VDD PO2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdo3 PO2 VDD PO3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdo4 PO3 VDD PO4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdo5 PO4 VDD PO5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdo6 PO5 VDD PO6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdo7 PO6 VDD PO7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdo8 PO7 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdb1 TM_OBS VDD PB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdb2 PB1 VDD PB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdb3 PB2 VDD PB3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdb4 PB3 VDD PB4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdb5 PB4 VDD PB5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdb6 PB5 VDD PB6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdb7 PB6 VDD PB7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdb8 PB7 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends
