# Production test

The channel is tested at one insertion: VDD at 0.65 V, 27 C, and the test pins driven to 1.8 V. One sequence of
200 ms checks the normal-mode channel (supply current, passband gain at 10 Hz, roll-off at 150 Hz and CMRR at
50 Hz) and both test modes (the ATP levels, the CM loop seen at ATP1 and ATP2, the pin currents and the return
to normal mode). `bench/tester.sp` runs the sequence as one transient and `measure/tester.py` takes every figure
from its waveforms. The post script finds the pin edges in the waveforms, so the windows follow the deck's
sequence parameters.

The rows `tester_*` of `signoff/slabdcm.toml` run the bench at the insertion at each process corner (tt, ss_cold
and ff_hot with their own models, resistors and capacitors, held at 0.65 V, 27 C and `vtm` = 1.8 V through the
rows' `at`). The deck of an ss_cold run holds `.param vtm=1.8` under `--at vtm=1.8`, and the corner runs below,
made without `--at`, print every row at temp=27 vdd=0.65 vtm=1.8.

## Set-up

| Pin | Tester connection |
|---|---|
| VDD | 0.65 V, current measured |
| IREF | 5 nA into the pin |
| INP, INN | electrode networks (51 kohm in parallel with 47 nF, and 102 kohm in parallel with 23.5 nF) from two sources at 0.27 V, each carrying the CM tone and half the differential tone with opposite signs |
| TM_OBS, TM_OPEN | 0 V or 1.8 V through 1 kohm, 1 us edges, current measured |
| ATP1, ATP2 | 100 pF in parallel with 10 Gohm, voltage measured |
| OUTP, OUTN | 1 pF each, voltage measured |

ATP1 and ATP2 belong to the test pins' domain, not to VDD. The followers behind them run from TM_OBS, so ATP1 can
sit above VDD: it read 656 mV with TM_OPEN high at ss_cold's own 0.60 V in the tester rows of the CI run of
2026-12-25, under the previous procedure. At the insertion it stays below VDD (at most 590 mV over the 300
samples). The pads' protection must not clamp ATP1 and ATP2 to VDD.

## Sequence

| Step | Time | TM_OBS | TM_OPEN | Stimulus | Window | Measured |
|---|---|---|---|---|---|---|
| 1 Normal | 0 to 110 ms | low | low | CM tone 50 mV; 10 Hz differential tone, 20 mVpp | 10 to 110 ms (one cycle of 10 Hz) | supply current, OUTP and OUTN levels, 10 Hz gain, CM to differential gain at 50 Hz |
| 2 Observe | 110 to 150 ms | high | low | CM tone 20 mV; 150 Hz differential tone, 20 mVpp | 130 to 150 ms | supply current, TM_OBS current, ATP1 and ATP2 levels and 50 Hz tones, 150 Hz gain |
| 3 Open | 150 to 185 ms | high | high | CM tone 20 mV | 165 to 185 ms | supply current, TM_OPEN current, ATP1 and ATP2 levels and 50 Hz tones |
| 4 Release | 185 to 200 ms | low | low | CM tone 20 mV | from the later pin fall | time until OUTP and OUTN both stay within 1 mV of their step 1 levels, seen for 10 ms |

The CM tone runs through the whole sequence. It is 50 mV in step 1, where it must rise well above the channel's
noise in the differential output, and drops to 20 mV at 110 ms, on a zero crossing, because the CM loop is
read at ATP1 and ATP2 at the amplitude of the testmode bench (with 50 mV the VC follower and the output CM run
visibly nonlinear: the rise reads 19 dB instead of 26 dB at tt). The 10 Hz tone starts at t = 0 with its zero
crossing placed 10 ms later, so its start-up transient (6 % of the tone, decaying with the channel's 1 ms time
constant) is gone when the window opens. Left in the window, it put 13 uV at every multiple of 10 Hz and read
CMRR as 64 to 71 dB instead of 85 dB at tt. Each differential tone stops on a zero crossing, cancelled by a second
sine.

Every figure is a least-squares fit over its window of an offset and one phasor for each tone present there.
Each window holds whole cycles of every tone in it, so the tones do not leak into each other's fits, and the
intermodulation products of the CM and 10 Hz tones (at 40 and 60 Hz, about 190 uV) fall on other bins. The
post script refuses a window of part cycles, a tone below 1 mV at the sources, a pin that is not asserted
exactly once, outputs that drift by more than 0.5 mV across the normal window, and outputs that have not stayed
inside the recovery band for 10 ms at the end of the record.

- **Gains.** The passband gain is the 10 Hz amplitude of OUTP - OUTN over that of the source difference, and the
  roll-off is the 150 Hz gain less the 10 Hz gain. TM_OBS adds only the follower gates to the outputs, beside
  28.8 pF between them, so the 150 Hz gain is taken in step 2.
- **CMRR.** The differential gain at 50 Hz cannot be measured under the CM tone, so it is taken from the 10 Hz and
  150 Hz gains with one pole (1/|G|^2 linear in f^2). At tt this gives -0.538 dB against -0.545 dB from the
  cmrr bench. CMRR is that gain over the 50 Hz amplitude of OUTP - OUTN per volt of CM tone. Over six mismatch
  samples at ff_hot at the insertion the tester's CMRR lay within -2.0 to +1.6 dB of the cmrr bench's (50 against
  20 mV of CM tone), 0.4 and 0.6 dB lower at the two samples near 68 dB, and 0.06 dB lower at tt without
  mismatch.
- **ATP1.** The signed in-phase gain from the input CM to ATP1 with TM_OPEN low shows that VC opposes the input
  CM. With TM_OPEN high VC is forced to VCQ, and the 50 Hz amplitude at ATP1 must vanish.
- **ATP difference.** ATP1 less ATP2 with TM_OBS high is VC less the output CM through two followers of one
  design. Over the process corners ATP1 spans 167 mV and ATP2 200 mV, their difference only 33 mV.
- **Output-CM gain rise.** The gain from the input CM to ATP2 with TM_OPEN high over the same with TM_OPEN low.
- **Pin currents.** The current into TM_OBS feeds the followers, their bias and the pin's pull-down; the
  current into TM_OPEN is its pull-down alone.

## Tester accuracy

Each limit is moved inward by the tester's accuracy for its figure, so that a part that passes has its true
value inside the silicon range, or inside the specification, even at the worst measurement error. The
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
| Input CM to ATP1, in phase | 0.01 | ratio of two digitizer channels in one record |
| ATP1 tone with TM_OPEN high | 0.02 mV | digitizer noise over one 20 ms cycle |
| Output-CM gain rise | 3 dB | ATP2 carries only 1.5 to 16 uV of 50 Hz with TM_OPEN low; the output-CM noise behind it is not simulated, so this is an estimate |
| Gain at 10 Hz | 0.05 dB | source and digitizer calibration (0.02 dB) and the channel's noise over 100 ms (11 uV rms against 10 mV) |
| Roll-off | 0.1 dB | as above, with 20 ms at 150 Hz (17 uV rms against 7 mV) |
| CMRR | 4 dB | the channel's noise gives 10 uV rms in each quadrature of the 50 Hz fit over 100 ms; a part at exactly 55 dB puts 84 uV at 50 Hz, which can read as 59 dB at 3 sigma |
| Recovery | 0.1 ms | a 1 mV band about a reference taken in the same insertion, sampled at 20 kS/s |

## Limits

The limits come from 100 mismatch samples at each process corner at the insertion (fixed seeds 1 to 100, 300
samples) and the three corner runs without mismatch. For each figure and corner we take the mean and the sigma
of the 100 samples. We treat ss and ff as 3-sigma process corners and move their means half as far again from
tt (to 4.5 sigma of process), and put 4.5 mismatch sigmas either side of each of the three means. The union of
these three spans is the silicon range. Where the specification bounds the figure, the range is cut to it: the
passband gain to -1.5 to 1.5 dB, CMRR to at least 55 dB, the output-CM gain rise to at least 10 dB, and the
roll-off to -5.75 to -0.96 dB, which is the 90 to 300 Hz bandwidth for one pole. Each end is then tightened by
the accuracy and rounded inward. CMRR and the rise keep the specification's end, which is the tighter one, and
CMRR has no upper limit. Recovery and the ATP1 tone with TM_OPEN high have only an upper limit.

Every figure comes from the extracted core, with GM2, bias and test-mode schematics. The mismatch runs are
`make mismatch-tester JOBS=2` (2026-12-25, build/tester/tester_tt and tester_ss_cold), stopped before its ff_hot
run, which was started by hand with the target's own command, `signoff sim signoff/slabdcm.toml tester --corner
ff_hot --at vdd=0.65 --at temp=27 --at vtm=1.8 --samples 100 -j 1` (moved afterwards to build/tester/tester_ff_hot,
where the target writes it). All 300
samples gave every figure. The corner runs are `signoff sim signoff/slabdcm.toml tester --corner
tt,ss_cold,ff_hot` (2026-12-25, build/tester/corners_final), where every tester row is met. Their figures equal
the cases without mismatch that each mismatch run holds beside its samples.

`tools/tester_limits.py` derives the limits from the three mismatch runs, given in the order tt, ss_cold, ff_hot.
It prints the table below and fails when a limit differs from its row in `signoff/slabdcm.toml`, or when a run
is missing, a case lacks a figure, a line of a post.log cannot be read, or a corner has fewer than 100 samples.
`make tester-limits` runs it on the folders that `make mismatch-tester` writes (build/tester/tester_tt,
tester_ss_cold and tester_ff_hot), and on the recorded runs it reproduces every limit below (`make tester-limits`,
2026-12-25). The table gives a few small values to three digits where the tool prints four.

| Figure (row) | tt, ss, ff, no mismatch | Sigma, tt, ss, ff | 300 samples | Silicon range | Accuracy | Limit | Samples outside |
|---|---|---|---|---|---|---|---|
| Supply current, normal (tester_idd_normal) | 120.2, 115.0, 126.0 nA | 5.4, 5.2, 5.5 nA | 101.0 to 138.4 nA | 89.25 to 154.2 nA | 1 nA | 90.3 to 153.1 nA | 0 |
| Current rise with TM_OBS (tester_idd_obs_rise) | 2.067, 1.998, 2.142 nA | 0.14, 0.13, 0.14 nA | 1.691 to 2.514 nA | 1.359 to 2.818 nA | 0.3 nA | 1.66 to 2.51 nA | 1 |
| Current drop with TM_OPEN (tester_idd_open_drop) | 16.17, 15.57, 16.79 nA | 0.89, 0.87, 0.92 nA | 13.54 to 19.75 nA | 11.39 to 21.26 nA | 0.3 nA | 11.7 to 20.9 nA | 0 |
| TM_OBS pin current (tester_itm_obs) | 25.18, 22.22, 28.83 nA | 1.7, 1.7, 1.8 nA | 18.03 to 33.16 nA | 13.42 to 39.07 nA | 0.5 nA | 14 to 38.5 nA | 0 |
| TM_OPEN pin current (tester_itm_open) | 5.426, 3.719, 7.715 nA | 0.048, 0.035, 0.063 nA | 3.625 to 7.856 nA | 2.709 to 9.144 nA | 0.3 nA | 3.01 to 8.84 nA | 0 |
| ATP1, TM_OBS high (tester_atp1_obs) | 475.1, 558.9, 391.7 mV | 4.1, 4.1, 4.1 mV | 380.5 to 569.3 mV | 331.7 to 619.2 mV | 2 mV | 334 to 617 mV | 0 |
| ATP2, TM_OBS high (tester_atp2_obs) | 431.8, 532.0, 331.7 mV | 18, 18, 18 mV | 293.2 to 578.2 mV | 204.5 to 664.7 mV | 2 mV | 207 to 662 mV | 0 |
| ATP1, both high (tester_atp1_open) | 473.8, 575.0, 372.6 mV | 5.2, 5.2, 5.1 mV | 357.4 to 590.0 mV | 299.1 to 649.1 mV | 2 mV | 302 to 647 mV | 0 |
| ATP1 less ATP2, TM_OBS high (tester_atp_difference) | 43.29, 26.86, 59.99 mV | 17, 17, 17 mV | -22.27 to 99.28 mV | -61.97 to 143.5 mV | 3 mV | -58 to 140 mV | 0 |
| Input CM to ATP1, in phase (tester_atp1_cm_gain) | -0.966, -0.966, -0.964 | 0.018, 0.018, 0.017 | -1.013 to -0.923 | -1.048 to -0.886 | 0.01 | -1.038 to -0.896 | 0 |
| ATP1 tone, both high (tester_atp1_tone_open) | 0.0585, 0.0596, 0.1 mV | 0.0033, 0.0037, 0.0053 mV | 0.0525 to 0.118 mV | 0.0436 to 0.145 mV | 0.02 mV | at most 0.12 mV | 0 |
| Output-CM gain rise at ATP2 (tester_ocm_gain_rise) | 25.86, 29.54, 23.75 dB | 3.5, 4.4, 2.3 dB | 19.68 to 42.51 dB | 10.90 to 50.90 dB | 3 dB | 14 to 47.8 dB | 0 |
| Gain at 10 Hz (tester_gain_10hz) | -0.122, 0.24, -0.662 dB | 0.15, 0.15, 0.16 dB | -1.189 to 0.646 dB | -1.682 to 1.113 dB | 0.05 dB | -1.45 to 1.06 dB | 0 |
| Roll-off, 150 Hz less 10 Hz (tester_rolloff_150hz) | -2.874, -3.516, -2.231 dB | 0.21, 0.24, 0.17 dB | -4.235 to -1.877 dB | -4.951 to -1.125 dB | 0.1 dB | -4.85 to -1.23 dB | 0 |
| CMRR at 50 Hz (tester_cmrr) | 85.15, 84.84, 85.48 dB | 7, 6.4, 7.3 dB | 63.50 to 103.8 dB | 44.92 to 110.2 dB | 4 dB | at least 59 dB | 0 |
| Recovery (tester_recovery) | 0.478, 0.712, 0.299 ms | 0.015, 0.029, 0.0078 ms | 0.281 to 0.781 ms | 0.172 to 0.968 ms | 0.1 ms | at most 0.86 ms | 0 |

One sample of 300 lies outside its limit: an ff_hot sample whose current rise with TM_OBS reads 2.514 nA against
2.51 nA. It is inside the silicon range and is lost to the guard band, which is the price of tightening. The
ATP2 gains behind the rise (`atp2_gain_closed_db`, `atp2_gain_open_db`), ATP2 with both pins high, the 150 Hz
gain, the interpolated 50 Hz gain and the CM to differential gain are printed without a limit. The supply
currents in the two test modes are not held on their own, because the normal current and the two steps carry
the same information.

The CI rows hold the three corner runs without mismatch to these limits, which lie inside the limits by
construction. They guard the procedure against regressions and do not show that the limits catch defects; the
planted defects below do that.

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
signoff/slabdcm.toml pins --corner tt,ss_cold,ff_hot`, 2026-12-25, build/tester/pins3):

