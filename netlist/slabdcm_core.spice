* slabdcm_core
.include slabdcm_gm1.spice
.include slabdcm_extractor.spice
.include slabdcm_cmamp.spice

.subckt slabdcm_core VDD VSS INP INN VG1 VBP VBPC VOCM VC OUTP OUTN
xgm1 VDD VSS INP INN VC VG1 VBP VOCM OUTP OUTN slabdcm_gm1
xext VDD VSS INP INN VG1 VBPC VE slabdcm_extractor
xcma VDD VSS VE VC VG1 VBPC slabdcm_cmamp
.ends
