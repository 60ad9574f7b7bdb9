* LOOP GAIN PROBES
* A current into each servo's controlled node, and a capacitor that can hold its sensed node. The loop gain is
* the node impedance with the sensed node held over the impedance with it free, less one (Blackman). All of
* them act in ac only.
.param ag1=0 ag2=0 acm=0 acr=0 hold1=0 hold2=0 holdcm=0 holdvc=0
iloop1 0 xdut.xfilter.vg1 dc 0 ac {ag1}
iloop2 0 xdut.xfilter.vg2 dc 0 ac {ag2}
iloopcm 0 xdut.vc dc 0 ac {acm}
iloopcr 0 xdut.xfilter.vcr dc 0 ac {acr}
cloop1 xdut.xfilter.xbias.vr1 0 {hold1}
cloop2 xdut.xfilter.xbias.vr2 0 {hold2}
cloopcm xdut.xfilter.xcore.ve 0 {holdcm}
cloopvc xdut.vc 0 {holdvc}
