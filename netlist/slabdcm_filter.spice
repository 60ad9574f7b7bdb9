* slabdcm_filter
.include slabdcm_wires.spice
.include slabdcm_cd.spice

.subckt slabdcm_filter VDD VSS INP INN OUTP OUTN IREF VC VCQ VBP VBPC
xcore VDD VSS INP INN VG1 VBP VBPC VOCM VC OUTP OUTN slabdcm_core
xgm2 VDD VSS OUTP OUTN VOCR VG2 VBP slabdcm_gm2
xbias VDD VSS IREF VBP VBPC VG1 VG2 VOCM VOCR VCQ INP INN VC VCR slabdcm_bias
xcd OUTP OUTN VSS slabdcm_cd

* REPLICA WELLS
* The drawn wells of the VG1 servo's two PU replicas in xbias meet the substrate in a junction that the kit's
* MOS models leave out and that Magic does not extract, so it is modelled here, for two wells of about 410 um2.
xdvcr VSS VCR sky130_fd_pr__model__parasitic__diode_ps2nw area=820 pj=200

* ESTIMATED WIRE LOADS
xwires VSS INP INN OUTP OUTN VC VG1 VG2 VBP VBPC VOCM VOCR VCQ slabdcm_filter_wires
.ends
