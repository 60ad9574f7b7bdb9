* slabdcm_wires
* Estimated wire and n-well-to-substrate capacitance of the blocks that are not drawn, to VSS. The kit's
* MOS models carry no well-to-substrate junction, so the wells of the bulk-driven devices are counted here
* too (0.1 fF/um2 of well and 0.5 fF/um of well edge). The core is drawn and extracted instead.

.subckt slabdcm_gm2_wires VSS SP SN OUTP OUTN VOCR
csp SP VSS 0.5p
csn SN VSS 0.5p
coutp OUTP VSS 0.8p
coutn OUTN VSS 0.8p
cvocr VOCR VSS 0.8p
.ends

.subckt slabdcm_bias_wires VSS VBP VBPC VG1 VG2 VR1 VR2 VOCM VOCR VCQ VCR X Q SET
cvbp VBP VSS 0.1p
cvbpc VBPC VSS 0.05p
cvg1 VG1 VSS 0.05p
cvg2 VG2 VSS 0.05p
cvr1 VR1 VSS 0.2p
cvr2 VR2 VSS 0.2p
cvocm VOCM VSS 0.1p
cvocr VOCR VSS 0.1p
cvcq VCQ VSS 0.1p
cvcr VCR VSS 0.1p
cx X VSS 0.05p
cq Q VSS 0.05p
cset SET VSS 0.02p
.ends

.subckt slabdcm_filter_wires VSS INP INN OUTP OUTN VC VG1 VG2 VBP VBPC VOCM VOCR VCQ
cinp INP VSS 0.1p
cinn INN VSS 0.1p
coutp OUTP VSS 0.2p
coutn OUTN VSS 0.2p
cvc VC VSS 0.1p
cvg1 VG1 VSS 0.2p
cvg2 VG2 VSS 0.2p
cvbp VBP VSS 0.3p
cvbpc VBPC VSS 0.1p
cvocm VOCM VSS 0.2p
cvocr VOCR VSS 0.2p
cvcq VCQ VSS 0.1p
.ends

.subckt slabdcm_testmode_wires VSS VBN VBT F1 F2 ATP1 ATP2
cvbn VBN VSS 0.02p
cvbt VBT VSS 0.02p
cf1 F1 VSS 0.05p
cf2 F2 VSS 0.05p
catp1 ATP1 VSS 0.1p
catp2 ATP2 VSS 0.1p
.ends
