# slabdcm datasheet

slabdcm is the input channel of a wearable ECG chip on SKY130. It is a fully differential first-order Gm-C
low-pass filter with 0 dB passband gain and a -3 dB edge near 155 Hz, powered from 0.60 to 0.70 V. The input
transconductor GM1 is a bulk-driven pfet_01v8 pair whose wells are driven by the electrodes. A control pair of
the same devices has its wells driven with the inverted input common mode (substrate-substrate compensation),
which cancels the CM current that the tails let through. A slow servo holds the control wells at the input CM at
DC, so the compensation is set by device ratios. The feedback transconductor GM2 sets the DC gain and the output
common mode. There is no trim, so every figure below is untrimmed.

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

Every block is drawn (README, section Block diagram). The tables and plots below were made by `make datasheet`
before the other blocks were drawn, on the channel with the core alone extracted and GM2, the bias block, the
test-mode block and the filter capacitors as schematics with estimated wire loads, and have not been made again.

![slabdcm_core layout](slabdcm_core.png)

## Pins

| Pin | Kind | Use | Pad domain |
|---|---|---|---|
| VDD, VSS | supply | 0.60 to 0.70 V, 0.65 V typical | core, 0.6 V |
| INP, INN | analog input | electrode inputs, the bare n-wells of the input pair and the extractor | core, 0.6 V, with low-leakage protection (below) |
| OUTP, OUTN | analog output | differential filter outputs, for 1 pF each of the next stage on chip | core, 0.6 V, probe pad for wafer test only, no ESD |
| IREF | analog input | 5 nA reference current into an nfet diode | core, 0.6 V |
| TM_OPEN | test input | high opens the CM compensation (VC forced to VCQ, CM amplifier off) | 1.8 V |
| TM_OBS | test input | high routes buffered VC to ATP1 and buffered output CM to ATP2, and supplies their followers | 1.8 V |
| ATP1, ATP2 | test output | driven only while TM_OBS is high, and can then sit above VDD | 1.8 V |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 0.60 | 0.65 | 0.70 | V |
| Temperature | 0 | 27 | 70 | C |
| Input common mode | 0.22 | 0.27 | 0.32 | V |
| Reference current IREF, characterized | 4 | 5 | 6 | nA |
| Load on OUTP and on OUTN | | 1 | | pF |
| Load on ATP1 and on ATP2 | | 100 pF in parallel with 10 GOhm | | |
| Test pins high (tester) | 1.62 | 1.8 | 1.98 | V |

CMRR falls below the specification at the bottom of the input CM range when hot (Electrical characteristics,
below). The electrodes drive INP through 51 kOhm in parallel with 47 nF and INN through twice that impedance (102
kOhm in parallel with 23.5 nF), which is the imbalance under which CMRR is specified. The test pins are driven
through 1 kOhm and are low in normal operation. Figures are taken at three corners:

| Corner | Process | VDD | Temperature | Resistors and capacitors | Test pins high |
|---|---|---|---|---|---|
| tt | tt | 0.65 V | 27 C | typical | 1.80 V |
| ss_cold | ss | 0.60 V | 0 C | high | 1.62 V |
| ff_hot | ff | 0.70 V | 70 C | low | 1.98 V |

## Runs

Every figure and plot below comes from one of these runs, and `make datasheet` writes the tables and plots from
them. Each run simulates the Magic extraction of slabdcm_core (devices and wiring capacitance) inside the
channel, with GM2, the bias block and the test-mode block as schematics with estimated wire loads, so every
figure is from the extracted core, with GM2, bias and test-mode schematics. signoff's own report calls such a figure
"on the schematic" and names the undrawn cells, which is right. Mismatch samples use signoff's default seed, so
sample N is the same draw in every run.

