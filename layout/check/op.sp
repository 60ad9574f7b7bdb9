* slabdcm_core operating point: supply current with every port held
xdut VDD VSS INP INN VG1 VBP VBPC VOCM VC OUTP OUTN slabdcm_core
vdd VDD 0 {vdd}
vss VSS 0 0
vinp INP 0 0.22
vinn INN 0 0.22
vg1 VG1 0 0
vbp VBP 0 {vdd - 0.3}
vbpc VBPC 0 {vdd - 0.3}
vocm VOCM 0 0.3
vc VC 0 0.22
voutp OUTP 0 0.3
voutn OUTN 0 0.3

.control
op
let idd_na = -i(vdd) * 1e9
let ve_mv = v(xdut.VE) * 1e3
let s1_mv = v(xdut.xgm1.S1) * 1e3
let s2_mv = v(xdut.xgm1.S2) * 1e3
print idd_na ve_mv s1_mv s2_mv
.endc
.end
