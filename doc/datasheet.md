# slabdcm datasheet

slabdcm is the input channel of a wearable ECG chip on SKY130. It is a fully differential first-order Gm-C
low-pass filter with 0 dB passband gain and a -3 dB edge near 155 Hz, and it draws about 78 nW from a 0.60 to
0.70 V supply. The input transconductor GM1 is a bulk-driven pfet_01v8 pair whose wells are driven by the
electrodes. A control pair of the same devices has its wells driven with the inverted input common mode
(substrate-substrate compensation), which cancels the CM current that the tails let through. A slow servo holds
the control wells at the input CM at DC, so the compensation is set by device ratios, and CMRR at 50 Hz stays at
61.6 dB or more over 300 mismatch samples. The feedback transconductor GM2 sets the DC gain and the output common
mode. There is no trim, so every figure below is untrimmed.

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
| mismatch | `make mismatch`, 100 fixed-seed samples a corner of the cmrr, wells and tester benches | `build/mismatch/<corner>/spec/values.csv` | extracted core, with GM2, bias and test-mode schematics |
| datasheet | `make datasheet` (bandwidth, noise and model benches) | `build/datasheet/<bench>/` | extracted core, with GM2, bias and test-mode schematics |
| crossings | `make crossings` | `build/crossings/<case>/spec/values.csv` | extracted core, with GM2, bias and test-mode schematics |
| sweeps | `make sweeps` (model bench over corners and temperature, THD at 20, 80 and 150 mVpp) | `build/sweeps/<name>/` | extracted core, with GM2, bias and test-mode schematics |
| schematic | `signoff sim` of the function, cmrr, thd and bandwidth benches with `--schematic`, ten samples a corner | `build/schematic/spec/values.csv` | schematic |