<!-- runs: written by tools/datasheet.py -->
| Run | Target | Command | Finished |
|---|---|---|---|
| corners | `make datasheet` | `signoff sim signoff/slabdcm.toml function bandwidth power offset thd noise startup --corner tt,ss_cold,ff_hot --samples 0 --out build/datasheet/corners` | 2026-12-26 03:26 |
| amplitudes | `make datasheet` | `signoff sim signoff/slabdcm.toml thd --corner tt --at vidpp=0.02,0.08,0.15 --samples 0 --out build/datasheet/amplitudes` | 2026-12-26 03:28 |
| iref | `make datasheet` | `signoff sim signoff/slabdcm.toml function bandwidth power offset --corner tt,ss_cold,ff_hot --at iref=4n,6n --samples 0 --out build/datasheet/iref` | 2026-12-26 03:28 |
| mismatch | `make datasheet` | `signoff sim signoff/slabdcm.toml power offset psrr --corner tt,ss_cold,ff_hot --samples 30 --out build/datasheet/mismatch` | 2026-12-26 03:34 |
| iref_cmrr | `make datasheet` | `signoff sim signoff/slabdcm.toml cmrr --corner tt,ss_cold,ff_hot --at iref=4n,6n --samples 10 --out build/datasheet/iref_cmrr` | 2026-12-26 03:38 |
| cmrr_tt | `make mismatch` | `signoff sim signoff/slabdcm.toml cmrr --corner tt --samples 100 --out build/mismatch/tt` | 2026-12-26 02:47 |
| cmrr_ss_cold | `make mismatch` | `signoff sim signoff/slabdcm.toml cmrr --corner ss_cold --samples 100 --out build/mismatch/ss_cold` | 2026-12-26 02:54 |
| cmrr_ff_hot | `make mismatch` | `signoff sim signoff/slabdcm.toml cmrr --corner ff_hot --samples 100 --out build/mismatch/ff_hot` | 2026-12-26 03:01 |
| sweeps | `make sweeps` | `signoff sim signoff/slabdcm.toml model --corner tt,ss_cold,ff_hot --out build/sweeps/model` | 2026-12-25 23:59 |
<!-- end of runs -->

A run finished when its log was last written (UTC). `make datasheet` repeats the runs of its own target and
reads those of `make mismatch` and `make sweeps` as they stand, so these two should be run first when the design
has changed since their finish times.

## Electrical characteristics

Min and max are taken over the three corners and, where a line says so, over the mismatch samples, and name
where they were found. Typ is the tt corner without mismatch, or the median of the tt samples for a line that has
only samples.

<!-- electrical: written by tools/datasheet.py -->
| Figure | Condition | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| Passband gain | 20 mVpp differential at 10 Hz through the electrodes | -0.8791 (ff_hot) | -0.1339 | 0.3009 (ss_cold) | dB | -1.5 to 1.5; -0.5 to 0.5 (tt) | corners |
| -3 dB bandwidth | differential | 132.6 (ss_cold) | 154.1 | 181.6 (ff_hot) | Hz | 90 to 300 | corners |
| CMRR at 50 Hz | 20 mV CM sine, one lead doubled, 100 samples a corner | 61.76 (ff_hot sample 82) | 77.68 | 102.6 (ff_hot sample 39) | dB | at least 55 | cmrr_tt, cmrr_ss_cold, cmrr_ff_hot |
| PSRR at 50 Hz | 10 mV on VDD, 30 samples a corner | 56.3 (ss_cold sample 18) | 75.8 | 105.2 (ff_hot sample 11) | dB |  | mismatch |
| Supply to output CM gain at 50 Hz | 10 mV on VDD, 30 samples a corner | -32.29 (ff_hot sample 10) | -27.88 | -16.27 (ss_cold sample 20) | dB |  | mismatch |
| Input-referred offset | 30 samples a corner | -8.651 (ff_hot sample 20) | 0.9265 | 10.99 (ff_hot sample 18) | mV |  | mismatch |
| Output CM level | inputs at 0.27 V, corners and 30 samples a corner | 150.1 (ff_hot sample 21) | 237.9 | 300.9 (ss_cold sample 16) | mV |  | corners, mismatch |
| Supply power | IREF excluded, corners and 30 samples a corner | 59.75 (ss_cold sample 5) | 80.17 | 101.2 (ff_hot sample 28) | nW | at most 85 (tt) | corners, mismatch |
| THD | 50 mVpp differential at 50 Hz | 0.0701 (ff_hot) | 0.07842 | 0.09164 (ss_cold) | % | at most 1 | corners |
| Input-referred noise | 0.5 to 150 Hz, from .noise | 40.35 (ss_cold) | 42.99 | 47.16 (ff_hot) | uVrms | at most 50 (tt) | corners |
| Start-up | outputs within 1 mV after a 100 us VDD ramp | 5.346 (tt) | 5.346 | 36.5 (ff_hot) | ms | at most 50 | corners |
<!-- end of electrical -->

