* slabdcm
.include slabdcm_filter.spice

.subckt slabdcm VDD VSS INP INN OUTP OUTN IREF TM_OPEN TM_OBS ATP1 ATP2
xfilter VDD VSS INP INN OUTP OUTN IREF VC VCQ VBP VBPC slabdcm_filter
xtm VDD VSS TM_OPEN TM_OBS VC VCQ VBPC VBP OUTP OUTN ATP1 ATP2 slabdcm_testmode
.ends