The sign-off run (CI on a clean clone, 2026-12-25) gave SIGNOFF OPEN, with output_node_budget, a row of our own,
missed and on the pending list; every other row and every planted fault passed. The mismatch runs use signoff's
default seed, so their first ten and thirty samples are the sign-off run's draws. `python3 tools/datasheet.py
table VALUES.CSV...` prints the minimum, typical and maximum of every row of the files given.

## Electrical characteristics

Min and max are taken over the three corners and, where a row names them, over the temperatures and mismatch
samples. Typ is the tt corner at 27 C. For a row with mismatch samples it is the median of the tt samples, and
for the output CM shift it is tt at 70 C. Every figure is from the extracted core, with GM2, bias and test-mode
schematics.

| Row | Condition | Min | Typ | Max | Limit | Run |
|---|---|---|---|---|---|---|
| function_typical | passband gain, 20 mVpp differential at 10 Hz through the electrodes, tt | | -0.13 dB | | -0.5 to 0.5 dB | sign-off |
| function | the same at every corner | -0.88 dB (ff_hot) | -0.13 dB | +0.30 dB (ss_cold) | -1.5 to 1.5 dB | sign-off |
| cmrr | CMRR at 50 Hz, 20 mV CM sine, 100 samples a corner | 61.6 dB (ff_hot, sample 82) | 77.8 dB | 99.1 dB | at least 55 dB | mismatch |
| cmrr | the same, worst of the ten samples of each corner | 66.6 dB (ff_hot, sample 2) | 77.2 dB | 89.8 dB | at least 55 dB | sign-off |
| test_open_gain | output CM gain rise at 50 Hz with TM_OPEN high, read at ATP2, tt | | 24.5 dB | | at least 10 dB | sign-off |
| thd | THD at 50 mVpp differential, 50 Hz | 0.070 % (ff_hot) | 0.078 % | 0.092 % (ss_cold) | at most 1 % | sign-off |
| noise | input-referred noise, 0.5 to 150 Hz, from .noise, tt | | 43.0 uVrms | | at most 50 uVrms | sign-off, datasheet |
| bandwidth | differential -3 dB frequency | 132.6 Hz (ss_cold) | 154.1 Hz | 181.6 Hz (ff_hot) | 90 to 300 Hz | sign-off, datasheet |
| ocm_shift | output CM shift caused by the test-mode block, pins low, ATP1 and ATP2 at 0 V or VDD, 70 C | 0.1 uV | 0.1 uV | 0.1 uV | at most 5 mV | sign-off |
| power | supply power, reference current excluded, tt | | 78.1 nW | | at most 85 nW | sign-off |
| stability_dm | overshoot after a 10 mV differential step | 0.00024 % (ss_cold) | 0.00039 % | 0.0024 % (ff_hot) | at most 10 % | sign-off |
| stability_cm | overshoot of the output CM loop after a charge step into both outputs | 0.00079 % (ff_hot) | 0.00079 % | 0.0024 % (ss_cold) | at most 10 % | sign-off |
| startup | settling of both outputs to 1 mV after a 100 us VDD ramp | 4.9 ms (ff_hot) | 5.3 ms | 6.3 ms (ss_cold) | at most 50 ms | sign-off |
| model_thd | model THD at 50 mVpp against the extracted value, tt | 3.9 % (ff_hot) | 9.3 % | 9.8 % (tt, 0 C) | within 25 % | sign-off (tt), sweeps |
| cmrr_typical_stretch | CMRR at 50 Hz, tt, worst of ten samples (stretch) | 68.6 dB (sample 2) | 77.2 dB | 87.9 dB | at least 70 dB | sign-off |
| cmrr_typical_stretch | the same over 100 samples (stretch) | 64.3 dB (sample 82) | 77.8 dB | 94.8 dB | at least 70 dB | mismatch |
| thd_80mvpp_stretch | THD at 80 mVpp differential, 50 Hz, tt (stretch) | | 0.20 % | | at most 1 % | sign-off |

The row model_thd compares the model's THD with the transistor THD of the extracted core in the same run of the
model bench. Its typ is from the sweeps run at tt, and its min and max span the sweeps run's five cases (three
corners, and tt at 0 and 70 C). The sign-off run holds it at tt only, where it reads 9.26 %.

The stretch aim of 70 dB CMRR at tt is missed: two of the sign-off run's ten tt samples and 14 of the 100 tt
samples lie below 70 dB. The output CM shift comes in steps of 0.1 uV, the resolution of the bench's measured
averages, so it only shows that the shift is below about 1 uV. The band noise is 86.6 % from the core and
13.4 % from GM2 (noise bench, datasheet run).

### Project rows

These rows come from the design reviews and are held at every corner, most of them at 0, 27 and 70 C as well.

| Row | Condition | Min | Typ | Max | Limit | Status |
|---|---|---|---|---|---|---|
| input_well_cap | capacitance at INP at 50 Hz | 4.57 pF (ff_hot, 70 C) | 4.80 pF | 4.97 pF (ss_cold, 0 C) | at most 60 pF | met |
| vc_cm_gain | real part of VC / input CM at 2 Hz | -1.013 (ff_hot, 27 C) | -1.010 | -0.961 (ss_cold, 70 C) | -1.1 to -0.9 | met |
| vc_cm_ratio_mismatch | the same, 30 mismatch samples at tt | -1.048 (sample 29) | -1.012 | -0.981 (sample 9) | -1.1 to -0.9 | met |
| vc_cm_ratio_mismatch | the same, 100 samples a corner at the corner's temperature (mismatch run) | -1.065 (tt, sample 42) | | -0.946 (ss_cold) | -1.1 to -0.9 | met |
| servo_crossover | crossover of the control-well servo, from its return ratio at VCR | 0.0215 Hz (ss_cold, 0 C) | 0.0247 Hz | 0.0582 Hz (ff_hot, 70 C) | at most 0.1 Hz | met |
| servo_phase_margin | phase margin of that loop at its crossover | 90.2 degrees (ff_hot, 0 C) | 90.3 degrees | 90.4 degrees (ss_cold, 70 C) | at least 45 degrees | met |
| cm_loop_bandwidth | -3 dB frequency of VC driven by the input CM | 4072 Hz (ss_cold, 27 C) | 4365 Hz | 5212 Hz (ff_hot, 0 C) | at least 300 Hz | met |
| cmrr_30 | CMRR at 50 Hz, worst of 30 samples a corner | 63.3 dB (ff_hot, sample 24) | 77.9 dB | 93.8 dB | at least 55 dB | met |
| test_open_gain_corners | output CM gain rise with TM_OPEN high, 30 samples a corner | 13.3 dB (ff_hot, sample 11) | 25.1 dB | 48.4 dB | at least 10 dB | met |
| obs_follower_gain | in-phase gain of the ATP1 and ATP2 followers with TM_OBS high, the smaller | 0.945 (ff_hot) | 0.955 | 0.955 (tt) | at least 0.8 | met |
| vocm_follows_input | gain from input CM to VOCM at 50 Hz | -88.6 dB (ff_hot) | -87.9 dB | -87.9 dB (tt) | at most -40 dB | met |
| servo_overshoot | overshoot of each servo with loop gain above 1 after a 100 pA step | 0.38 % (ss_cold) | 0.45 % | 1.09 % (ff_hot) | at most 10 % | met |
| output_node_budget | conductance on each output beside GM2's, in % of GM2's | 35.5 % (ss_cold, 27 C) | 38.5 % | 45.5 % (ff_hot, 0 C) | at most 10 % | missed, pending |
| saturation_margin | least VDS - max(VDSAT, 4 kT/q) of any conducting device | 16.9 mV (ff_hot, 70 C) | 68.6 mV | 68.6 mV (tt, 27 C) | at least 0 mV | met |
| servo_gate_margin | least distance of VG1 and VG2 from the rails | 0.125 V (ss_cold, 0 C) | 0.186 V | 0.280 V (ff_hot, 70 C) | at least 0.1 V | met |
| junction_share | well junction current of the bulk-driven devices over their drain current | 0.025 % (ff_hot, 27 C) | 0.034 % | 0.292 % (ss_cold, 70 C) | at most 1 % | met |

All of them are from the sign-off run, except the second vc_cm_ratio_mismatch line. The reasons and the attempts
for the missed row are in `doc/design_notes.md` and `signoff/pending`.

### Model and tester rows

| Row | Condition | Min | Typ | Max | Limit | Run |
|---|---|---|---|---|---|---|
| model_linear_range | amplitude at which the model's THD at 50 Hz reaches 1 % | 176.4 mVpp (ss_cold) | 191.1 mVpp | 196.2 mVpp (ff_hot) | at least 50 mVpp | sign-off, sweeps |
| dynamic range | that amplitude in rms over the model's input noise, 0.5 to 150 Hz | 62.8 dB (tt, 70 C) | 63.9 dB | 64.0 dB (tt, 0 C) | none | sweeps |
| model noise | the model's input-referred noise, 0.5 to 150 Hz, against the transistors' | 40.30 uVrms (ss_cold) | 42.94 uVrms | 47.10 uVrms (ff_hot) | none | sweeps |

The model's parameters at each corner, and its THD against the transistors at 20, 80 and 150 mVpp, are in
`doc/design_notes.md` (section Model). The eleven tester rows (supply current in each test state, ATP1 and ATP2,
the output-CM gain rise and the recovery after the release) are listed with their limits, their corner figures
and their 300-sample spread in `doc/tester.md`. Every tester row is met at the three corners (sign-off run).

### Schematic against extracted core

| Row | Schematic | Extracted core, with GM2, bias and test-mode schematics |
|---|---|---|
| function, range over the corners | -0.85 to +0.34 dB | -0.88 to +0.30 dB |
| cmrr, worst of ten samples a corner | 64.4 dB (ff_hot) | 66.6 dB (ff_hot) |
| cmrr_typical_stretch, worst of ten samples at tt | 67.3 dB | 68.6 dB |
| thd, range over the corners | 0.071 to 0.092 % | 0.070 to 0.092 % |
| bandwidth, range over the corners | 134.8 to 185.3 Hz | 132.6 to 181.6 Hz |

The schematic column is from the schematic run and the extracted column from the sign-off run. The extraction
lowers the -3 dB edge by about 2 % at each corner.

## Outside the corners

The crossings run covers the supply and temperature crossings (ss at 0.70 V and 0 C, ff at 0.60 V and 70 C) and
both ends of the input CM range at all three corners, the latter with ten mismatch samples a corner.

| Case | Passband gain | Real part of VC / input CM at 2 Hz | TM_OPEN rise, worst of 10 | CMRR, worst of 10 |
|---|---|---|---|---|
| ss_cold at 0.70 V | +0.39 dB | -1.057 to -0.974 | not run | not run |
| ff_hot at 0.60 V | -0.92 dB | -1.015 to -0.953 | not run | not run |
| input CM 0.22 V, tt / ss_cold / ff_hot | +0.34 / +0.81 / -0.55 dB | -1.045 to -0.901 (ss_cold, 70 C) | 23.9 / 19.3 / 10.5 dB | 68.0 / 73.8 / 62.9 dB |
| input CM 0.32 V, tt / ss_cold / ff_hot | -0.58 / -0.18 / -1.26 dB | -1.015 to -0.945 | 19.7 / 22.8 / 18.1 dB | 68.9 / 73.9 / 67.9 dB |

Every specification row that these benches carry is met there, apart from function_typical, a tt row that the
crossings bring to other corners and input CM levels. Of the project rows only output_node_budget is missed, as
at the corners. At an input CM of 0.22 V two rows sit close to their limits: the compensation ratio reaches
-0.901 at ss_cold and 70 C, and the TM_OPEN rise is 10.5 dB at ff_hot.

## Plots

`make datasheet` runs the bandwidth, noise and model benches into `build/datasheet/` and then draws the plots
with `tools/datasheet.py`, which writes the `datasheet_*.png` files in `doc/`. The plots also read the 100-sample
runs of `make mismatch` and the THD sweep of `make sweeps`, which the target does not repeat. Each plot names its
run and its source in its bottom line.

![Differential gain at the three corners](datasheet_gain.png)

The differential gain at tt, ss_cold and ff_hot, with each corner's -3 dB point (datasheet run, extracted core,
with GM2, bias and test-mode schematics).

![Input-referred noise](datasheet_noise.png)

The input-referred noise density at tt and its integral from 0.5 Hz (datasheet run, extracted core, with GM2,
bias and test-mode schematics).

![CMRR of 100 mismatch samples at each corner](datasheet_cmrr.png)

CMRR at 50 Hz of the 100 mismatch samples at each corner (mismatch run, extracted core, with GM2, bias and
test-mode schematics).

![THD against amplitude](datasheet_thd.png)

THD at 50 Hz against the differential input amplitude at tt. The curve is the Verilog-A model's sweep, from the
model bench of the datasheet run. The point at 50 mVpp is the transistor THD that the model bench prints, and the
points at 20, 80 and 150 mVpp are transistor THD from the sweeps run, made before the thd bench's voltage
tolerance was raised to 10 nV (extracted core, with GM2, bias and test-mode schematics).