CMRR is below the specification hot at the bottom of the input CM range. With ss models at 70 C and an input CM of
0.22 V the worst of 60 mismatch samples reads 53.3 dB at 0.70 V and 53.7 dB at 0.60 V against at least 55 dB, and 4
of the 60 samples are below 55 dB at each supply (row cmrr_low_cm_hot, `signoff sim signoff/slabdcm.toml cmrr
--corner ss_cold --at vdd=0.6,0.7 --at temp=70 --at vicm=0.22 --samples 60` on the extracted channel, 2026-12-26).
The pairs' well junctions are forward biased most there, and each pair's mismatch turns the CM current that they
let through into a differential one (Design notes, section Failures met on the way).

The limits come from the specification. Power, noise and the tighter gain limit are specified at tt only, and
the table shows the other corners beside them. PSRR is the differential gain at 50 Hz over the gain from a 10 mV
sine on VDD to the differential output. The nominal circuit is symmetric, so the supply reaches the differential
output only through mismatch, and PSRR is given over mismatch samples. The supply reaches the output CM in full
measure, and that gain is given too. The input-referred offset is the differential output at zero input over
the DC gain that the same sample shows for a 10 mV input (offset bench), with its sign. At ff_hot the supply
power is above the 85 nW that the specification sets at tt.

The sign-off rows, the design review rows and the schematic comparison are in the README (section Results), the
crossings of the supply, temperature and input-CM ranges are in the Design notes (section Crossings), and the
production test limits are in Production test of the test modes (section Limits).

## Reference current

IREF comes from outside the channel, and every bias current is mirrored from it. These lines repeat the gain,
bandwidth, power, output CM and CMRR with IREF 20 % low and high. The 5 nA lines are the corners run and the
first ten samples of the CMRR runs of `make mismatch`, which are the same draws as those of the iref_cmrr run.

<!-- reference: written by tools/datasheet.py -->
| Figure | IREF | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Passband gain | 5 nA | -0.8791 (ff_hot) | -0.1339 | 0.3009 (ss_cold) | dB | corners |
| Passband gain | 4 nA | -1.069 (ff_hot iref=4n) | -0.3129 | 0.1257 (ss_cold iref=4n) | dB | iref |
| Passband gain | 6 nA | -0.7279 (ff_hot iref=6n) | 0.00971 | 0.4371 (ss_cold iref=6n) | dB | iref |
| -3 dB bandwidth | 5 nA | 132.6 (ss_cold) | 154.1 | 181.6 (ff_hot) | Hz | corners |
| -3 dB bandwidth | 4 nA | 108.6 (ss_cold iref=4n) | 126.1 | 149.5 (ff_hot iref=4n) | Hz | iref |
| -3 dB bandwidth | 6 nA | 156.1 (ss_cold iref=6n) | 181.6 | 213.1 (ff_hot iref=6n) | Hz | iref |
| Supply power | 5 nA | 66.99 (ss_cold) | 80.17 | 95.75 (ff_hot) | nW | corners |
| Supply power | 4 nA | 54.03 (ss_cold iref=4n) | 64.56 | 77.47 (ff_hot iref=4n) | nW | iref |
| Supply power | 6 nA | 79.83 (ss_cold iref=6n) | 95.68 | 113.9 (ff_hot iref=6n) | nW | iref |
| Output CM level | 5 nA | 180.3 (ff_hot) | 237.9 | 276.4 (ss_cold) | mV | corners |
| Output CM level | 4 nA | 173.1 (ff_hot iref=4n) | 231.3 | 271.2 (ss_cold iref=4n) | mV | iref |
| Output CM level | 6 nA | 186.3 (ff_hot iref=6n) | 243.3 | 280.5 (ss_cold iref=6n) | mV | iref |
| CMRR at 50 Hz, 10 samples a corner | 5 nA | 66.64 (ff_hot sample 2) | 77.21 | 89.56 (ff_hot sample 5) | dB | cmrr_tt, cmrr_ss_cold, cmrr_ff_hot |
| CMRR at 50 Hz, 10 samples a corner | 4 nA | 66.59 (ff_hot iref=4n sample 2) | 77.13 | 89.7 (ff_hot iref=4n sample 5) | dB | iref_cmrr |
| CMRR at 50 Hz, 10 samples a corner | 6 nA | 66.68 (ff_hot iref=6n sample 2) | 77.31 | 89.29 (ff_hot iref=6n sample 5) | dB | iref_cmrr |
<!-- end of reference -->

