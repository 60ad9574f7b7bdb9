* Nominal input CM of the electrodes; the channel accepts 0.22 to 0.32 V
.param vicm=0.27

* ELECTRODES
* One lead doubled: the INN network has twice the impedance of the INP network at the same time constant
rp SP INP 51k
cp SP INP 47n
rn SN INN 102k
cn SN INN 23.5n

* LOADS
clp OUTP 0 1p
cln OUTN 0 1p
