# slabdcm

slabdcm is a nanowatt input channel for a wearable ECG chip on SKY130. It is a fully differential first-order Gm-C
low-pass filter with 0 dB passband gain and a -3 dB edge near 155 Hz, powered from 0.60 to 0.70 V over 0 to 70 C.
The input transconductor GM1 is a bulk-driven pfet_01v8 pair: the electrodes drive the n-wells, and the gates sit
on a servoed bias line. A control pair of the same devices, on a tail of its own, has its wells driven with the
inverted input common mode (substrate-substrate compensation), which cancels the CM current that the tails let
through. A slow Gm-C servo (a pair on 21 pA from the mirror tree, its current divided by series-parallel
strings into a 140 pF MIM capacitor) holds the control wells at the input CM at DC, so the compensation is set by
device ratios at every corner, temperature and input CM, and the servo's speed by a current, a ratio of units and
a capacitor. The headline figure is CMRR at 50 Hz.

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
               control-well servo (Gm-C: VC against (INP + INN)/2 at DC, onto the VG1 servo's replica wells VCR;
               power-up window on a fast VDD rise)
  TM_OPEN, TM_OBS -> slabdcm_testmode: VC to VCQ and CM amplifier off; followers on TM_OBS to ATP1 (VC), ATP2 (output CM)
```

Every leaf block is drawn by a klayout.db script of its own in `layout/` and has a sign-off configuration of its
own. `slabdcm_filter` joins the core, GM2, the bias block and the filter capacitors, and `slabdcm` adds the
test-mode block; neither assembly is drawn yet, so the wires between the blocks are estimated
(`netlist/slabdcm_wires.spice`). Sizes are the top cells' bounding boxes as measured on the GDS:

| Block | Holds | Size (um) | Area (um²) |
|---|---|---|---|
| `slabdcm_core` | GM1, the CM extractor, the CM amplifier | 264.765 x 148.2 | 39,238 |
| `slabdcm_gm2` | GM2's two half-pairs and their tails | 139.08 x 44.17 | 6,143 |
| `slabdcm_bias` | mirror tree, gate servos, diodes, control-well servo with C_X (140 pF) and C_T | 321.0 x 423.585 | 135,971 |
| `slabdcm_cd` | the filter capacitors C_D, 4 x 7.2 pF, as 16 MIM units with a ring of dummies | 196.45 x 216.45 | 42,522 |
| `slabdcm_testmode` | test switches, ATP followers, pin pull-downs | 144.315 x 60.845 | 8,781 |
| sum | | | 232,655 |

A floorplan for the channel, not drawn yet, puts the bias block's capacitors on the far side from the inputs:

```
+--------------------------------+  +------------------------+
|  slabdcm_bias                  |  |  slabdcm_cd            |
|  C_X (7 x 7 MIM units) and C_T |  |  C_D, 4 x 4 + dummies  |
|                                |  +------------------------+
|                                |  +------------------------+
|  mirror tree, servos           |  |  slabdcm_core          |  <- INP, INN
+--------------------------------+  +------------------------+
      +-------------------+  +--------------+
      |  slabdcm_testmode |  |  slabdcm_gm2 |  -> OUTP, OUTN
      +-------------------+  +--------------+
