* slabdcm model noise: input-referred noise of the Verilog-A channel
.include model_dut.sp
.include network.sp

* INPUT
vcm CM 0 {vicm}
vsn SN CM 0
vin SP SN dc 0 ac 1

* KLU gives wrong .noise results, so the sparse solver is used.
.options sparse

.control
set wr_vecnames
set wr_singlescale
noise v(outp, outn) vin dec 20 0.4 200
setplot noise1
wrdata noise_model.txt inoise_spectrum
.endc

.include settings.sp
.end
