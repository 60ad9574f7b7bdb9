# slabdcm

slabdcm is a nanowatt input channel for a wearable ECG chip on SKY130. It is a fully differential first-order
Gm-C low-pass filter with 0 dB passband gain and a pole near 160 Hz, powered from 0.60 to 0.70 V over 0 to 70 C.
The input transconductor GM1 is a bulk-driven pfet_01v8 pair: the electrodes drive the n-wells, and the gates sit
on a servoed bias line. A control pair of the same devices, on a tail of its own, has its wells driven with the
inverted input common mode (substrate-substrate compensation), which cancels the CM current that the tails let
through. The headline figure is CMRR at 50 Hz.

## Block diagram

```
               51k || 47n                                      C_D = 4 x cap_mim_m3_1
  electrode P ----/\/\---+-- INP --+---------------+      OUTP --+--||--+-- OUTN
                         |         |   slabdcm_gm1 |         |   |      |    |
  electrode N ---/\/\----+-- INN --+  input pair   +---------+---+      +----+
              102k || 23.5n        |  control pair |  (wells on VC)     |
                                   +---------------+        ^      slabdcm_gm2
                         |  slabdcm_extractor  VE |  slabdcm_cmamp | VC    (two half-pairs,
                         |  (wells on INP, INN)   +--------------> +       output CM to VOCR)
                                                                          |
  IREF 5 nA -> slabdcm_bias: mirror tree VBP/VBPC, gate servos VG1/VG2, diodes VOCM, VOCR, VCQ
  TM_OPEN, TM_OBS -> slabdcm_testmode: VC to VCQ and CM amplifier off; followers to ATP1 (VC), ATP2 (output CM)
```

`slabdcm_core` holds GM1, the extractor and the CM amplifier. `slabdcm_filter` adds GM2, the bias block and the
filter capacitors, and `slabdcm` adds the test-mode block.

| Pin | Kind | Use |
|---|---|---|
| VDD, VSS | supply | 0.60 to 0.70 V, 0.65 V typical |
| INP, INN | input | electrode inputs (n-wells of the input pair and the extractor), CM about 0.22 V from the electrodes |
| OUTP, OUTN | output | filter outputs, each loaded by 1 pF of the next stage |
| IREF | input | 5 nA reference current into an nfet diode |
| TM_OPEN, TM_OBS | input | test pins, 0 V or 1.8 V from the production tester |
| ATP1, ATP2 | analog | buffered VC and buffered output CM while TM_OBS is high |

## Results

Figures are from the schematic with estimated wire loads and kit junction areas. The typical column is printed by
`make` (one `signoff sim` per bench at tt, with no mismatch), except CMRR, which is the worst of ten mismatch
samples at tt. The worst column and the CMRR samples come from `signoff run signoff/slabdcm.toml` (tt, ss_cold
and ff_hot, ten mismatch samples a corner for CMRR). No layout is extracted yet.

| Row | Limit | Typical (tt) | Worst over corners | Status |
|---|---|---|---|---|
| Passband gain at 10 Hz, typical | -0.5 to 0.5 dB | -0.36 dB | | met |
| Passband gain at 10 Hz | -1.5 to 1.5 dB | -0.36 dB | -1.62 dB (ff_hot) | open |
| CMRR at 50 Hz, worst of 10 samples | at least 55 dB | 72.5 dB | 60.4 dB (ff_hot) | met |
| Output CM gain rise with TM_OPEN high, read at ATP2 | at least 10 dB | 20.9 dB | | met |
| THD at 50 mVpp, 50 Hz | at most 1 % | 0.090 % | 0.107 % (ff_hot) | met |
| Input-referred noise, 0.5 to 150 Hz | at most 50 uV | 38.3 uV | | met |
| -3 dB bandwidth | 90 to 300 Hz | 159 Hz | 138 Hz (ss_cold), 196 Hz (ff_hot) | met |
| Output CM shift from the test-mode block, 70 C | at most 5 mV | 0.0003 mV | 0.001 mV (ss_cold) | met |
| Supply power | at most 85 nW | 61.9 nW | | met |
| Overshoot after a 10 mV differential step | at most 10 % | 0.0000 % | 0.0002 % | met |
| Overshoot after a charge step into both outputs | at most 10 % | 0.0001 % | 0.0003 % | met |
| Start-up after a 100 us VDD ramp | at most 50 ms | 5.4 ms | 6.0 ms (ss_cold) | met |
| Model THD against the extracted value | within 25 % | | | open, no model yet |
| CMRR, typical (stretch) | at least 70 dB | 72.5 dB | | met |
| THD at 80 mVpp (stretch) | at most 1 % | 0.23 % | | met |

Rows of our own, from the design review:

| Row | Limit | Typical (tt) | Worst over corners | Status |
|---|---|---|---|---|
| Capacitance at INP, 50 Hz | at most 60 pF | 4.8 pF | 5.0 pF (ss_cold) | met |
| Edge of the VC response to the input CM | at least 300 Hz | 512 Hz | not found at ff_hot | open |
| Gain from input CM to VOCM | at most -40 dB | -125 dB | -93 dB (ff_hot) | met |
| Overshoot of each servo after a 100 pA step | at most 10 % | 0.001 % | 9.4 % (ff_hot, VE) | met |

Open items, with their reasons, are listed in `signoff/pending`, and the design notes in `doc/design_notes.md`
explain them.

## Use

```
make          # runs every bench on the channel at tt and prints its figures
make test     # measurement tests, then the whole sign-off run
```

`make characterize` writes `doc/devices.md`, the DC tables of every device unit at the three corners.

The sign-off tool `signoff` must be on the PATH. It is the project's sign-off: `make test` ends with its verdict,
and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list. The other tools are ngspice (45), Python 3 with NumPy, pytest and GNU make. The device models come
from the SKY130 kit under `$PDK_ROOT`, which signoff includes itself.

## Layout of the repository

| Path | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit a block, the assemblies and the estimated wire loads |
| `bench/` | plain ngspice decks, one a bench, with the shared fixture `fixture.sp` |
| `measure/` | THD, CMRR, band noise, step and test-mode measurements that the benches call after each run |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, its inputs and the planted fault |
| `tools/` | the device characterization script |
| `doc/` | design notes, the review table and the device tables |
