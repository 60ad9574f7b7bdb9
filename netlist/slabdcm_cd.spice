* slabdcm_cd

.subckt slabdcm_cd OUTP OUTN VSS
* C_D = 4 x 7.2 pF between the outputs. With G2 near 60 nS a side this puts the pole near 170 Hz.
* Each device is drawn as four 30 um units. The dummy units around them have both plates on VSS.
xcd1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcd2 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcd3 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcd4 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=60 l=60
.ends
