* Verilog-A channel with the fitted parameters of settings.sp
.model channel slabdcm_channel gin={gin} fwell={fwell} cin={cin} gix={gix} cix={cix}
+ i1={i1} n1={n1} vos1={vos1} vicm={vicm} gcm={gcm} ccm={ccm}
+ i2={i2} n2={n2} vocr={vocr} vos2={vos2} vocm={vocm}
+ gpar={gpar} cd={cd} co={co} svw={svw} kvf={kvf}
nmodel INP INN OUTP OUTN channel
