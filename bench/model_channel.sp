* slabdcm model channel: operating point, input noise, input wells and output node of the channel
.include dut.sp
.include fixture.sp

* INPUT
* Zero-volt sources across the electrodes drive the wells directly and carry their currents.
.param ain=1 aic=0 aod=0 aoc=0
vcm CM 0 {vicm}
vic CMS CM dc 0 ac {aic}
vsn SN CMS 0
vin SP SN dc 0 ac {ain}
vwp SP INP 0
vwn SN INN 0

* OUTPUT NODE PROBES
iop 0 OUTP dc 0 ac {aod + aoc}
ion 0 OUTN dc 0 ac {aoc - aod}

* KLU gives wrong .noise results, so the sparse solver is used.
.options sparse

.control
set wr_vecnames
set wr_singlescale
op
let outp_v = v(outp)
let outn_v = v(outn)
let vocr_v = v(xdut.xfilter.vocr)
let vicm_v = (v(inp) + v(inn))/2
print outp_v outn_v vocr_v vicm_v

noise v(outp, outn) vin dec 10 0.4 200
setplot noise1
wrdata channel_noise.txt inoise_spectrum

* DC GAIN
ac lin 1 0.1 0.1
let gain_dc = real((v(outp) - v(outn))/(v(inp) - v(inn)))
print gain_dc

* INPUT WELLS AT 50 HZ
* INN's current per volt with INP driven alone, then the inputs' current with both driven together
ac lin 1 50 50
let yn = i(vwn)/v(inp)
let inn_g_s = real(yn)
let inn_c_f = real(imag(yn)/(2*pi*frequency))
print inn_g_s inn_c_f
alterparam ain=0
alterparam aic=1
reset
ac lin 1 50 50
let ycm = (i(vwp) + i(vwn))/2
let cm_g_s = real(ycm)
let cm_c_f = real(imag(ycm)/(2*pi*frequency))
print cm_g_s cm_c_f

* OUTPUT NODE
alterparam aic=0
alterparam aod=1
reset
ac lin 1 0.1 0.1
let gout_s = real(1/v(outp))
print gout_s
reset
ac lin 1 10k 10k
let cdm_f = real(imag(1/v(outp))/(2*pi*frequency))
print cdm_f
alterparam aod=0
alterparam aoc=1
reset
ac lin 1 10k 10k
let ccm_f = real(imag(1/v(outp))/(2*pi*frequency))
print ccm_f
.endc

.include settings.sp
.end
