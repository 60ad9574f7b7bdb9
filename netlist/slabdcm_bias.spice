* slabdcm_bias
.include slabdcm_wires.spice

.subckt slabdcm_bias VDD VSS IREF VBP VBPC VG1 VG2 VOCM VOCR VCQ INP INN VC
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

* CONTROL-WELL QUIESCENT LEVEL VCQ
* Five TU into two LU, near the nominal input CM (0.27 V) at tt. TM_OPEN forces VC to it. It is a diode
* level, from 0.32 V at ss_cold to 0.22 V at ff_hot, and it no longer sets any ratio.
xp4a VCQ VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp4b VCQ VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp4c VCQ VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp4d VCQ VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp4e VCQ VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn4a VCQ VCQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
xn4b VCQ VCQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58

* GM1 GATE SERVO
* Replica of two pair units on one TU, at the pair's 1 nA per PU. The sense unit SU (0.42/20 at 2 nA) holds
* the replica source at its own VGS, as the CM amplifier's gain device holds VE, so the replica sees what the
* extractor sees. Its wells are on VCR, which the control-well servo below sets. VG1 is 0.11 V at ss_cold
* and 0.28 V at ff_hot, so the sense device stays saturated.
xp5 VR1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xr1a VSS VG1 VR1 VCR sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xr1b VSS VG1 VR1 VCR sky130_fd_pr__pfet_01v8 w=400 l=0.21 nf=10 as=58 ad=70 ps=403 pd=484
xn5 VG1 VR1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp6 VG1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* GM2 GATE SERVO
* Replica: one 8/4 finger of the GM2 unit (well on VOCR) on one TU, at GM2's 2 nA per finger
xp7 VR2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xr2 VSS VG2 VR2 VOCR sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=1.2 ad=1.4 ps=8.8 pd=10.6
xn6 VG2 VR2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp8 VG2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* CONTROL-WELL SERVO
* Integrates VC - (INP + INN)/2 onto VCR, so that VC sits at the input CM at DC whatever the corner, the
* temperature or the mismatch, and the extractor and the feedback device split their tail by their widths.
* XP is the input CM low-passed on a gate, XN is the integrator's summing node and C_M its capacitor. The loop
* crosses over at 0.05 to 0.15 Hz in simulation, so at 2 Hz and above VC still moves by minus the input CM.
* The inputs are pseudo-differential (sources on VSS): a tail would leave no room under an input at 0.22 V.
xo1 OD XP VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=5 nf=13 as=7.54 ad=7.54 ps=59.54 pd=59.54   ; 13 fingers against 10: VC settles 6 to 8 mV above the input CM
xo2 VCR XN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 nf=10 as=5.8 ad=5.8 ps=45.8 pd=45.8
xo3 OD OD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 as=4.64 ad=4.64 ps=32.58 pd=32.58   ; 320 um2 against the load's mismatch
xo4 VCR OD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 as=4.64 ad=4.64 ps=32.58 pd=32.58
xcm XN VCR sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcp XP VCQ sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* PSEUDO-RESISTORS
* Three sections of two anti-parallel drain junctions (pfet_01v8 with gate and source on its own well): about
* 8e11 ohm at 70 C and far more when cold. The two from INP and INN average the input CM onto XP.
xra1 RA1 VC VC VC sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xra2 VC RA1 RA1 RA1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xra3 RA2 RA1 RA1 RA1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xra4 RA1 RA2 RA2 RA2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xra5 XN RA2 RA2 RA2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xra6 RA2 XN XN XN sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrp1 RP1 INP INP INP sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrp2 INP RP1 RP1 RP1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrp3 RP2 RP1 RP1 RP1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrp4 RP1 RP2 RP2 RP2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrp5 XP RP2 RP2 RP2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrp6 RP2 XP XP XP sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrn1 RN1 INN INN INN sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrn2 INN RN1 RN1 RN1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrn3 RN2 RN1 RN1 RN1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrn4 RN1 RN2 RN2 RN2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrn5 XP RN2 RN2 RN2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrn6 RN2 XP XP XP sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* FAST SETTLING AT POWER-UP
* The pseudo-resistors would take minutes to bring XP to the input CM after power-up, so for a window after
* power-up XP is tied to INP and INN and XN to VC, and the servo then compares VC with the input CM directly.
* SET starts at VSS and a few tens of pA lift it to VDD, which closes the window after 50 to 170 ms. The switches keep their wells on the driven side,
* so their off junctions sit at zero bias on XP and XN.
xset1 SET VBP SET1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   ; four in series, tens of pA
xset2 SET1 VBP SET2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xset3 SET2 VBP SET3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xset4 SET3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcset VSS SET VSS VSS sky130_fd_pr__pfet_01v8_lvt w=480 l=20 nf=6 as=139 ad=139 ps=962 pd=962   ; MOS capacitor in accumulation, about 80 pF
xsa XN SET VC VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsp XP SET INP INP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsn XP SET INN INN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* ESTIMATED WIRE LOADS
xwires VSS VBP VBPC VG1 VG2 VR1 VR2 VOCM VOCR VCQ VCR XP XN SET slabdcm_bias_wires
.ends