```

| Pin | Kind | Use |
|---|---|---|
| VDD, VSS | supply | 0.60 to 0.70 V, 0.65 V typical |
| INP, INN | input | electrode inputs (n-wells of the input pair and the extractor), CM 0.27 V nominal, 0.22 to 0.32 V |
| OUTP, OUTN | output | filter outputs, each loaded by 1 pF of the next stage |
| IREF | input | 5 nA reference current into an nfet diode |
| TM_OPEN, TM_OBS | input | test pins, 0 V or 1.8 V from the production tester |
| ATP1, ATP2 | analog | buffered VC and buffered output CM while TM_OBS is high; the followers run from TM_OBS, so ATP1 can sit above VDD (up to 0.67 V at ss_cold) |

## Results

The extracted columns come from `signoff run signoff/slabdcm.toml` in the clean-clone CI run of 5daab52 on
branch draw16 (2026-12-26), which simulates every leaf block from its Magic extraction (devices and wiring
capacitance), with the wires between the blocks estimated: extracted channel. Corners are tt (0.65 V, 27 C),
ss_cold (0.60 V, 0 C) and ff_hot (0.70 V, 70 C), and CMRR is the worst of ten mismatch samples at each corner. The
schematic column is the same benches with `--schematic` (`signoff sim signoff/slabdcm.toml function cmrr thd
bandwidth --schematic`, 2026-12-26 on main, before the core was redrawn, ten samples a corner), at tt for the rows
held at typical. Typical figures without mismatch are printed by `make`.

| Row | Limit | Extracted, tt | Extracted, worst corner | Schematic, worst corner | Status |
|---|---|---|---|---|---|
| Passband gain at 10 Hz, typical | -0.5 to 0.5 dB | -0.13 dB | | -0.10 dB | met |
| Passband gain at 10 Hz | -1.5 to 1.5 dB | | -0.89 dB (ff_hot), +0.30 dB (ss_cold) | -0.85 dB (ff_hot), +0.34 dB (ss_cold) | met |
| CMRR at 50 Hz, worst of 10 samples | at least 55 dB | 68.2 dB | 66.2 dB (ff_hot) | 64.1 dB (ff_hot) | met |
| Output CM gain rise with TM_OPEN high, read at ATP2 | at least 10 dB | 19.2 dB | | | met |
| THD at 50 mVpp, 50 Hz | at most 1 % | 0.078 % | 0.091 % (ss_cold) | 0.092 % (ss_cold) | met |
| Input-referred noise, 0.5 to 150 Hz | at most 50 uV | 43.0 uV | | | met |
| -3 dB bandwidth | 90 to 300 Hz | 152.5 Hz | 131.0 Hz (ss_cold), 180.4 Hz (ff_hot) | 134.8 Hz (ss_cold), 185.3 Hz (ff_hot) | met |
| Output CM shift from the test-mode block, 70 C | at most 5 mV | | 0.3 uV (ss_cold) | | met |
| Supply power | at most 85 nW | 80.2 nW | | | met |
| Overshoot after a 10 mV differential step | at most 10 % | | 0.0025 % (ss_cold) | | met |
| Overshoot after a charge step into both outputs | at most 10 % | 0.0028 % | 0.0028 % (tt) | | met |
| Start-up after a 100 us VDD ramp | at most 50 ms | 5.4 ms | 47.1 ms (ff_hot) | | met |
| Model THD at 50 mVpp against the extracted value (model bench) | within 25 % | 11.8 % | | | met |
| CMRR, typical (stretch) | at least 70 dB | 68.2 dB | | 67.1 dB | missed |
| THD at 80 mVpp (stretch) | at most 1 % | 0.20 % | | 0.20 % | met |
| Core alone: CMRR of the extracted core (`signoff/slabdcm_core.toml`) | at least 55 dB | 68.0 dB | | | met |

Rows of our own, from the design reviews (`doc/design_review.rst`), on the extracted channel at each corner and,
where marked, at 0, 27 and 70 C:

| Row | Limit | Worst | Status |
|---|---|---|---|
| Capacitance at INP, 50 Hz; 0, 27, 70 C | at most 60 pF | 5.22 pF (ss_cold, 0 C) | met |
| Real part of VC / input CM at 2 Hz (vc_cm_gain); 0, 27, 70 C | -0.9 to -1.1 | -1.007 to -0.971 (ss_cold, 70 C) | met |
| The same with gmin at 1e-14 S (vc_cm_gain_gmin); 0, 27, 70 C | -0.9 to -1.1 | -1.012 to -0.984 (ss_cold, 70 C) | met |
| The same, 30 mismatch samples at tt (vc_cm_ratio_mismatch) | -0.9 to -1.1 | -1.065 to -0.958 | met |
| Crossover of the control-well servo, gmin 1e-14 S (servo_crossover); 0, 27, 70 C | 0.02 to 0.1 Hz | 0.046 to 0.081 Hz (ff_hot, 70 C) | met |
| Its phase margin, gmin 1e-14 S; 0, 27, 70 C | at least 45 degrees | 89.3 degrees (ff_hot, 0 C) | met |
| Crossover at the default gmin over that at 1e-14 S (servo_gmin_ratio); 0, 27, 70 C | 0.8 to 1.25 | 1.089 to 1.183 (ss_cold, 27 C) | met |
| Time until VC - VCM is back within 1 mV after a 10 mV input CM step, gmin 1e-14 S (cm_step_settle); 0, 27, 70 C | at most 30 s | 10.5 s (ss_cold, 0 C) | met |
| VC - VCM 1 s after a 2 s VDD dropout, less its value before (power_cycle) | within 2 mV | -0.28 mV (ff_hot) to +0.25 mV | met |
| The same with gmin at 1e-14 S (power_cycle_gmin) | within 2 mV | -0.62 mV to +0.98 mV (tt) | met |
| Supply power at input CM 0.22 and 0.32 V, tt (power_input_cm) | at most 85 nW | 80.2 nW (0.22 V) | met |
| Edge of the VC response to the input CM; 0, 27, 70 C | at least 300 Hz | 3390 Hz (ss_cold, 27 C) | met |
| CMRR, worst of 30 samples | at least 55 dB | 66.2 dB (ff_hot) | met |
| CMRR with ss models at 70 C, 0.60 and 0.70 V, input CM 0.22 V, worst of 60 samples (cmrr_low_cm_hot) | at least 55 dB | 53.3 dB (0.70 V, sample 51; CI of 247915a) | open |
| Output CM gain rise with TM_OPEN high, worst of 30 samples | at least 10 dB | 13.0 dB (ff_hot) | met |
| Gain of the ATP1 and ATP2 followers with TM_OBS high | at least 0.8 | 0.936 (ff_hot) | met |
| Gain from input CM to VOCM | at most -40 dB | -85.5 dB (tt) | met |
| Overshoot of each servo with loop gain above 1 after a 100 pA step | at most 10 % | 1.43 % (ff_hot) | met |
| Conductance on each output beside GM2's, in % of GM2's; 0, 27, 70 C | at most 10 % | 37.1 to 45.7 % (ff_hot, 0 C) | open |
| Least saturation margin of any conducting device; 0, 27, 70 C | at least 0 mV | 3.2 mV (ff_hot, 70 C) | met |
| Gate servos' distance from their rails; 0, 27, 70 C | at least 0.1 V | 0.125 V (ss_cold, 0 C) | met |
| Well junction current of the bulk-driven devices; 0, 27, 70 C | at most 1 % of drain current | 0.36 % (ss_cold, 70 C) | met |
| Model's 1 % THD amplitude at 50 Hz (model bench) | at least 50 mVpp | 177.9 mVpp (ss_cold) | met |
| Model gain at 10 Hz less the function bench's, tt (model bench) | -0.3 to 0.3 dB | -0.013 dB | met |
| Model -3 dB frequency against the bandwidth bench's, tt (model bench) | -5 to 5 % | -0.025 % | met |
| Model CMRR at 50 Hz less the cmrr bench's without mismatch, tt (model bench) | -3 to 3 dB | -0.08 dB | met |
| The same on each of the cmrr row's ten mismatch samples at tt (model_cmrr_mismatch_error) | -3 to 3 dB | -0.36 to +1.12 dB (sample 6) | met |
| Model band noise against the noise bench's, tt (model_noise_error) | -10 to 10 % | -0.13 % | met |
| Difference of the two GM2 half-pairs' fitted transconductances (modelgm2 bench) | at most 5 % | 1.7e-6 % (tt) | met |
| A floating test pin with 100 pA of pad leakage (pins bench) | at most 50 mV | 3.3 mV (ss_cold) | met |
| Production test: eighteen tester figures at two insertions from power-up, 0.65 V, 27 C, pins at 1.8 V, outputs at 50 pF probe pads (`doc/tester.md`) | per figure | every figure inside its limits at tt, ss_cold and ff_hot without mismatch except recovery, 0.55 to 2.02 ms against 0.3 ms | recovery open; the limits were derived before the other blocks were drawn |

Each drawn block has zero DRC errors in Magic and in the kit's KLayout deck, its LVS matches, its own row holds at
every corner and its planted fault is caught (`signoff run signoff/slabdcm_<block>.toml -j 8` on the clean clone
of 5daab52, 2026-12-26, SIGNOFF PASS for each): core_cmrr 68.0 dB, gm2_conductance 45.5 nS at worst,
bias_mirror 0.937 to 1.120, cd_balance 0.9974 and tm_leak 0.075 pA at 70 C. In the core the input pair's A and B
units share their centroid within 0.33 um, and the INP and INN wells within 0.89 um (`layout/README.md`). The
100-sample mismatch run in `doc/design_notes.md` (CMRR 64.5, 68.5 and 61.8 dB at worst at tt, ss_cold and ff_hot,
every sample of the compensation ratio within -1.097 to -0.921) was run on the channel with the core alone
extracted, before the core was redrawn, and has not been run again. The supply, temperature and input-CM
crossings were run again on the extracted channel (design notes, section Crossings).

![slabdcm_core layout](doc/slabdcm_core.png)
![slabdcm_bias layout](doc/slabdcm_bias.png)
![slabdcm_cd layout](doc/slabdcm_cd.png)
![slabdcm_gm2 layout](doc/slabdcm_gm2.png)
![slabdcm_testmode layout](doc/slabdcm_testmode.png)

The datasheet (`doc/datasheet.md`) gives the electrical table with min, typ and max over the corners and the
mismatch samples, and its plots; its tables and plots come from `make datasheet` on the channel with the core alone
extracted, before the other blocks were drawn, and have not been made again. The production test, with its wait after power-up, its limits and the planted
defects that each limit rejects at tt, ss_cold and ff_hot, is in `doc/tester.md`. The Verilog-A model
(`model/slabdcm.va`) takes its parameters from block benches of the extracted core, and one generated card a
corner is committed in `model/cards/` (`make cards`). The model bench compares it with the function, bandwidth,
cmrr, noise and thd benches run beside it, and on each of the cmrr row's ten mismatch samples at tt with that
sample's own fit: at tt its gain is within 0.013 dB, its -3 dB edge within 0.032 %, its CMRR within 0.04 dB
without mismatch and within 0.56 dB on every sample, its band noise within 0.14 %, and its THD at 50 mVpp reads
11.7 % below the transistors' (`make cards` and the model bench with ten samples, 2026-12-25, extracted core, with
GM2, bias and test-mode schematics; design notes, section Model).

Open items, with their reasons and attempts, are listed in `signoff/pending`, and the design notes explain them:
the output node's conductance budget (a row of our own, three attempts recorded), the aim of 70 dB CMRR at
every corner (missed at tt and ff_hot, and so the stretch row; one attempt recorded), the CM compensation at an
input CM of 0.22 V at ss_cold and 70 C, -0.881 against -0.9 (`make crossings` on the extracted channel, a case
that the CI corners leave out), the tester's recovery limit, which the extracted channel misses until the
tester limits are derived again, and CMRR hot at the bottom of the input CM range (cmrr_low_cm_hot, 53.3 dB
against 55 dB with ss models at 70 C and 0.22 V, three attempts recorded in `doc/attempts/`). The datasheet
states that CMRR there is below the specification.

## Status

Every block is drawn (issue 16, in progress). CI (`.ci/run` on a clean clone with an empty HOME, 8 cores) of
247915a took 32 min 9 s on 2026-12-26. It passed every pytest test (312) and ended SIGNOFF OPEN for the channel
(58 of 61 rows; output_node_budget and cmrr_low_cm_hot, both unmet after three attempts, and tester_recovery,
until the tester limits are derived again on the extracted channel, are on the pending list; five of five faults
caught) and SIGNOFF PASS for each of the five drawn blocks. The row cmrr_low_cm_hot reads 53.3 dB there; with
its 120 runs CI took 6 minutes longer than that of 1d19342 (26 min 12 s, the same verdicts otherwise). The
circuits are those of 1d19342 and of 5daab52, whose figures the tables above give.

Before the blocks were drawn, CI of bd10b84 (main, the channel with the core alone extracted) took 23 min 10 s and
ended SIGNOFF OPEN for the channel (59 of 60 rows, output_node_budget out of reach) and SIGNOFF PASS for the core,
and `signoff run --release` of cb24b18 ended SIGNOFF OPEN for the channel and SIGNOFF PASS for the core.

## Use

```
make          # draws the core, then runs every bench on the channel at tt and prints its figures
make test     # measurement tests, then the whole sign-off run of both configurations
```

| Target | What it does |
|---|---|
| `make layout` | writes `build/gds/slabdcm_core.gds` from `layout/slabdcm_core.py` |
| `make picture` | writes the GDS and `doc/slabdcm_core.png` |
| `make crossings` | supply, temperature and input-CM crossings outside the sign-off corners |
| `make mismatch` | 100 fixed-seed samples at each corner of CMRR, of the CM compensation (wells bench) and of the production test at its insertion |
| `make mismatch-tester` | 100 fixed-seed samples of the production test sequence at the insertion (0.65 V, 27 C, pins at 1.8 V) at each process corner, into `build/tester/` |
| `make tester-limits` | derives the tester limits from those runs (`tools/tester_limits.py`) and checks them against `signoff/slabdcm.toml` |
| `make tester-coverage` | applies each planted defect of `tests/faults/tester/` to a copy, runs the tester bench at tt, ss_cold and ff_hot at the insertion and prints the limits that reject it at each (`tools/tester_coverage.py`) |
| `make model` | compiles `model/slabdcm.va` with OpenVAF into `build/model/slabdcm.osdi` |
| `make cards` | the model bench at the three corners, then one generated card a corner in `model/cards/` (`tools/model_cards.py`) |
| `make sweeps` | the model bench at the three corners, with the mismatch row's ten samples at each, and at tt, 0 and 70 C without samples |
| `make datasheet` | the datasheet's runs into `build/datasheet/` (corners, THD amplitudes, IREF at 4 and 6 nA, power, offset and PSRR over 30 samples a corner), then its tables and plots in `doc/`; it reads the CMRR runs of `make mismatch` and the model run of `make sweeps`, so run those first after a design change |
| `make characterize` | `doc/devices.md`, the DC tables of every device unit at the three corners |

The sign-off tool `signoff` must be on the PATH. It is the project's sign-off: `make test` runs it on
`signoff/slabdcm.toml` (the channel, kind models) and `signoff/slabdcm_core.toml` (the drawn core, kind analog),
and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, which `make test` prints. `signoff run --release` holds the release bars, where nothing may be
open. The other tools are ngspice (45), OpenVAF, Magic, Netgen, KLayout, a Python with the klayout module for
the layout script (`$PYTHON_EXE`), Python 3.11 or later (the tools read TOML with `tomllib`) with NumPy, pytest
and, for `make datasheet` and its tests, matplotlib, and GNU make. `.ci/run` builds its own virtual environment
with those packages in `build/ci-python`. The device models come from the SKY130 kit under `$PDK_ROOT`, which
signoff includes itself.

## Layout of the repository

| Path | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit a block, the assemblies and the estimated wire loads of the undrawn blocks |
| `layout/` | the core's layout script and its notes |
| `model/` | the Verilog-A model of the channel |
| `bench/` | plain ngspice decks, one a bench, with the shared fixture `fixture.sp`, the electrodes and loads `network.sp` that the model's decks share, the model bench's decks `model_*.sp` and loop-gain probes `probes.sp` |
| `measure/` | THD, CMRR, PSRR, band noise, step, operating-point, test-mode and tester measurements that the benches call, and the model bench (`model.py`) |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, the model and the tools, their inputs, the planted faults of sign-off in `tests/faults/` and the tester's planted defects in `tests/faults/tester/` |
| `tools/` | the device characterization script, the datasheet's table and plot script, and the tester's limit and coverage scripts |
| `doc/` | the datasheet and its plots, design notes, the review table, the tester's limits, the device tables and the layout picture |
