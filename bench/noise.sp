* slabdcm noise: input-referred noise from 0.5 to 150 Hz
.include ../netlist/slabdcm.spice
.param tm_open=0 tm_obs=0 vdd_ramp=0
.include fixture.sp

* INPUT
vcm CM 0 {vicm}
vsn SN CM 0
vin SP SN dc 0 ac 1

* KLU gives wrong .noise results, so the sparse solver is used.
.options sparse

.control
set wr_vecnames
set wr_singlescale
noise v(outp, outn) vin dec 40 0.4 200 1
setplot noise1
wrdata noise.txt all
.endc
.end
