* Divider noise with subcircuit devices for the measure tests
.subckt series a b
r1 a b 10k
.ends
.subckt shunt a
r1 a 0 30k
.ends
.subckt load a g
m1 a g 0 0 nch w=2u l=1u
.ends
.model nch nmos level=14 version=4.5

vin in 0 dc 0 ac 1
vg g 0 1
xgm1 in out series
xbias out shunt
xcma out g load
rother out 0 60k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(out) vin dec 10 0.1 1k 1
setplot noise1
wrdata rc_noise.txt all
.endc
.end
