* slabdcm_bias

.subckt slabdcm_bias VDD VSS IREF VBP VBPC VG1 VG2 VOCM VOCR VCQ INP INN VC VCR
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
* A Gm-C integrator holds VC at the input CM at DC: it integrates VC - (INP + INN)/2 onto C_X and drives VCR,
* the wells of the VG1 servo's replica, so that the extractor and the feedback device split their tail by their
* widths. Its transconductance is the input pair's, I_T/(2 n U_T), divided by the ratio of the dividers to the
* loads, so the loop crosses over at 0.05 to 0.08 Hz, set by the tail, U_T, a ratio of units and C_X. Every
* current of the servo comes from the mirror tree. X and its twin Q carry the same devices near the same
* level, so their junction and gmin currents cancel.

* Low-density line VN: one TU into twenty NU in parallel, 0.4 nA a square, for the servo's pA currents
xvn1 VN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xvn2 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvn3 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvn4 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvn5 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvn6 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvn7 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvn8 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvn9 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvn10 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvn11 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvn12 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvn13 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvn14 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvn15 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvn16 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvn17 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvn18 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvn19 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvn20 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvn21 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Input pair on 21 pA. The VC side is 20/26 of the inputs' width, so VC settles n U_T ln(1.3) above the input
* CM and the fast loop's L/(1 + L) is made up. Each finger is drawn as a device of its own, and ngspice puts
* gmin on each finger's junctions once extracted. The pair therefore has few wide fingers, because gmin on the
* tail node adds to the 21 pA tail (48 fingers of 1.4 um put 9 pA there and made the servo 1.4 times faster at
* the default gmin). PA and PB have four fingers each, so their junction and gmin currents cancel.
xsv PB VC ST VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=4 nf=4 as=8.12 ad=8.12 ps=58.32 pd=58.32   ; fingers of 7 um
xsp PA INP ST VSS sky130_fd_pr__nfet_01v8_lvt w=18.2 l=4 nf=2 as=5.278 ad=5.278 ps=37.56 pd=37.56   ; fingers of 9.1 um
xsn PA INN ST VSS sky130_fd_pr__nfet_01v8_lvt w=18.2 l=4 nf=2 as=5.278 ad=5.278 ps=37.56 pd=37.56
xst ST VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; 0.21 NU on VN, 21 pA

* Loads: three strings of five 0.84/20 pfet_01v8_lvt in series, the unit of the dividers below, so the
* division is a ratio of units; 252 um2 a load against the pfet_01v8_lvt mismatch
xla1 VDD VDD PA PA slabdcm_pstring
xla2 VDD VDD PA PA slabdcm_pstring
xla3 VDD VDD PA PA slabdcm_pstring
xlb1 VDD VDD PB PB slabdcm_pstring
xlb2 VDD VDD PB PB slabdcm_pstring
xlb3 VDD VDD PB PB slabdcm_pstring

* Division by 12.5: 21 units in series from each load's gate line, the CM side into Q, the VC side into X,
* about 2 pA each. The loads' density stays above the pfet_01v8_lvt leakage at VSG = 0 at ff_hot. A longer
* divider at less current would put the junction and gmin currents of its inner nodes near its own current,
* and make the loop's speed gmin's.
xdq1 VDD VDD PA DQ1 slabdcm_pdiv
xdq2 VDD DQ1 PA DQ2 slabdcm_pdiv
xdq3 VDD DQ2 PA Q slabdcm_pdiv
xdx1 VDD VDD PB DX1 slabdcm_pdiv
xdx2 VDD DX1 PB DX2 slabdcm_pdiv
xdx3 VDD DX2 PB X slabdcm_pdiv

* Q is a diode of six 0.84/20 nfet_01v8_lvt in series, dense enough to stay above 3.5 U_T at ff_hot; X
* sinks a copy of Q's current. Leakage and gmin on X and Q are equal and cancel.
xkq1 Q Q KQ1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xkq2 KQ1 Q KQ2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xkq3 KQ2 Q KQ3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xkq4 KQ3 Q KQ4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xkq5 KQ4 Q KQ5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xkq6 KQ5 Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xkx1 X Q KX1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xkx2 KX1 Q KX2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xkx3 KX2 Q KX3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xkx4 KX3 Q KX4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xkx5 KX4 Q KX5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xkx6 KX5 Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* Hold level VH: one TU into an nfet_01v8_lvt diode of Q's density, quiet and fast after power-up. A replica
* that follows Q more closely would also follow the window's change of density, and VCR follows VH.
xh1 VH VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xh2 VH VH VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=20 nf=10 as=16 ad=16 ps=240 pd=240

* Integrator: X held at VH, C_X from X to VCR.
xix1 EX VH VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58   ; about 1 nA at VH
xix2 VCR X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xix3 EX EX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; VSG above 4 U_T at ff_hot
xix4 VCR EX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcx1 X VCR sky130_fd_pr__cap_mim_m3_1 w=187 l=187   ; 70 pF
xcx2 VCR X sky130_fd_pr__cap_mim_m3_2 w=187 l=187   ; 70 pF stacked over it. Its top plate (met5) is on VCR, because its bottom plate is xcx1's top plate (met4, on X).

* ACQUISITION AFTER POWER-UP
* SET follows VDD up through C_T and is then discharged by one 0.42/20 unit on VN (about 8 pA), so a window
* of about half a second opens at a fast VDD rise (a 100 us ramp), also after a dropout, because C_T takes SET
* down with VDD. A slow rise (a 1 s ramp) opens none. While SET is high a second tail of 5 nA runs the pair,
* which multiplies the servo's transconductance and slew rate by up to two hundred; at ss_cold and an input CM
* of 0.22 V the tail runs out of room and does less.
xwt WT IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58   ; five NU, 5 nA
xws ST SET WT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xct SET VDD sky130_fd_pr__cap_mim_m3_1 w=71 l=71   ; 10 pF
xts SET VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   ; about 8 pA
.ends

* SEVEN-UNIT DIVIDER
.subckt slabdcm_pdiv VDD TOP G BOTTOM
xu1 TOP G U1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xu2 U1 G U2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xu3 U2 G U3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xu4 U3 G U4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xu5 U4 G U5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xu6 U5 G U6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xu7 U6 G BOTTOM VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

* FIVE-UNIT STRING
.subckt slabdcm_pstring VDD TOP G BOTTOM
xu1 TOP G U1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xu2 U1 G U2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xu3 U2 G U3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xu4 U3 G U4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xu5 U4 G BOTTOM VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends
