# Production test

The channel is tested at two insertions, both with VDD at 0.65 V, at 27 C and with the test pins driven to
1.8 V. Each insertion powers the part up and waits 2 s for the control-well servo before its sequence. The
first, with the input CM at its nominal 0.27 V, runs a sequence of 200 ms that checks the normal-mode channel
(supply current, passband gain at 10 Hz, roll-off at 150 Hz and CMRR at 50 Hz) and both test modes (the ATP
levels, the CM loop seen at ATP1 and ATP2, the pin currents and the return to normal mode). The second, with
the input CM at 0.32 V, asserts TM_OBS alone and reads ATP1, which shows that the servo holds VC at the input
CM at DC. `bench/tester.sp` runs both insertions and `measure/tester.py` takes every figure from their
waveforms. The post script finds the pin edges in the waveforms, so the windows follow the deck's sequence
parameters.

The rows `tester_*` of `signoff/slabdcm.toml` run the bench at the insertion at each process corner (tt, ss_cold
and ff_hot with their own models, resistors and capacitors, held at 0.65 V, 27 C and `vtm` = 1.8 V through the
rows' `at`). The deck of an ss_cold run holds `.param vtm=1.8` under `--at vtm=1.8`, and the corner runs below,
made without `--at`, print every row at temp=27 vdd=0.65 vtm=1.8.

## Power-up and wait

After a VDD rise as fast as the start-up bench's 100 us ramp the control-well servo runs in its power-up window:
SET follows VDD up through its capacitor, and while it is high a second tail makes the servo up to two hundred
times faster, so that it acquires an input CM of 0.27 V in 0.05 to 0.1 s (design notes, section Checks of the
servo). A slow rise (a 1 s ramp) opens no window, and the servo then acquires at its own rate, over seconds, so the
tester must ramp VDD fast. The window closes as SET discharges in about half a second, and the servo then finishes
settling with its own time constant of 2 to 3.5 s (crossover 0.046 to 0.080 Hz). While the window is open the CM
loop does not read at ATP1 and ATP2 as it does afterwards (table below). At the insertion SET discharges slowest at
ss, where it is still at 0.125 V after 1 s and gone at 2 s.

The wait is 2 s. `bench/testerwait.sp` records the servo after the tester's power-up and after its dropout
between the insertions (`signoff sim signoff/slabdcm.toml testerwait --corner tt,ss_cold,ff_hot --samples 0
--at vdd=0.65 --at temp=27 --at vtm=1.8 --at t_off=10m,200m`, 2026-12-26, on the servo of e1fbc46,
build/tester/wait). VC - VCM is
taken against its value at the end of a 10 s dwell at each input CM:

| Corner | SET at 1 s | SET at 2 s | VC - VCM at 1 s | VC - VCM at 2 s | VC - VCM 2 s after a 200 ms dropout, at 0.32 V | The same after a 10 ms dropout |
|---|---|---|---|---|---|---|
| tt | 0.2 mV | 0 | -1.08 mV | -0.69 mV | -0.60 mV | -1.20 mV |
| ss_cold | 0.125 V | 0 | -1.19 mV | -0.82 mV | -0.72 mV | -4.97 mV |
| ff_hot | 0 | 0 | -0.91 mV | -0.53 mV | -0.46 mV | -0.48 mV |

The tester's own figures settle with the window. The tester bench with the wait varied
(`signoff sim signoff/slabdcm.toml tester --corner tt,ss_cold,ff_hot --samples 0 --at vdd=0.65 --at temp=27
--at vtm=1.8 --at t_wait=0.5,1,1.5,2,3,5`, 2026-12-26, on the servo of e1fbc46, build/tester/waits) reads:

| Wait | In-phase gain to ATP1, tt / ss / ff | Output-CM gain rise, tt / ss / ff | CMRR, tt / ss / ff | In-phase gain to ATP1 at 0.32 V, tt / ss / ff |
|---|---|---|---|---|
| 0.5 s | -0.952 / -0.954 / -0.949 | 22.88 / 24.86 / 21.35 dB | 85.2 / 84.8 / 85.3 dB | -0.939 / -0.973 / -0.936 |
| 1 s | -0.954 / -0.954 / -0.952 | 23.15 / 25.67 / 21.55 dB | 85.2 / 85.2 / 85.3 dB | -0.940 / -0.941 / -0.938 |
| 1.5 s | -0.956 / -0.956 / -0.953 | 23.36 / 26.01 / 21.72 dB | 85.2 / 85.2 / 85.3 dB | -0.942 / -0.943 / -0.940 |
| 2 s | -0.957 / -0.958 / -0.955 | 23.54 / 26.30 / 21.83 dB | 85.2 / 85.2 / 85.3 dB | -0.943 / -0.944 / -0.941 |
| 3 s | -0.960 / -0.960 / -0.957 | 23.80 / 26.77 / 22.00 dB | 85.2 / 85.2 / 85.3 dB | -0.945 / -0.946 / -0.943 |
| 5 s | -0.962 / -0.963 / -0.958 | 24.07 / 27.32 / 22.17 dB | 85.2 / 85.2 / 85.3 dB | -0.947 / -0.948 / -0.944 |

With a wait of 0.5 s the window is still open at ss, and the in-phase gain to ATP1 at 0.32 V reads -0.973
instead of -0.944. From 2 to 5 s the nominal figures keep moving with the servo's own settling: by at most 0.005
in the in-phase gains to ATP1 (accuracy 0.01), 1.0 dB in the output-CM gain rise (accuracy 3 dB) and not at all
in CMRR. Ten mismatch samples at ss, where the window closes last, moved by at most 0.0078 in the in-phase gains
to ATP1, 0.83 mV in ATP1, 0.055 mV in its rise between the insertions and 0.06 dB in CMRR
(`signoff sim signoff/slabdcm.toml tester --corner ss_cold --samples 10 --at vdd=0.65 --at temp=27 --at vtm=1.8
--at t_wait=2,5`, 2026-12-26, on the servo of e1fbc46, build/tester/waitmm). The output-CM gain rise moved by at
most 2.1 dB, except in sample 10, where ATP2's 50 Hz with TM_OPEN low is near a null: it reads 40.4 dB at 2 s
and 51.2 dB at 5 s, which is above the upper limit of 43.1 dB. The limits are taken at the same wait of 2 s, so
this drift is part of the spread that they cover, and the tester must hold the wait at 2 s.

Between the insertions VDD is held at 0 V for at least 200 ms. After a dropout of 10 ms, with the input CM moved
to 0.32 V meanwhile, VC was still 4.97 mV below its settled level at ss 2 s after VDD returned, against 0.72 mV
after a dropout of 200 ms (table above). Why the short dropout leaves more was not traced; the test holds VDD
off for 200 ms, and the row power_cycle is for a 2 s dropout. The whole test takes 4.45 s of tester time per part:

| Step | Time |
|---|---|
| Power-up and wait at 0.27 V of input CM | 2 s |
| First sequence | 200 ms |
| VDD at 0 V, input CM moved to 0.32 V | 200 ms |
| Power-up and wait | 2 s |
| Second sequence | 50 ms |

The bench simulates each wait with ngspice's transient operating point (`optran`), which runs a transient of
its own before the analysis and hands its last state on as the operating point. It starts from a discharged
part with VDD, IREF and the input CM switched on together, a faster rise than any tester ramp (the startup bench
covers a 100 us ramp), and takes steps of at most 0.5 ms, so that the sequence that follows keeps its own 50 us.
With steps of 2 ms, as in the powercycle bench, sample 50 at tt ended its acquisition at the second insertion
with VC 94 mV below the input CM, while steps of 1, 0.5 and 0.2 ms and a plain transient from a 100 us ramp
all left it within 0.001 mV of 8.858 mV above the input CM (copies of that case's deck run by hand with
signoff's start-up file, 2026-12-25). The second insertion starts from a discharged part again, and the dropout
itself is simulated only by the testerwait bench.

## Set-up

| Pin | Tester connection |
|---|---|
| VDD | 0.65 V, current measured |
| IREF | 5 nA into the pin |
| INP, INN | electrode networks (51 kohm in parallel with 47 nF, and 102 kohm in parallel with 23.5 nF) from two sources at the input CM, each carrying the CM tone and half the differential tone with opposite signs |
| TM_OBS, TM_OPEN | 0 V or 1.8 V through 1 kohm, 1 us edges, current measured |
| ATP1, ATP2 | 100 pF in parallel with 10 Gohm, voltage measured |
| OUTP, OUTN | probe pads, 50 pF each of pad, probe and tester channel beside the 1 pF of the next stage, voltage measured |

The gain, roll-off, CMRR and recovery need OUTP and OUTN themselves, because ATP2 carries only their mean
(through two half-followers) and ATP1 carries VC. The outputs have no bonded pads (datasheet, section Pins and
ESD domains), so they are read at wafer test through bare probe pads without ESD devices, each loaded by about
50 pF of pad, probe and tester channel. The bench carries 50 pF on each output, and every limit below is
derived with it. The pads add to the filter's capacitance and lower the -3 dB edge, from 154 to 87 Hz at tt
(one pole through the 10 and 150 Hz gains, section Limits). The tester channel must be a high-impedance input,
because a leakage current on the outputs shifts their level. Pad and channel leakage were not simulated.

ATP1 and ATP2 belong to the test pins' domain, not to VDD. The followers behind them run from TM_OBS, so ATP1 can
sit above VDD: it read 656 mV with TM_OPEN high at ss_cold's own 0.60 V in the tester rows of the CI run of
2026-12-25, under the previous procedure. At the insertion it stays below VDD (at most 619 mV over the 300
samples, at 0.32 V of input CM). The pads' protection must not clamp ATP1 and ATP2 to VDD.

## Sequence

| Step | Time | TM_OBS | TM_OPEN | Stimulus | Window | Measured |
|---|---|---|---|---|---|---|
| 1 Normal | 0 to 110 ms | low | low | CM tone 50 mV; 10 Hz differential tone, 20 mVpp | 10 to 110 ms (one cycle of 10 Hz) | supply current, OUTP and OUTN levels, 10 Hz gain, CM to differential gain at 50 Hz |
| 2 Observe | 110 to 150 ms | high | low | CM tone 20 mV; 150 Hz differential tone, 20 mVpp | 130 to 150 ms | supply current, TM_OBS current, ATP1 and ATP2 levels and 50 Hz tones, 150 Hz gain |
| 3 Open | 150 to 185 ms | high | high | CM tone 20 mV | 165 to 185 ms | supply current, TM_OPEN current, ATP1 and ATP2 levels and 50 Hz tones |
| 4 Release | 185 to 200 ms | low | low | CM tone 20 mV | from the later pin fall | time until OUTP and OUTN both stay within 1 mV of their step 1 levels, seen for 10 ms |
| 5 Second insertion | 0 to 55 ms | high from 10 to 50 ms | low | input CM 0.32 V, CM tone 20 mV | 30 to 50 ms | ATP1 level and 50 Hz tone |

Times count from the end of each insertion's wait. The CM tone runs through the whole sequence. It is 50 mV in
step 1, where it must rise well above the channel's noise in the differential output, and drops to 20 mV at
110 ms, on a zero crossing, because the CM loop is read at ATP1 and ATP2 at the amplitude of the testmode bench
(with 50 mV the VC follower and the output CM run visibly nonlinear: the rise read 19 dB instead of 26 dB at tt
under the previous procedure). The 10 Hz tone starts at t = 0 with its zero crossing placed 10 ms later, so its
start-up transient (6 % of the tone, decaying with the channel's time constant) is gone when the window opens.
Left in the window, it put 13 uV at every multiple of 10 Hz and read CMRR as 64 to 71 dB instead of 85 dB at
tt. Each differential tone stops on a zero crossing, cancelled by a second sine.

Every figure is a least-squares fit over its window of an offset and one phasor for each tone present there.
Each window holds whole cycles of every tone in it, so the tones do not leak into each other's fits, and the
intermodulation products of the CM and 10 Hz tones (at 40 and 60 Hz, about 190 uV) fall on other bins. The
post script refuses a window of part cycles, a tone below 1 mV at the sources, a pin that is not asserted
exactly once, outputs that drift by more than 0.5 mV across the normal window, outputs that have not stayed
inside the recovery band for 10 ms at the end of the record, and a missing record of either insertion.

- **Gains.** The passband gain is the 10 Hz amplitude of OUTP - OUTN over that of the source difference, and the
  roll-off is the 150 Hz gain less the 10 Hz gain. TM_OBS adds only the follower gates to the outputs, beside
  28.8 pF between them and the pads, so the 150 Hz gain is taken in step 2.
- **CMRR.** The differential gain at 50 Hz cannot be measured under the CM tone, so it is taken from the 10 Hz and
  150 Hz gains with one pole (1/|G|^2 linear in f^2). The pads leave the channel first order. Without them, at
  tt, this gave -0.538 dB against -0.545 dB from the cmrr bench, and over six mismatch samples at ff_hot the
  tester's CMRR lay within -2.0 to +1.6 dB of the cmrr bench's (50 against 20 mV of CM tone). With the pads it
  was not compared with a direct 50 Hz measurement. CMRR is that gain over the 50 Hz amplitude of OUTP - OUTN
  per volt of CM tone. The pads load the differential signal and the CM-induced differential current alike, and
  CMRR at tt reads 85.20 dB with them against 84.85 dB without (runs of section Limits).
- **ATP1.** The signed in-phase gain from the input CM to ATP1 with TM_OPEN low shows that VC opposes the input
  CM. With TM_OPEN high VC is forced to VCQ, and the 50 Hz amplitude at ATP1 must vanish.
- **ATP difference.** ATP1 less ATP2 with TM_OBS high is VC less the output CM through two followers of one
  design. Over the process corners ATP1 spans 167 mV and ATP2 200 mV, their difference only 33 mV.
- **Output-CM gain rise.** The gain from the input CM to ATP2 with TM_OPEN high over the same with TM_OPEN low.
- **Pin currents.** The current into TM_OBS feeds the followers, their bias and the pin's pull-down; the
  current into TM_OPEN is its pull-down alone.
- **Second insertion.** ATP1 at 0.32 V of input CM less ATP1 with TM_OBS high at the first insertion is the
  servo's DC tracking through one follower: VC follows the input CM, and ATP1 rises by about 48.5 of the 50 mV.
  A dead servo leaves VC where the fast CM loop puts it, which opposes the input CM, so ATP1 falls instead. The
  in-phase gain to ATP1 at 0.32 V shows that the compensation holds at the top of the CM range, where the
  servo must set the replica wells (VCR) about 54 mV higher than at 0.27 V.

## Tester accuracy

Each limit but one (section Limits) is moved inward by the tester's accuracy for its figure, so that a part that
passes has its true value inside the silicon range, or inside the specification, even at the worst measurement
error. The
accuracies below are our estimates for a production mixed-signal tester with a low-current supply and PMU range
and a 16-bit digitizer. Where the channel's own noise matters it is included, from the noise bench at tt
(3.46 uV/sqrt(Hz) input-referred at 50 Hz, `make datasheet`, 2026-12-25). The simulations themselves carry no
noise.

| Figure | Accuracy | Basis |
|---|---|---|
| Supply current | 1 nA | lowest supply-current range (about 1 uA full scale), averaged over the window |
| Current rise and drop | 0.3 nA | difference of two readings in one range, whose offset cancels |
| TM_OBS pin current | 0.5 nA | PMU on its lowest range |
| TM_OPEN pin current | 0.3 nA | PMU on its lowest range, 4 to 8 nA |
| ATP levels | 2 mV | PMU voltage measurement at the 10 Gohm, 100 pF probe |
| ATP1 less ATP2 | 3 mV | two level readings |
| ATP1 rise between the insertions | 3 mV | two level readings of one pin, 2.5 s apart, with the input CM source moved by 50 mV between them |
| Input CM to ATP1, in phase, at either CM | 0.01 | ratio of two digitizer channels in one record |
| ATP1 tone with TM_OPEN high | 0.02 mV | digitizer noise over one 20 ms cycle |
| Output-CM gain rise | 3 dB | ATP2 carries only a few uV of 50 Hz with TM_OPEN low; the output-CM noise behind it is not simulated, so this is an estimate |
| Gain at 10 Hz | 0.05 dB | source and digitizer calibration (0.02 dB) and the channel's noise over 100 ms (11 uV rms against 10 mV) |
| Roll-off | 0.1 dB | as above, with 20 ms at 150 Hz (12 uV rms against 5 mV with the pads) |
| CMRR | 4 dB | the channel's noise gives 9 uV rms in each quadrature of the 50 Hz fit over 100 ms; a part at exactly 55 dB puts 76 uV at 50 Hz, which can read as 59 dB at 3 sigma |
| Recovery | 0.1 ms | a 1 mV band about a reference taken in the same insertion, sampled at 20 kS/s |

The pads lower the signal and the output noise above the edge together, so the signal-to-noise ratios behind the
gain, roll-off and CMRR accuracies stay those of the unloaded channel. Two tester channels that differ by 5 % of
their 50 pF turn the output CM (about 30 uV of 50 Hz at the CM tone of step 1) into less than 1 uV of
differential signal, against 76 uV for a part at 55 dB.

## Limits

The limits come from 100 mismatch samples at each process corner at the insertion (fixed seeds 1 to 100, 300
samples) and the three corner runs without mismatch, all from power-up with the 50 pF pads. For each figure and
corner we take the mean and the sigma of the 100 samples. We treat ss and ff as 3-sigma process corners, so a
corner's shift from the tt mean is three sigmas of process, and combine process and mismatch by root-sum-square
out to 4.5 sigmas of both together. On the side to which a corner moves the figure, the reach from the tt mean
is the square root of (1.5 times the shift)² plus (4.5 times that corner's mismatch sigma)². The reach is at
least 4.5 of tt's mismatch sigmas on both sides, and the widest reach on each side sets the silicon range.

Where the specification bounds the figure, the range is cut to it: the passband gain to -1.5 to 1.5 dB, CMRR to
at least 55 dB and the output-CM gain rise to at least 10 dB. With the pads the 10 Hz gain reads about
0.04 dB below the unloaded channel's, so the cut of the gain is slightly strict at its low end. The roll-off has
no cut, because with the pads it no longer reads the specified bandwidth (below). Each end is then tightened by
the accuracy and rounded inward. CMRR and the rise keep the specification's end where it is the tighter one,
and CMRR has no upper limit. Recovery and the ATP1 tone with TM_OPEN high have only an upper limit.

The mismatch runs are `make mismatch-tester JOBS=7` (2026-12-26, 01:24 to 01:58 UTC, 34 min, on the servo of
e1fbc46, build/tester/tester_tt, tester_ss_cold and tester_ff_hot). All 303 cases gave every figure. The target
exited non-zero because its runs were held to the rows of the configuration before these limits were written into
them. `tools/tester_limits.py` derives the limits from the three runs, given in the order tt, ss_cold, ff_hot.
It prints the table below and fails when a limit differs from its row in `signoff/slabdcm.toml`, or when a run
is missing, a case lacks a figure, a line of a post.log cannot be read, a corner has fewer than 100 samples or a
limit has no room between its ends. `make tester-limits` runs it on the folders that `make mismatch-tester`
writes, and on these runs it reproduces every limit below (`make tester-limits`, 2026-12-26, after the rows were
updated to it). One case of the
bench takes 53 s at tt (`signoff sim signoff/slabdcm.toml tester --corner tt --samples 0 --at vdd=0.65 --at
temp=27 --at vtm=1.8 -j 1`, 2026-12-26).

| Figure (row) | tt, ss, ff, no mismatch | Sigma, tt, ss, ff | 300 samples | Silicon range | Accuracy | Limit | Samples outside |
|---|---|---|---|---|---|---|---|
| Supply current, normal (tester_idd_normal) | 123.3, 118.7, 128.2 nA | 5.7, 5.5, 5.8 nA | 104.0 to 141.2 nA | 97.97 to 150.9 nA | 1 nA | 99 to 149.9 nA | 0 |
| Current rise with TM_OBS (tester_idd_obs_rise) | 2.065, 1.997, 2.139 nA | 0.13, 0.13, 0.14 nA | 1.651 to 2.509 nA | 1.469 to 2.688 nA | 0.3 nA | 1.77 to 2.38 nA | 9 |
| Current drop with TM_OPEN (tester_idd_open_drop) | 16.15, 15.56, 16.71 nA | 0.89, 0.87, 0.92 nA | 13.53 to 19.66 nA | 12.16 to 20.38 nA | 0.3 nA | 12.5 to 20 nA | 0 |
| TM_OBS pin current (tester_itm_obs) | 25.18, 22.22, 28.83 nA | 1.6, 1.5, 1.7 nA | 19.30 to 33.41 nA | 17.03 to 34.45 nA | 0.5 nA | 17.6 to 33.9 nA | 0 |
| TM_OPEN pin current (tester_itm_open) | 5.426, 3.719, 7.715 nA | 0.052, 0.038, 0.069 nA | 3.629 to 7.899 nA | 2.858 to 8.868 nA | 0.3 nA | 3.16 to 8.56 nA | 0 |
| ATP1, TM_OBS high (tester_atp1_obs) | 474.2, 558.1, 390.7 mV | 4.5, 4.5, 4.5 mV | 378.8 to 571.1 mV | 347.5 to 601.8 mV | 2 mV | 350 to 599 mV | 0 |
| ATP2, TM_OBS high (tester_atp2_obs) | 431.8, 532.1, 331.7 mV | 18, 18, 18 mV | 296.1 to 583.4 mV | 262.9 to 605.2 mV | 2 mV | 265 to 603 mV | 0 |
| ATP1, both high (tester_atp1_open) | 473.8, 575.0, 372.6 mV | 5.1, 5.1, 5.1 mV | 358.7 to 586.9 mV | 320.4 to 627.4 mV | 2 mV | 323 to 625 mV | 0 |
| ATP1 less ATP2, TM_OBS high (tester_atp_difference) | 42.38, 26.05, 58.92 mV | 18, 18, 18 mV | -25.20 to 97.91 mV | -43.76 to 124.4 mV | 3 mV | -40 to 121 mV | 0 |
| Input CM to ATP1, in phase (tester_atp1_cm_gain) | -0.9573, -0.9575, -0.9547 | 0.021, 0.022, 0.021 | -1.021 to -0.9015 | -1.058 to -0.8644 | 0.01 | -1.048 to -0.875 | 0 |
| ATP1 tone, both high (tester_atp1_tone_open) | 0.05857, 0.05965, 0.09917 mV | 0.0033, 0.0036, 0.0053 mV | 0.05250 to 0.1165 mV | 0.04368 to 0.1240 mV | 0.02 mV | at most 0.103 mV | 20 |
| Output-CM gain rise at ATP2 (tester_ocm_gain_rise) | 23.54, 26.30, 21.83 dB | 2.8, 4.7, 2.1 dB | 17.75 to 43.12 dB | 11.63 to 46.20 dB | 3 dB | 14.7 to 43.1 dB | 1 |
| Gain at 10 Hz (tester_gain_10hz) | -0.1606, 0.1951, -0.6931 dB | 0.15, 0.15, 0.16 dB | -1.222 to 0.6017 dB | -1.257 to 0.7132 dB | 0.05 dB | -1.2 to 0.66 dB | 1 |
| Roll-off, 150 Hz less 10 Hz (tester_rolloff_150hz) | -5.964, -6.611, -5.229 dB | 0.32, 0.34, 0.3 dB | -7.580 to -4.595 dB | -7.784 to -4.217 dB | 0.1 dB | -7.68 to -4.32 dB | 0 |
| CMRR at 50 Hz (tester_cmrr) | 85.20, 85.16, 85.33 dB | 7.2, 6.8, 7.8 dB | 63.67 to 115.0 dB | 45.15 to 112.7 dB | 4 dB | at least 59 dB | 0 |
| Recovery (tester_recovery) | 0.000, 0.2099, 0.000 ms | 0.077, 0.014, 0 ms | 0.000 to 0.2392 ms | -0.2849 to 0.4080 ms | 0.1 ms | at most 0.3 ms | 0 |
| ATP1 rise from 0.27 to 0.32 V of input CM (tester_atp1_cm_shift) | 48.54, 48.60, 48.46 mV | 0.068, 0.056, 0.077 mV | 48.25 to 48.75 mV | 48.17 to 48.84 mV | 3 mV | 45 to 52 mV | 0 |
| Input CM to ATP1, in phase, at 0.32 V (tester_atp1_cm_gain_high_cm) | -0.9434, -0.9438, -0.9411 | 0.02, 0.021, 0.02 | -1.007 to -0.8918 | -1.040 to -0.8552 | 0.01 | -1.029 to -0.866 | 0 |

The ATP1 rise between the insertions spreads by less than 0.08 mV (one sigma) at every corner, far less than
the tester's 3 mV, so no limit tightened by the accuracy fits inside its silicon range. Its limit is the
silicon range widened by the accuracy instead (`guard` "out" in `tools/tester_limits.py`, refused for a figure
that the specification bounds). It is a screen for a servo that does not track the input CM, which reads a
fall of about 35 mV (below), and does not hold the silicon range.

Thirty-one of the 300 samples lie outside a limit, every one inside the silicon range and lost to the guard
band:

| Limit | tt | ss_cold | ff_hot | Why |
|---|---|---|---|---|
| Current rise with TM_OBS, 1.77 to 2.38 nA | 3 | 2 | 4 | the accuracy of 0.3 nA is 2.3 of the rise's mismatch sigmas |
| ATP1 tone with TM_OPEN high, at most 0.103 mV | 0 | 0 | 20 | the ff mean is 0.0992 mV, and the accuracy of 0.02 mV is four of its sigmas |
| Output-CM gain rise, 14.7 to 43.1 dB | 0 | 1 | 0 | one ss sample reads 43.12 dB, where ATP2 carries almost no 50 Hz with TM_OPEN low |
| Gain at 10 Hz, -1.2 to 0.66 dB | 0 | 0 | 1 | -1.222 dB at ff |

Recovery reads 0 where the outputs never leave their 1 mV band, which with the pads is the case in two thirds of the
samples at tt and every one at ff, because the pads divide the charge kicked into the outputs at the release. Its limit
comes from ss, and it still rejects the two defects of the CM amplifier (below).

The ff corner loses a quarter of its samples, mostly to the ATP1 tone. A 3-sigma process corner stands for few
parts, but the tone's accuracy, a single 20 ms cycle read by the digitizer, is the one to improve first: five
cycles would halve it. The supply currents in the two test modes, the ATP2 gains behind the rise
(`atp2_gain_closed_db`, `atp2_gain_open_db`), ATP2 with both pins high, ATP1 at the second insertion, the
150 Hz gain, the interpolated 50 Hz gain and the CM to differential gain are printed without a limit.

The roll-off with the pads is no longer the specified bandwidth. Without the pads (`signoff sim
signoff/slabdcm.toml tester --corner tt,ss_cold,ff_hot --samples 0 --at vdd=0.65 --at temp=27 --at vtm=1.8
--at cpad=0`, 2026-12-26, build/tester/nopads) the one-pole edges through the 10 and 150 Hz gains are 154.2,
133.7 and 182.4 Hz at tt, ss and ff, and with them 86.6, 78.4 and 97.5 Hz. At each corner's own ratio (0.562,
0.587 and 0.534) an edge of 90 Hz without the pads reads as a roll-off of -9.75, -9.42 and -10.12 dB with them,
and one of 300 Hz as -2.52, -2.36 and -2.71 dB. Both lie outside the limit of -7.68 to -4.32 dB, which is
therefore tighter than the specification's bandwidth at every corner.

The CI rows hold the three corner runs without mismatch to these limits (`signoff sim signoff/slabdcm.toml
tester --corner tt,ss_cold,ff_hot`, 2026-12-26, build/tester/corners, every tester row met, 55 s for the three
corners at once). Their figures equal the nominal cases of the mismatch runs. They guard the procedure against
regressions and do not show that the limits catch defects; the planted defects below do that.

## Test pins

TM_OPEN and TM_OBS each have a pull-down of eight nfet_01v8 0.42/15 in series with their gates on VDD, in the
test-mode block. In normal mode the pins are low and the stacks carry nothing, and their gates draw nothing
from VDD. With a pin at 1.8 V the stack draws its current from the tester: the TM_OPEN current above (3.7,
5.4 and 7.7 nA at ss, tt and ff) is the pull-down alone, and the TM_OBS current (22 to 29 nA) is the followers,
their bias and the pull-down. The kit's ss bin for 0.42/20 fails its model check (Pclm < 0), so the units are
15 um long.

`bench/pins.sp` lets both pins float on 10 pF of pad with 100 pA of leakage flowing in, after starting at the
tester's level. Row tm_pin_float holds the level 50 to 60 ms later to at most 50 mV, where the switches and the
follower bias on the pins are off. It runs at each corner's own supply and temperature (`signoff sim
signoff/slabdcm.toml pins --corner tt,ss_cold,ff_hot`, 2026-12-25, build/tester/pins3, before the servo's
redesign, not run again):

| Corner | TM_OPEN | TM_OBS | Time below 50 mV after release |
|---|---|---|---|
| tt (0.65 V, 27 C) | 1.20 mV | 1.20 mV | 3.4 ms |
| ss_cold (0.60 V, 0 C) | 3.29 mV | 3.29 mV | 12.7 ms |
| ff_hot (0.70 V, 70 C) | 0.68 mV | 0.70 mV | 1.4 ms |

With the pull-downs in place the rows power (78.12 nW), ocm_shift (0.1 uV) and obs_follower_gain (0.955) still
held at tt (`signoff sim signoff/slabdcm.toml power ocmshift --corner tt --samples 0` and `... testmode --corner
tt --samples 0`, 2026-12-25, before the servo's redesign).

## What the limits screen

`make tester-coverage` (`tools/tester_coverage.py`) applies each deliberate test bug of `tests/faults/tester/`
to a copy of the tree under build/tester/coverage, redraws the core where the patch touches the layout, runs the
tester bench at the insertion at tt, ss_cold and ff_hot at once (one ngspice job a corner), and reads the row
verdicts that signoff prints. It first runs the tree without a patch, which must meet every tester row at every
corner, and it fails when a patch does not open with its description or does not apply, the layout cannot be
built or a row has no verdict. `make tester-coverage` (2026-12-26, 02:40 to 02:50 UTC, 9 min 55 s, on the servo of e1fbc46 with these limits)
rejected all ten defects at every corner, with these rows and readings:

| Defect | tt | ss_cold | ff_hot |
|---|---|---|---|
| ATP1 follower open (atp1_follower_open) | itm_obs (16.9 nA), atp1_obs (1264 mV), atp_difference (832 mV), atp1_open (1281 mV), atp1_cm_gain (0.417), atp1_tone_open (0.935 mV), atp1_cm_shift (5.08e-05 mV), atp1_cm_gain_high_cm (0.417) | itm_obs (14.5 nA), atp1_obs (1246 mV), atp_difference (714 mV), atp1_open (1264 mV), atp1_cm_gain (0.447), atp1_tone_open (0.984 mV), atp1_cm_shift (3.45e-05 mV), atp1_cm_gain_high_cm (0.447) | atp1_obs (1281 mV), atp_difference (950 mV), atp1_open (1298 mV), atp1_cm_gain (0.39), atp1_tone_open (0.888 mV), atp1_cm_shift (-4.95e-05 mV), atp1_cm_gain_high_cm (0.39) |
| CM-amplifier boost off (boost_off) | idd_open_drop (4 nA), atp1_obs (228 mV), atp_difference (-204 mV), atp1_cm_gain (-0.0144), ocm_gain_rise (0.734 dB), gain_10hz (-7.23 dB), rolloff_150hz (-2.21 dB), recovery (0.437 ms), atp1_cm_shift (-0.448 mV), atp1_cm_gain_high_cm (-0.0105) | idd_open_drop (3.82 nA), atp1_obs (324 mV), atp_difference (-208 mV), atp1_cm_gain (-0.0189), ocm_gain_rise (0.774 dB), gain_10hz (-4.62 dB), rolloff_150hz (-3.73 dB), recovery (0.591 ms), atp1_cm_shift (-0.621 mV), atp1_cm_gain_high_cm (-0.0136) | idd_open_drop (4.17 nA), atp1_obs (136 mV), atp_difference (-196 mV), atp1_cm_gain (-0.0102), ocm_gain_rise (0.596 dB), gain_10hz (-9.83 dB), rolloff_150hz (-1.21 dB), atp1_cm_shift (-0.299 mV), atp1_cm_gain_high_cm (-0.00756) |
| CM-amplifier gain device open (cm_gain_open) | idd_open_drop (2.16 nA), atp1_obs (835 mV), atp_difference (423 mV), atp1_cm_gain (-0.000126), ocm_gain_rise (-4.26 dB), gain_10hz (0.887 dB), recovery (2.92 ms), atp1_cm_shift (0.000504 mV), atp1_cm_gain_high_cm (-0.000128) | every row: no figure (the post script refused the record) | idd_open_drop (3.4 nA), atp1_obs (750 mV), atp_difference (427 mV), atp1_cm_gain (-0.000109), ocm_gain_rise (4.38 dB), recovery (1.73 ms), atp1_cm_shift (0.000517 mV), atp1_cm_gain_high_cm (-0.000108) |
| Control-well servo dead, replica wells on VCQ (dead_servo) | atp1_cm_shift (-34.9 mV), atp1_cm_gain_high_cm (-0.443) | atp1_obs (601 mV), atp1_cm_gain (-1.41), ocm_gain_rise (6.94 dB), atp1_cm_shift (-48.5 mV), atp1_cm_gain_high_cm (-0.554) | atp1_cm_gain (-0.752), atp1_tone_open (0.112 mV), ocm_gain_rise (11.3 dB), atp1_cm_shift (-26.7 mV), atp1_cm_gain_high_cm (-0.365) |
| One GM1 input-tail unit missing (gm1_tail_unit) | gain_10hz (-1.58 dB) | gain_10hz (-1.24 dB) | gain_10hz (-2.08 dB) |
| Half of the GM2 tail on OUTP (gm2_half_tail) | atp_difference (182 mV) | atp_difference (176 mV) | atp2_obs (204 mV), atp_difference (187 mV), gain_10hz (-1.63 dB) |
| One IREF diode unit missing (iref_diode_unit) | idd_normal (153 nA), idd_obs_rise (2.57 nA), idd_open_drop (20.1 nA) | idd_obs_rise (2.48 nA) | idd_normal (159 nA), idd_obs_rise (2.66 nA), idd_open_drop (20.8 nA), rolloff_150hz (-4.1 dB) |
| TM_OPEN pull-down open (tm_open_pulldown_open) | itm_open (0.00617 nA) | itm_open (0.00599 nA) | itm_open (0.00642 nA) |
| TM_OPEN switches stuck on (tm_open_stuck_on) | idd_open_drop (-5.38e-05 nA), atp1_cm_gain (-0.869), atp1_tone_open (17.7 mV), ocm_gain_rise (0.103 dB) | idd_open_drop (-7.92e-05 nA), atp1_tone_open (18.5 mV), ocm_gain_rise (0.19 dB) | idd_open_drop (-6.02e-05 nA), atp1_cm_gain (-0.792), atp1_tone_open (16 mV), ocm_gain_rise (0.0392 dB) |
| VC shorted to VCQ (vc_vcq_short) | atp1_cm_gain (-0.135), ocm_gain_rise (1.15 dB), atp1_cm_shift (25.8 mV), atp1_cm_gain_high_cm (-0.0131) | atp1_cm_gain (-0.246), ocm_gain_rise (2.25 dB), atp1_cm_shift (36.7 mV), atp1_cm_gain_high_cm (-0.0343) | atp1_cm_gain (-0.0646), ocm_gain_rise (0.524 dB), atp1_cm_shift (13.4 mV), atp1_cm_gain_high_cm (-0.01) |

The dead servo is rejected at tt only by the second insertion. At 0.27 V of input CM, VCQ, where the dead
servo leaves the replica wells, lies close to where the servo would put them: ATP1 reads 478.9 against
474.2 mV and the in-phase gain -1.000 against -0.957, and every figure of the first insertion passes. At
0.32 V the replica wells stay near VCQ, about 50 mV below where the servo puts them, ATP1 falls by 35 mV where
it should rise by 48.5 mV, and the in-phase gain to ATP1 reads -0.44. At ss and ff, where VCQ lies near the ends
of the input CM range, the first insertion rejects it as well.

At ss the open CM-amplifier gain device leaves the outputs settling for more than 11 ms after the test modes,
and the post script refuses the record (OUTP back inside its band for only 3.8 ms at the end), so every row of
that run fails. The tester fails such a part in the same way, because its recovery is not measured inside the
record.

Every limit rejects at least one defect at one corner, except CMRR. Without mismatch the channel is symmetric,
so no planted defect turns the input CM into a differential signal: the three defects that kill the CM
compensation (boost_off, cm_gain_open, vc_vcq_short) still read 84.6 to 85.5 dB. They lower CMRR only through
mismatch, which the coverage runs leave out. CMRR stays because it is the specification's headline figure and
its limit is the specification's 55 dB moved in by the accuracy, which screens a part whose mismatch puts CMRR
below the specification.

Three of the ten are caught by one row only at some corner. The missing GM1 tail unit lowers the gain by about
1.4 dB and is rejected at ss by -1.24 against -1.2 dB, so an ss part with the same defect and a gain 0.05 dB
higher (a third of a mismatch sigma) would pass. The open TM_OPEN pull-down shows only in the TM_OPEN pin
current, and half of a GM2 tail only in ATP1 less ATP2 at tt and ss, because the corners spread ATP2 by
200 mV. The planted fault of the CI configuration
`tests/faults/tm_open_gate_on_obs.patch` (TM_OPEN's VBPC switch on TM_OBS) is aimed at tester_idd_open_drop. On
a copy of the tree with that patch, the tester bench at the three corners read a drop of 0.045 to 0.052 nA, and
tester_idd_open_drop failed at each (`signoff sim signoff/slabdcm.toml tester --corner tt,ss_cold,ff_hot`,
2026-12-26, build/tester/ci_fault). `signoff run` itself was not run.

## What was not run

- No noise in any tester simulation. The accuracies of the gains, the rise and CMRR rest on the noise bench's
  density and on estimates; the output-CM noise at ATP2 was not simulated.
- No tester run at another supply, temperature or pin level than the insertion's, and no mismatch run on the
  schematic.
- The defects were run without mismatch. Their margins against mismatch are not known.
- A real dropout before the second insertion: the bench starts that insertion from a discharged part, and the
  testerwait bench shows the servo after a dropout without the tester's sequence.
- Pad, probe and tester-channel leakage on OUTP and OUTN, and the probe pads' own capacitance and leakage at
  other temperatures.
- The pins bench covers floating pins with a fixed 100 pA; leakage out of the pin, a floating pin during power-up
  and a pin left at an intermediate level were not simulated.