| Corner | TM_OPEN | TM_OBS | Time below 50 mV after release |
|---|---|---|---|
| tt (0.65 V, 27 C) | 1.20 mV | 1.20 mV | 3.4 ms |
| ss_cold (0.60 V, 0 C) | 3.29 mV | 3.29 mV | 12.7 ms |
| ff_hot (0.70 V, 70 C) | 0.68 mV | 0.70 mV | 1.4 ms |

With the pull-downs in place the rows power (78.12 nW), ocm_shift (0.1 uV) and obs_follower_gain (0.955) still
hold at tt (`signoff sim signoff/slabdcm.toml power ocmshift --corner tt --samples 0` and `... testmode --corner
tt --samples 0`, 2026-12-25).

## What the limits screen

`make tester-coverage` (`tools/tester_coverage.py`) applies each deliberate test bug of `tests/faults/tester/`
to a copy of the tree under build/tester/coverage, redraws the core where the patch touches the layout, runs the
tester bench at tt at the insertion, and reads the row verdicts that signoff prints. It first runs the tree
without a patch, which must meet every tester row, and it fails when a patch does not open with its description
or does not apply, the layout cannot be built or a row has no verdict. `make tester-coverage` on 2026-12-25
(after the final CI run, on the committed tree) took 2 min 49 s and rejected all seven defects with the rows
below; the readings are from the first run of the same cases, made when the script still lay in
`tests/faults/tester/`, which rejected each defect with the same rows:

