# slabdcm datasheet

slabdcm is the input channel of a wearable ECG chip on SKY130. It is a fully differential first-order Gm-C
low-pass filter with 0 dB passband gain and a -3 dB edge near 150 Hz, and it draws about 76 nW from a 0.60 to
0.70 V supply. The input transconductor GM1 is a bulk-driven pfet_01v8 pair whose wells are driven by the
electrodes. A control pair of the same devices has its wells driven with the inverted input common mode
(substrate-substrate compensation), which cancels the CM current that the tails let through and keeps CMRR at
50 Hz at 58 dB or more over 300 mismatch samples. The feedback transconductor GM2 sets the DC gain and the
output common mode. There is no trim, so every figure below is untrimmed.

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
  IREF 5 nA -> slabdcm_bias: mirror tree VBP/VBPC, gate servos VG1/VG2, diodes VOCM, VOCR, VCQ,
               control-well servo (VC against (INP + INN)/2 at DC, onto the VG1 servo's replica wells VCR)
  TM_OPEN, TM_OBS -> slabdcm_testmode: VC to VCQ and CM amplifier off; followers on TM_OBS to ATP1 (VC), ATP2 (output CM)
```

GM1, the extractor and the CM amplifier form the drawn cell slabdcm_core (263.765 x 125.18 um as measured on the
GDS, below). GM2, the
bias block, the test-mode block and the filter capacitors are schematics with estimated wire loads.

![slabdcm_core layout](slabdcm_core.png)

## Pins

| Pin | Kind | Use |
|---|---|---|
| VDD, VSS | supply | 0.60 to 0.70 V, 0.65 V typical |
| INP, INN | input | electrode inputs (n-wells of the input pair and the extractor) |
| OUTP, OUTN | output | differential filter outputs |
| IREF | input | 5 nA reference current into an nfet diode |
| TM_OPEN | input | test pin, high opens the CM compensation (VC forced to VCQ, CM amplifier off) |
| TM_OBS | input | test pin, high routes buffered VC to ATP1 and buffered output CM to ATP2 |
| ATP1, ATP2 | analog output | test points, driven only while TM_OBS is high, from followers supplied by TM_OBS (ATP1 can sit above VDD, up to 0.67 V at ss_cold, so these pads belong to the test pins' supply domain) |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 0.60 | 0.65 | 0.70 | V |
| Temperature | 0 | 27 | 70 | C |
| Input common mode | 0.22 | 0.27 | 0.32 | V |
| Reference current IREF | | 5 | | nA |
| Load on OUTP and on OUTN | | 1 | | pF |
| Load on ATP1 and on ATP2 | | 100 pF in parallel with 10 GOhm | | |
| Test pins high (tester) | 1.62 | 1.8 | 1.98 | V |

The electrodes drive INP through 51 kOhm in parallel with 47 nF and INN through twice that impedance (102 kOhm
in parallel with 23.5 nF), which is the imbalance under which CMRR is specified. The test pins are driven
through 1 kOhm and are low in normal operation. Figures are taken at three corners:

| Corner | Process | VDD | Temperature | Resistors and capacitors | Test pins high |
|---|---|---|---|---|---|
| tt | tt | 0.65 V | 27 C | typical | 1.80 V |
| ss_cold | ss | 0.60 V | 0 C | high | 1.62 V |
| ff_hot | ff | 0.70 V | 70 C | low | 1.98 V |

## Runs

Every figure comes from one of these runs. Each simulates the Magic extraction of slabdcm_core (devices and
wiring capacitance) inside the channel, with GM2, the bias block and the test-mode block as schematics with
estimated wire loads, except the schematic run. signoff's report calls such a figure "on the schematic" and names
the undrawn cells, which is right. `tools/datasheet.py` reads each run's own `netlists/slabdcm_core.spice` to tell
these runs from the schematic run.

| Run | Command | Output | Core |
|---|---|---|---|
| sign-off | `signoff run signoff/slabdcm.toml` | `build/signoff/slabdcm/spec/values.csv` | extracted core, with GM2, bias and test-mode schematics |
| mismatch | `make mismatch`, 100 fixed-seed samples a corner | `build/mismatch/<corner>/spec/values.csv` | extracted core, with GM2, bias and test-mode schematics |
| datasheet | `make datasheet` (bandwidth, noise and model benches) | `build/datasheet/<bench>/` | extracted core, with GM2, bias and test-mode schematics |
| crossings | `make crossings` | `build/crossings/<case>/spec/values.csv` | extracted core, with GM2, bias and test-mode schematics |
| sweeps | `make sweeps` (model bench over corners and temperature, THD at 20, 80 and 150 mVpp) | `build/sweeps/<name>/` | extracted core, with GM2, bias and test-mode schematics |
| schematic | `signoff sim` of the function, cmrr, thd and bandwidth benches with `--schematic`, ten samples a corner | `build/schematic/spec/values.csv` | schematic |

The sign-off run (CI on a clean clone, 2026-12-25) gave SIGNOFF OPEN, with vc_cm_gain, cm_loop_bandwidth and
output_node_budget missed and on the pending list. Its figures are the same as those of the run before the model and
tester were added, whose table this datasheet first took. The mismatch runs use signoff's default seed, so their first ten and thirty samples
are the sign-off run's. `python3 tools/datasheet.py table VALUES.CSV...` prints the minimum, typical and maximum
of every row of the files given.

## Electrical characteristics

Min and max are taken over the three corners and, where a row names them, over the temperatures and mismatch
samples. Typ is the tt corner at 27 C. For a row with mismatch samples it is the median of the tt samples, and
for the output CM shift it is tt at 70 C. Every figure is from the extracted core.

| Row | Condition | Min | Typ | Max | Limit | Run |
|---|---|---|---|---|---|---|
| function_typical | passband gain, 20 mVpp differential at 10 Hz through the electrodes, tt | | -0.14 dB | | -0.5 to 0.5 dB | sign-off |
| function | the same at every corner | -0.80 dB (ff_hot) | -0.14 dB | +0.23 dB (ss_cold) | -1.5 to 1.5 dB | sign-off |
| cmrr | CMRR at 50 Hz, 20 mV CM sine, 100 samples a corner | 58.0 dB (ff_hot, sample 71) | 76.7 dB | 108.2 dB | at least 55 dB | mismatch |
| cmrr | the same, worst of the ten samples of each corner | 62.7 dB (ff_hot, sample 1) | 82.3 dB | 91.3 dB | at least 55 dB | sign-off |
| test_open_gain | output CM gain rise at 50 Hz with TM_OPEN high, read at ATP2, tt | | 28.3 dB | | at least 10 dB | sign-off |
| thd | THD at 50 mVpp differential, 50 Hz | 0.074 % (ff_hot) | 0.078 % | 0.088 % (ss_cold) | at most 1 % | sign-off |
| noise | input-referred noise, 0.5 to 150 Hz, from .noise, tt | | 43.0 uVrms | | at most 50 uVrms | sign-off, datasheet |
| bandwidth | differential -3 dB frequency | 132.8 Hz (ss_cold) | 154.1 Hz | 181.7 Hz (ff_hot) | 90 to 300 Hz | sign-off, datasheet |
| ocm_shift | output CM shift caused by the test-mode block, pins low, ATP1 and ATP2 at 0 V or VDD, 70 C | 0.2 uV (ss_cold) | 0.3 uV | 0.4 uV (ff_hot) | at most 5 mV | sign-off |
| power | supply power, reference current excluded, tt | | 76.4 nW | | at most 85 nW | sign-off |
| stability_dm | overshoot after a 10 mV differential step | 7.7e-6 % (tt) | 7.7e-6 % | 2.6e-4 % (ff_hot) | at most 10 % | sign-off |
| stability_cm | overshoot of the output CM loop after a charge step into both outputs | 0.0010 % (tt) | 0.0010 % | 0.0017 % (ss_cold) | at most 10 % | sign-off |
| startup | settling of both outputs to 1 mV after a 100 us VDD ramp | 4.9 ms (ff_hot) | 5.7 ms | 6.6 ms (ss_cold) | at most 50 ms | sign-off |
| model_thd | model THD at 50 mVpp against the extracted value, tt | 3.3 % (tt, 70 C) | 7.4 % | 9.3 % (ss_cold) | within 25 % | sign-off (tt), sweeps |
| cmrr_typical_stretch | CMRR at 50 Hz, tt, worst of ten samples (stretch) | 70.4 dB (sample 9) | 82.3 dB | 86.3 dB | at least 70 dB | sign-off |
| cmrr_typical_stretch | the same over 100 samples (stretch) | 67.8 dB (sample 17) | 76.7 dB | 94.6 dB | at least 70 dB | mismatch |
| thd_80mvpp_stretch | THD at 80 mVpp differential, 50 Hz, tt (stretch) | | 0.20 % | | at most 1 % | sign-off |

The row model_thd compares the model's THD with the transistor THD of the extracted core in the same run of the
model bench. Its typ is from the sweeps run at tt, and its min and max span the sweeps run's five cases (three
corners, and tt at 0 and 70 C). The sign-off run holds it at tt only, where it reads 7.43 %.

The stretch aim of 70 dB CMRR at tt holds for the sign-off run's ten samples but not over 100 samples, where 9 of
the 100 tt samples lie below 70 dB. The output CM shift comes in steps of 0.1 uV, the resolution of the bench's
measured averages, so it only shows that the shift is below about 1 uV. The band noise is 86.6 % from the core
and 13.4 % from GM2 (noise bench, datasheet run).

### Project rows

These rows come from the design reviews and are held at every corner, most of them at 0, 27 and 70 C as well.

| Row | Condition | Min | Typ | Max | Limit | Status |
|---|---|---|---|---|---|---|
| input_well_cap | capacitance at INP at 50 Hz | 4.56 pF (ff_hot, 70 C) | 4.79 pF | 4.97 pF (ss_cold, 0 C) | at most 60 pF | met |
| vc_cm_gain | \|VC / input CM\| at 2 Hz | 0.44 (ff_hot, 70 C) | 1.05 | 2.76 (ss_cold, 0 C) | 0.9 to 1.1 | missed, pending |
| cm_loop_bandwidth | -3 dB frequency of VC driven by the input CM | 122.5 Hz (ss_cold, 0 C) | 4038 Hz | 24.5 kHz (ss_cold, 70 C) | at least 300 Hz | missed, pending |
| cmrr_30 | CMRR at 50 Hz, worst of 30 samples a corner | 58.2 dB (ss_cold, sample 30) | 79.5 dB | 108.2 dB | at least 55 dB | met |
| vocm_follows_input | gain from input CM to VOCM at 50 Hz | -90.7 dB (ff_hot) | -87.7 dB | -81.9 dB (ss_cold) | at most -40 dB | met |
| servo_overshoot | overshoot of each servo with loop gain above 1 after a 100 pA step | 0.0062 % (ff_hot) | 0.0070 % | 0.0099 % (ss_cold) | at most 10 % | met |
| output_node_budget | conductance on each output beside GM2's, in % of GM2's | 35.6 % (ss_cold, 27 C) | 38.5 % | 45.6 % (ff_hot, 0 C) | at most 10 % | missed, pending |
| saturation_margin | least VDS - max(VDSAT, 4 kT/q) of any conducting device | 16.9 mV (ff_hot, 70 C) | 68.6 mV | 68.6 mV (tt, 27 C) | at least 0 mV | met |
| servo_gate_margin | least distance of VG1 and VG2 from the rails | 0.116 V (ss_cold, 0 C) | 0.185 V | 0.299 V (ff_hot, 70 C) | at least 0.1 V | met |
| junction_share | well junction current of the bulk-driven devices over their drain current | 0.027 % (ff_hot, 0 C) | 0.033 % | 0.398 % (ss_cold, 70 C) | at most 1 % | met |

All of them are from the sign-off run. The run gives no cm_loop_bandwidth figure at tt and at ff_hot at 70 C,
because VC shows no -3 dB edge up to 100 kHz there, and the values above come from the other seven wells runs'
logs. The reasons and the attempts for the three missed rows are in `doc/design_notes.md` and `signoff/pending`.

### Model and tester rows

| Row | Condition | Min | Typ | Max | Limit | Run |
|---|---|---|---|---|---|---|
| model_linear_range | amplitude at which the model's THD at 50 Hz reaches 1 % | 180.2 mVpp (ss_cold) | 189.3 mVpp | 191.9 mVpp (ff_hot) | at least 50 mVpp | sweeps, model |
| dynamic range | that amplitude in rms over the model's input noise, 0.5 to 150 Hz | 62.8 dB (tt, 70 C) | 63.9 dB | 64.0 dB (tt, 0 C) | none | sweeps, model |
| model noise | the model's input-referred noise, 0.5 to 150 Hz, against the transistors' | 40.60 uVrms (ss_cold) | 42.96 uVrms | 46.59 uVrms (ff_hot) | none | sweeps, model |

The model's parameters at each corner, and its THD against the transistors at 20, 80 and 150 mVpp, are in
`doc/design_notes.md` (section Model). The eleven tester rows (supply current in each test state, ATP1 and ATP2,
the output-CM gain rise and the recovery after the release) are listed with their limits, their corner figures
and their 300-sample spread in `doc/tester.md`. Every tester row is met at the three corners (tester bench,
extracted core).

### Schematic against extracted core

| Row | Schematic | Extracted core |
|---|---|---|
| function, range over the corners | -0.78 to +0.27 dB | -0.80 to +0.23 dB |
| cmrr, worst of ten samples a corner | 64.0 dB (ss_cold) | 62.7 dB (ff_hot) |
| thd, range over the corners | 0.074 to 0.089 % | 0.074 to 0.088 % |
| bandwidth, range over the corners | 134.9 to 185.5 Hz | 132.8 to 181.7 Hz |

The schematic column is from the schematic run and the extracted column from the sign-off run. The extraction
lowers the -3 dB edge by about 2 % at each corner.

## Outside the corners

The crossings run covers the supply and temperature crossings (ss at 0.70 V and 0 C, ff at 0.60 V and 70 C) and
both ends of the input CM range at all three corners, the latter with ten CMRR samples a corner.

| Case | Passband gain | CMRR, worst of ten samples |
|---|---|---|
| ss_cold at 0.70 V | +0.30 dB | not run |
| ff_hot at 0.60 V | -0.84 dB | not run |
| input CM 0.22 V, tt / ss_cold / ff_hot | +0.21 / +0.64 / -0.55 dB | 63.0 / 58.1 / 65.6 dB |
| input CM 0.32 V, tt / ss_cold / ff_hot | -0.47 / -0.16 / -1.10 dB | 72.9 / 75.0 / 62.7 dB |

Every specification row that these benches carry is met there. At an input CM of 0.22 V, ss_cold and 0 C, the CM
amplifier's boost devices leave saturation (-42 mV of margin), which sets the low end of the input CM range.

## Plots

`make datasheet` runs the bandwidth, noise and model benches into `build/datasheet/` and then draws the plots
with `tools/datasheet.py`, which writes the `datasheet_*.png` files in `doc/`. The plots also read the 100-sample
runs of `make mismatch` and the THD sweep of `make sweeps`, which the target does not repeat. Each plot names its
run and its source in its bottom line.

![Differential gain at the three corners](datasheet_gain.png)

The differential gain at tt, ss_cold and ff_hot, with each corner's -3 dB point (datasheet run, extracted core).

![Input-referred noise](datasheet_noise.png)

The input-referred noise density at tt and its integral from 0.5 Hz (datasheet run, extracted core).

![CMRR of 100 mismatch samples at each corner](datasheet_cmrr.png)

CMRR at 50 Hz of the 100 mismatch samples at each corner (mismatch run, extracted core).

![THD against amplitude](datasheet_thd.png)

THD at 50 Hz against the differential input amplitude at tt. The curve is the Verilog-A model's sweep, from the
model bench of the datasheet run. The point at 50 mVpp is the transistor THD that the model bench prints, and the
points at 20, 80 and 150 mVpp are transistor THD from the sweeps run (extracted core).
