* slabdcm_wires
* Estimated capacitance to VSS of the wires between the blocks, which are drawn and extracted one by one; no
* layout of the channel's top level holds these wires yet.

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