| Defect | Rows that reject it | Reading |
|---|---|---|
| VC shorted to VCQ (vc_vcq_short) | tester_atp1_cm_gain, tester_ocm_gain_rise | in-phase gain -0.157, rise 1.35 dB |
| CM-amplifier gain device open (cm_gain_open) | tester_idd_open_drop, tester_atp1_obs, tester_atp_difference, tester_atp1_cm_gain, tester_ocm_gain_rise, tester_recovery | ATP1 at 835 mV, rise -4.2 dB, recovery 2.0 ms |
| CM-amplifier boost off (boost_off) | tester_idd_open_drop, tester_atp1_obs, tester_atp_difference, tester_atp1_cm_gain, tester_ocm_gain_rise, tester_gain_10hz, tester_rolloff_150hz | drop 4.0 nA, gain -7.2 dB |
| ATP1 follower open (atp1_follower_open) | tester_atp1_obs, tester_atp_difference, tester_atp1_open, tester_atp1_cm_gain, tester_atp1_tone_open | ATP1 at 1.26 V, in-phase gain +0.42 |
| One GM1 input-tail unit missing (gm1_tail_unit) | tester_gain_10hz | -1.54 dB against -1.45 dB |
| Half of the GM2 tail on OUTP (gm2_half_tail) | tester_atp_difference | 183 mV against 140 mV |
| TM_OPEN switches stuck on (tm_open_stuck_on) | tester_idd_open_drop, tester_atp1_tone_open, tester_ocm_gain_rise | drop 0 nA, ATP1 tone 18.3 mV |

