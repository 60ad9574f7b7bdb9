* slabdcm model thd: THD of the Verilog-A channel against the differential amplitude at 50 Hz
.include model_dut.sp
.include network.sp

* INPUT
.param mvpp=50
vcm CM 0 {vicm}
vsp SP CM dc 0 sin(0 {mvpp/4000} 50)
vsn SN CM dc 0 sin(0 {-mvpp/4000} 50)

.options reltol=1e-5 abstol=1e-15 vntol=1e-9

.control
set wr_vecnames
set wr_singlescale
foreach amplitude 10 20 30 40 50 70 80 100 130 150 160 200 250 300
    alterparam mvpp=$amplitude
    reset
    tran 20u 200m 0 20u
    linearize
    let vod = v(outp) - v(outn)
    wrdata thd_model_{$amplitude}.txt vod
end
.endc

.include settings.sp
.end
