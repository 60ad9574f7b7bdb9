* slabdcm_filter
.include slabdcm_wires.spice
.include slabdcm_cd.spice

.subckt slabdcm_filter VDD VSS INP INN OUTP OUTN IREF VC VCQ VBP VBPC
xcore VDD VSS INP INN VG1 VBP VBPC VOCM VC OUTP OUTN slabdcm_core
xgm2 VDD VSS OUTP OUTN VOCR VG2 VBP slabdcm_gm2
xbias VDD VSS IREF VBP VBPC VG1 VG2 VOCM VOCR VCQ INP INN VC slabdcm_bias
xcd OUTP OUTN VSS slabdcm_cd

* ESTIMATED WIRE LOADS
xwires VSS INP INN OUTP OUTN VC VG1 VG2 VBP VBPC VOCM VOCR VCQ slabdcm_filter_wires
.ends
