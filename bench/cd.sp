* slabdcm cd: capacitance of each output to VSS, and between the outputs, at 1 kHz
.include ../netlist/slabdcm_cd.spice

* Both outputs driven alike, so C_D carries no current and each source feeds its output's capacitance to VSS
vcp OUTP1 0 dc {vdd/2} ac 1
vcn OUTN1 0 dc {vdd/2} ac 1
x1 OUTP1 OUTN1 0 slabdcm_cd

* OUTN held, so its source carries the current through C_D alone
vdp OUTP2 0 dc {vdd/2} ac 1
vdn OUTN2 0 dc {vdd/2} ac 0
x2 OUTP2 OUTN2 0 slabdcm_cd

.control
ac lin 1 1k 1k
let omega = 2*pi*1k
let cp_ff = -1e15*imag(i(vcp))/omega
let cn_ff = -1e15*imag(i(vcn))/omega
let balance = cp_ff/cn_ff
let cpn_pf = 1e12*imag(i(vdn))/omega
print cp_ff cn_ff balance cpn_pf
.endc
.end
