* slabdcm_testmode
.include slabdcm_wires.spice

.subckt slabdcm_testmode VDD VSS TM_OPEN TM_OBS VC VCQ VBPC VBP OUTP OUTN ATP1 ATP2
* TM_OPEN
* Forces the control wells to VCQ and pulls VBPC to VDD, which stops the extractor tail and the CM-amplifier
* current source. The gain device then turns off as VE falls, so the switch carries no DC current.
xs1 VC TM_OPEN VCQ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs2 VBPC TM_OPEN VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* VC FOLLOWER TO ATP1
* pfet_01v8_lvt follower with its well on its source (gain near 1), five TU of bias. The bias only flows
* through the TM_OBS switch at the drain, so the follower draws nothing while TM_OBS is low.
xi1 F1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58
xf1 D1 VC F1 F1 sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xe1 D1 TM_OBS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xa1 F1 TM_OBS ATP1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* OUTPUT CM FOLLOWER TO ATP2
* Two followers on OUTP and OUTN share a source, which follows the mean of the outputs
xi2 F2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58
xf2 D2 OUTP F2 F2 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xf3 D2 OUTN F2 F2 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xe2 D2 TM_OBS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xa2 F2 TM_OBS ATP2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ESTIMATED WIRE LOADS
xwires VSS F1 F2 ATP1 ATP2 slabdcm_testmode_wires
.ends
