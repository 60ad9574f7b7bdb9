* slabdcm model gm1: differential output current of the core against vid, outputs driven
.include dut.sp
.include fixture.sp

* INPUT
* Zero-volt sources across the electrodes drive the wells directly. vdm sweeps vid at DC, and vda drives it
* at 50 Hz with the outputs held.
.param drive=1 gain=1 vout_p=0.25 vout_n=0.25 aic=1 adiff=0
* Step of the vid sweeps, or 0 for none: a mismatch sample needs GM1's small-signal figures alone.
.param gm1_step=0.005
.csparam gm1_step={gm1_step}
vcm CM 0 {vicm}
vic CMS CM dc 0 ac {aic}
vdm DM 0 dc 0
vda DA 0 dc 0 ac {adiff}
esp SPD CMS DM 0 {drive/2}
edp SP SPD DA 0 0.5
esn SND CMS DM 0 {-drive/2}
edn SN SND DA 0 -0.5
vwp SP INP 0
vwn SN INN 0

* OUTPUTS
* Each output sits at its own level in the channel and follows vid at the channel's DC gain, as GM2 and the
* filter capacitors hold them in operation. A second sweep with vid at zero gives the current that the
* output node itself draws. The input CM's current into the outputs moves with their levels, so a mismatch
* sample's outputs, some mV apart, are held apart here too.
vop OP 0 {vout_p}
vhp OUTP XP 0
ehp XP OP DM 0 {gain/2}
von ON 0 {vout_n}
vhn OUTN XN 0
ehn XN ON DM 0 {-gain/2}

.control
set wr_vecnames
set wr_singlescale
save i(vhp) i(vhn) inp inn outp outn
if gm1_step > 0
    dc vdm -0.15 0.15 $&gm1_step
    let vid = v(inp) - v(inn)
    let vod = v(outp) - v(outn)
    let idiff = i(vhp) - i(vhn)
    wrdata gm1.txt vid vod idiff
end

* INPUT CM TO DIFFERENTIAL CURRENT
ac lin 1 50 50
let gcm_s = real(i(vhp) - i(vhn))
let ccm_f = real(imag(i(vhp) - i(vhn))/(2*pi*frequency))
print gcm_s ccm_f

* SMALL-SIGNAL TRANSCONDUCTANCE AT 50 HZ, OUTPUTS HELD
alterparam aic=0
alterparam adiff=1
reset
ac lin 1 50 50
let gm1_ac_s = real(i(vhp) - i(vhn))
print gm1_ac_s

if gm1_step > 0
    alterparam drive=0
    reset
    dc vdm -0.15 0.15 $&gm1_step
    let vod = v(outp) - v(outn)
    let idiff = i(vhp) - i(vhn)
    wrdata node.txt vod idiff
end
.endc

.include settings.sp
.end