Power scales with IREF, and with IREF 20 % high the power at tt exceeds the 85 nW that the specification sets at
5 nA. The power limit therefore holds only for an IREF less than about 9 % above 5 nA. The bandwidth moves with
IREF as well but stays inside its limits, and CMRR hardly moves.

## Integration

### Area

The core's size is measured on its GDS (`build/gds/slabdcm_core.gds`). The other blocks are not drawn, so their
area is an estimate. For each transistor we take its gate area plus its source and drain areas from the schematic,
and scale the sum by the routing factor that the drawn core shows (its GDS area over the same sum for its own
devices). The core's wells are spaced for bulk drive, so the factor is likely high for the other blocks. Capacitors
are not scaled. Each MIM capacitor is counted at its plate area with a 2 um margin on every side, and the bias
block's MOS capacitor (drain, source and body on VSS) at its gate, source and drain area. The filter capacitors
(slabdcm_filter) and the control-well servo's two MIM capacitors and MOS capacitor (slabdcm_bias) make up most of
the channel. A MIM capacitor lies between metal 3 and metal 4, so it can be placed over the transistors of GM2 and
the bias block if their wiring stays below metal 3, which the estimate does not assume.

<!-- area: written by tools/datasheet.py -->
| Block | Transistors (um2) | Capacitors (um2) | Area (um2) | Source |
|---|---|---|---|---|
| slabdcm_core | 14083 | | 33018 | GDS, 263.765 x 125.18 um |
| slabdcm_gm2 | 1654 | 0 | 3878 | estimate |
| slabdcm_bias | 6106 | 78587 | 92902 | estimate |
| slabdcm_testmode | 517 | 0 | 1213 | estimate |
| slabdcm_filter | 0 | 16384 | 16384 | estimate |
| channel | | | 147395 | estimate |

Routing factor of the drawn core: 2.34.
<!-- end of area -->

### Pins and ESD domains

- **Test pins.** TM_OPEN and TM_OBS are driven to 1.8 V (1.62 to 1.98 V) by the production tester, and ATP1
  and ATP2 are driven from TM_OBS, so all four pads need a 1.8 V domain with its own clamp. A pad on the 0.6 V
  domain would forward-bias its diode to VDD at the first test-pin high and feed the supply. Inside the
  channel only 1.8 V devices (nfet_01v8, pfet_01v8_lvt) touch these pins. Each test pin has a weak pull-down
  (eight nfet_01v8 0.42/15 in series, gates on VDD), so a floating pin reads low: with 100 pA of pad leakage
  and 10 pF of pad it settles at 3.3 mV at worst (row tm_pin_float, pins bench, every corner). The pull-downs
  draw nothing from VDD. At the tester's insertion (0.65 V, 27 C, pins at 1.8 V) TM_OPEN draws 3.7 to 7.7 nA
  and TM_OBS 22 to 29 nA with its followers (tester bench, `doc/tester.md`).
