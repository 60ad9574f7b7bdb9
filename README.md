# slabdcm

slabdcm is a nanowatt input channel for a wearable ECG chip on SKY130. It is a fully differential first-order Gm-C
low-pass filter with 0 dB passband gain and a -3 dB edge near 155 Hz, powered from 0.60 to 0.70 V over 0 to 70 C.
The input transconductor GM1 is a bulk-driven pfet_01v8 pair: the electrodes drive the n-wells, and the gates sit
on a servoed bias line. A control pair of the same devices, on a tail of its own, has its wells driven with the
inverted input common mode (substrate-substrate compensation), which cancels the CM current that the tails let
through. A slow servo holds the control wells at the input CM at DC, so the compensation is set by device
ratios at every corner, temperature and input CM. The headline figure is CMRR at 50 Hz.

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

`slabdcm_core` holds GM1, the extractor and the CM amplifier, and is drawn (`layout/`, 263.765 x 125.18 um as
measured on the GDS).
`slabdcm_filter` adds GM2, the bias block and the filter capacitors, and `slabdcm` adds the test-mode block.

| Pin | Kind | Use |
|---|---|---|
| VDD, VSS | supply | 0.60 to 0.70 V, 0.65 V typical |
| INP, INN | input | electrode inputs (n-wells of the input pair and the extractor), CM 0.27 V nominal, 0.22 to 0.32 V |
| OUTP, OUTN | output | filter outputs, each loaded by 1 pF of the next stage |
| IREF | input | 5 nA reference current into an nfet diode |
| TM_OPEN, TM_OBS | input | test pins, 0 V or 1.8 V from the production tester |
| ATP1, ATP2 | analog | buffered VC and buffered output CM while TM_OBS is high; the followers run from TM_OBS, so ATP1 can sit above VDD (up to 0.67 V at ss_cold) |

## Results

The extracted columns come from `signoff run signoff/slabdcm.toml` in CI on a clean clone (2026-12-25), which
simulates the Magic extraction of slabdcm_core (devices and wiring capacitance) inside the channel, with the
other blocks as schematics with estimated wire loads. Corners are tt (0.65 V, 27 C), ss_cold (0.60 V, 0 C) and ff_hot (0.70 V, 70 C), and CMRR
is the worst of ten mismatch samples at each corner. The schematic column is the same benches with
`--schematic` (run `build/schematic`, ten samples a corner), at tt for the rows held at typical. Typical figures without mismatch are printed by
`make`.

| Row | Limit | Extracted, tt | Extracted, worst corner | Schematic, worst corner | Status |
|---|---|---|---|---|---|
| Passband gain at 10 Hz, typical | -0.5 to 0.5 dB | -0.14 dB | | -0.11 dB | met |
| Passband gain at 10 Hz | -1.5 to 1.5 dB | | -0.80 dB (ff_hot), +0.23 dB (ss_cold) | -0.78 dB (ff_hot) | met |
| CMRR at 50 Hz, worst of 10 samples | at least 55 dB | 70.4 dB | 62.7 dB (ff_hot) | 64.0 dB (ss_cold) | met |
| Output CM gain rise with TM_OPEN high, read at ATP2 | at least 10 dB | 28.3 dB | | | met |
| THD at 50 mVpp, 50 Hz | at most 1 % | 0.078 % | 0.088 % (ss_cold) | 0.089 % (ss_cold) | met |
| Input-referred noise, 0.5 to 150 Hz | at most 50 uV | 43.0 uV | | | met |
| -3 dB bandwidth | 90 to 300 Hz | 154.1 Hz | 132.8 Hz (ss_cold), 181.7 Hz (ff_hot) | 134.9 Hz (ss_cold), 185.5 Hz (ff_hot) | met |
| Output CM shift from the test-mode block, 70 C | at most 5 mV | 0.0003 mV | 0.0004 mV (ff_hot) | | met |
| Supply power | at most 85 nW | 76.4 nW | | | met |
| Overshoot after a 10 mV differential step | at most 10 % | 0.00001 % | 0.0003 % (ff_hot) | | met |
| Overshoot after a charge step into both outputs | at most 10 % | 0.001 % | 0.002 % (ss_cold) | | met |
| Start-up after a 100 us VDD ramp | at most 50 ms | 5.7 ms | 6.6 ms (ss_cold) | | met |
| Model THD at 50 mVpp against the extracted value (model bench) | within 25 % | 7.4 % | | | met |
| CMRR, typical (stretch) | at least 70 dB | 70.4 dB | | 66.0 dB | met by CI's ten samples; 67.8 dB over 100 samples |
| THD at 80 mVpp (stretch) | at most 1 % | 0.20 % | | 0.20 % | met |
| Core alone: CMRR of the extracted core (`signoff/slabdcm_core.toml`) | at least 55 dB | 70.4 dB | | | met |

Rows of our own, from the design reviews, on the extracted core at each corner and at 0, 27 and 70 C:

| Row | Limit | Worst | Status |
|---|---|---|---|
| Capacitance at INP, 50 Hz | at most 60 pF | 4.97 pF (ss_cold, 0 C) | met |
| \|VC / input CM\| at 2 Hz | 0.9 to 1.1 | 1.05 at tt, 27 C; 0.44 (ff_hot, 70 C) to 2.76 (ss_cold, 0 C) | open |
| Edge of the VC response to the input CM | at least 300 Hz | 123 Hz (ss_cold, 0 C); no edge at tt and ff_hot, 70 C | open |
| Conductance on each output beside GM2's, in % of GM2's | at most 10 % | 35.6 to 45.6 % (ff_hot, 0 C) | open |
| Least saturation margin of any conducting device | at least 0 mV | 16.9 mV (ff_hot, 70 C) | met |
| Gate servos' distance from their rails | at least 0.1 V | 0.116 V (ss_cold, 0 C) | met |
| Well junction current of the bulk-driven devices | at most 1 % of drain current | 0.40 % (ss_cold, 70 C) | met |
| CMRR, worst of 30 samples | at least 55 dB | 58.2 dB (ss_cold) | met |
| Gain from input CM to VOCM | at most -40 dB | -81.9 dB (ss_cold) | met |
| Overshoot of each servo with loop gain above 1 after a 100 pA step | at most 10 % | 0.010 % (ss_cold) | met |
| Model's 1 % THD amplitude at 50 Hz (model bench, three corners) | at least 50 mVpp | 180.2 mVpp (ss_cold) | met |
| Production test: eleven tester figures inside their limits, recovery at most 5 ms (`doc/tester.md`) | per figure | recovery 0.39 ms (ss_cold) | met at the three corners only, not at 0 and 70 C beside them |

The drawn core is 264.85 by 123.32 um (32,661 um² of bounding box; signoff reports 32,291 um²). It has zero DRC
errors in Magic and in the kit's KLayout deck, and LVS matches (`signoff run signoff/slabdcm_core.toml`, SIGNOFF
PASS). The 100-sample mismatch run and the supply, temperature and input-CM crossings are in
`doc/design_notes.md`.

![slabdcm_core layout](doc/slabdcm_core.png)

The datasheet (`doc/datasheet.md`) gives the electrical table with min, typ and max over the corners and the
mismatch samples, and its plots. The production test of the test pins, with its limits, is in `doc/tester.md`.
The Verilog-A model (`model/slabdcm.va`) takes its parameters from block benches of the extracted core at each
corner, and reads 7.4 % below the transistors' THD at 50 mVpp at tt (model bench, extracted core).

Open items, with their reasons and attempts, are listed in `signoff/pending`, and the design notes explain them.
The CM loop's gain only reaches its target at tt and 27 C, because VC's operating point hangs on a diode level
against the bench's fixed input CM (R5 in `doc/design_review.rst`). CMRR meets its limit at every corner
regardless.

## Status

Both configurations were run once with the release bars on 2026-12-25 (`signoff run CONFIG --release -j 8`, in
the working checkout, extracted core):

| Configuration | Verdict | Open |
|---|---|---|
| `signoff/slabdcm.toml` (channel, kind models) | SIGNOFF FAIL, 32 of 35 spec items and 3 of 3 faults passed, lock passed | the project rows vc_cm_gain, cm_loop_bandwidth and output_node_budget |
| `signoff/slabdcm_core.toml` (drawn core, kind analog) | SIGNOFF PASS | none |

CI (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 7 min 45 s and 8 min 32 s in two runs, each ending
with SIGNOFF OPEN for the channel and SIGNOFF PASS for the core. Every binding row of the specification is met on
the extracted core, and the model agrees with the transistors within 7.4 % at tt. The three open rows are rows of
our own from the design review. Each has three recorded attempts in `signoff/pending` and `doc/design_notes.md`,
and the channel is not released while they stand. The pending list also names four findings outside CI: the low end
of the input CM range, the test-mode followers' headroom at ss_cold, the spread of the TM_OPEN gain rise over the
corners and mismatch, and signoff's schematic label on extracted figures.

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
| `make mismatch` | 100 fixed-seed CMRR samples at each corner |
| `make mismatch-tester` | 100 fixed-seed samples of the production test sequence at each corner (also run by `make mismatch`), for the limits in `doc/tester.md` |
| `make model` | compiles `model/slabdcm.va` with OpenVAF into `build/model/slabdcm.osdi` |
| `make sweeps` | the model bench at the three corners and at 0 and 70 C, and transistor THD at 20, 80 and 150 mVpp |
| `make characterize` | `doc/devices.md`, the DC tables of every device unit at the three corners |

The sign-off tool `signoff` must be on the PATH. It is the project's sign-off: `make test` runs it on
`signoff/slabdcm.toml` (the channel, kind models) and `signoff/slabdcm_core.toml` (the drawn core, kind analog),
and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, which `make test` prints. The other tools are ngspice (45), OpenVAF, Magic, Netgen, KLayout, a Python
with the klayout module for the layout script (`$PYTHON_EXE`), Python 3 with NumPy and pytest, and GNU make. The
device models come from the SKY130 kit under `$PDK_ROOT`, which signoff includes itself.

## Layout of the repository

| Path | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit a block, the assemblies and the estimated wire loads of the undrawn blocks |
| `layout/` | the core's layout script and its notes |
| `model/` | the Verilog-A model of the channel |
| `bench/` | plain ngspice decks, one a bench, with the shared fixture `fixture.sp` and loop-gain probes `probes.sp` |
| `measure/` | THD, CMRR, band noise, step, operating-point and test-mode measurements that the benches call |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, their inputs, and the planted faults in `tests/faults/` |
| `tools/` | the device characterization script |
| `doc/` | design notes, the review table, the device tables and the layout picture |