Two of the seven are caught by one row only. The missing GM1 tail unit lowers the gain by 1.4 dB, and the limit
lies 1.7 dB below the ss mean, so the same defect on a slow part (near -1.2 dB) would pass the gain row. Half of
a GM2 tail lowers the output CM by 140 mV, which the ATP2 window (207 to 662 mV) accepts because the
corners spread ATP2 by 200 mV; only the difference to ATP1 sees it. The planted fault of the CI configuration
`tests/faults/tm_open_gate_on_obs.patch` (TM_OPEN's VBPC switch on TM_OBS) is aimed at tester_idd_open_drop. On
a copy of the tree with that patch, the tester bench at the three corners read a drop of 0.06 to 0.14 nA, and
tester_idd_open_drop failed at each (`signoff sim signoff/slabdcm.toml tester --corner tt,ss_cold,ff_hot`,
2026-12-25, build/tester/ci_fault). `signoff run` itself was not run.

## What was not run

- The defects only at tt, at the insertion. Their margins at ss and ff silicon, and with mismatch, are not known.
- No noise in any tester simulation. The accuracies of the gains, the rise and CMRR rest on the noise bench's
  density and on estimates; the output-CM noise at ATP2 was not simulated.
- No tester run at another supply, temperature or pin level than the insertion's, and no mismatch run on the
  schematic.
- The pins bench covers floating pins with a fixed 100 pA; leakage out of the pin, a floating pin during power-up
  and a pin left at an intermediate level were not simulated.