- **Inputs.** INP and INN are bare n-wells, the bodies of the bulk-driven pairs. A well junction forward-biases
  if the pin is driven below the p+ sources in that well, or below VSS through the well-to-substrate junction,
  and the input then draws current. The input is about 5 pF (row input_well_cap, README section Results). At
  DC the forward-biased source-to-well junctions of the input pair and the extractor push a current out of INP
  and INN into whatever holds them, 6.1 pA from each at tt (op bench deck with `op` alone, extracted channel,
  input CM 0.27 V, 2026-12-26). It grows steeply when hot and at the bottom of the CM range, so the bias network
  must sink it. With the CM loop working, the model bench reads each input's CM conductance at
  50 Hz as 0.13 to 0.54 nS over the corners (gin). The protection must not add a leakage of that order at 70 C,
  which a full-size ESD diode pair to VDD and VSS can exceed. We suggest a series resistor on the
  pad side (the electrode networks already present 51 and 102 kOhm) and small diodes whose leakage at 70 C is
  checked against the input's own. No protection was simulated.
- **Outputs.** OUTP and OUTN are high-impedance nodes set by GM2. A leakage current on them shifts the output
  CM and the differential offset, so they should stay on chip, without bonded pads or ESD devices. Wafer test
  reads them through bare probe pads, each loaded by about 50 pF of pad, probe and tester channel
  (`doc/tester.md`).
- **IREF.** Any leakage on the IREF pin adds to the reference current, and the table above shows what a
  20 % error does.

### Start-up

The start-up line in the table is the time from the start of a 100 us VDD ramp until both outputs stay within 1 mV
of their final levels. After a VDD rise as fast as the start-up bench's 100 us ramp, also after a dropout, the
control-well servo runs for about half a second in its power-up window, in which it acquires the input CM up to two
hundred times faster than afterwards; at ff_hot the output CM follows the servo there and settles last. The
electrodes should be connected and at their common mode by then. A slow rise (a 1 s ramp) opens no window, and the
servo then acquires at its own rate, over seconds. After the window the servo follows a change of the input CM
within seconds: its crossover is 0.046 to 0.080 Hz, and after a 10 mV step of the input CM VC - VCM is back within
1 mV after at most 10.5 s at every corner and temperature (Design notes, section The control-well servo). The
production test waits 2 s after power-up (`doc/tester.md`). A dropout of 2 s leaves VC - VCM within 1.5 mV of its
level 1 s after VDD returns (row power_cycle). At the tester's insertion (ss models, 0.65 V, 27 C) one of 200 ms
leaves it within 0.72 mV after 2 s, and after a dropout of only 10 ms with a 50 mV step of the input CM VC - VCM
was still 4.97 mV off after 2 s (testerwait bench, `doc/tester.md`); dropouts between 10 and 200 ms were not run.
At ss_cold itself (0.60 V, 0 C) a dropout with the input CM moved leaves VC tens of millivolts off after 2 s, and
at the top of the CM range acquisition from power-up takes seconds.

### Input common mode

The channel does not set its input common mode. INP and INN are wells with no DC path inside the channel but their
junctions' current out of the pins (Pins and ESD domains), so the body must be held at 0.22 to 0.32 V, typically
0.27 V, through the electrodes, by the right-leg drive or a bias network. Outside that range the channel's headroom
runs out (Design notes, section Input common mode). Near 0.22 V and hot, CMRR is below the specification
(Electrical characteristics).

## Plots

`make datasheet` draws the plots with `tools/datasheet.py`, and each plot names its runs in its bottom line.

![Differential gain at the three corners](datasheet_gain.png)

The differential gain at tt, ss_cold and ff_hot, with each corner's -3 dB point (corners run).

![Input-referred noise](datasheet_noise.png)

The input-referred noise density at tt and its integral from 0.5 Hz (corners run).

![CMRR of 100 mismatch samples at each corner](datasheet_cmrr.png)

CMRR at 50 Hz of the 100 mismatch samples at each corner (CMRR runs of `make mismatch`).

![THD against amplitude](datasheet_thd.png)

THD at 50 Hz against the differential input amplitude at tt. The curve is the Verilog-A model's sweep from the
sweeps run at tt, and the points are transistor THD at 20, 50, 80 and 150 mVpp (corners and amplitudes runs).
