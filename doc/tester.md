# Production test of the test modes

The tester checks the channel and its two test pins in one sequence of four steps. It measures the supply
current in every state, reads ATP1 (the buffered CM-amplifier output VC) and ATP2 (the buffered output CM)
with TM_OBS high, measures the rise of the output-CM gain at ATP2 when TM_OPEN also goes high, and then times
the return of both outputs to normal mode. The whole sequence takes 200 ms.

`bench/tester.sp` runs the sequence as one transient and `measure/tester.py` takes every figure from its
waveforms. The post script finds the pin edges in the waveforms themselves, so the windows below follow the
deck's sequence parameters.

## Set-up

| Pin | Tester connection |
|---|---|
| VDD | the corner's supply (0.60, 0.65 or 0.70 V), current measured |
| IREF | 5 nA into the pin |
| INP, INN | electrode networks (51 kohm in parallel with 47 nF, and 102 kohm in parallel with 23.5 nF) from a common source at 0.27 V plus the CM tone |
| TM_OBS, TM_OPEN | 0 V or the corner's `vtm` (1.80 V at tt, 1.62 V at ss_cold, 1.98 V at ff_hot) through 1 kohm, 1 us edges |
| ATP1, ATP2 | 100 pF in parallel with 10 Gohm |
| OUTP, OUTN | 1 pF each, voltage measured |

The CM tone is a 20 mV sine at 50 Hz, as in the testmode bench that carries the row test_open_gain. It starts
with TM_OBS and stops on a zero crossing at the release, so the outputs return to the same DC conditions as
in normal mode.

## Sequence

Every level, current and gain is averaged or fitted over the last two whole cycles of 50 Hz (40 ms) before
the next step. The gain is the amplitude of ATP2 over the amplitude of the input CM at 50 Hz, with the same
fit as the testmode bench.

| Step | Time | TM_OBS | TM_OPEN | Stimulus | Wait | Measured |
|---|---|---|---|---|---|---|
| 1 Normal | 0 to 40 ms | low | low | input CM at 0.27 V | none (settled operating point) | supply current, OUTP and OUTN levels (reference for step 4) |
| 2 Observe | 40 to 100 ms | high | low | CM tone on | 20 ms | supply current, ATP1, ATP2, ATP2 gain with TM_OPEN low |
| 3 Open | 100 to 160 ms | high | high | CM tone on | 20 ms | supply current, ATP1, ATP2, ATP2 gain with TM_OPEN high |
| 4 Release | 160 to 200 ms | low | low | CM tone off | none | time until OUTP and OUTN both stay within 1 mV of their step 1 levels |

Both pins fall together at the release. The recovery is timed from the later of the two falls, and the
measurement fails unless both outputs stay inside the band for at least 10 ms before the record ends.

## Limits

Each limit is the lowest and highest value of 300 mismatch samples (100 samples at each corner, fixed seeds
1 to 100, signoff's default) and of the three corner runs without mismatch, widened by a guard band of twice
the largest mismatch sigma of the three corners, and rounded outward (1 nA, 5 mV, 0.5 dB, 0.5 ms). Because the
extreme of 100 samples lies about 2.5 sigma out, the guard band puts each limit roughly 4.5 sigma from the
mean of the corner that sets it. The rows of the same names in `signoff/slabdcm.toml` hold the three corner
runs, without mismatch, to these limits in CI.

Every figure comes from the extracted core. The corner runs are `signoff sim signoff/slabdcm.toml tester
--corner tt,ss_cold,ff_hot -j 3 --out build/h_tester/final_corners`. The mismatch runs are `make mismatch-tester
JOBS=3`, which writes `build/mismatch/tester_<corner>`. The tt corner of that run was repeated alone with the
same command line after three of its posts had failed on an unfinished version of the measurement code, and
the table below comes from the repeated run. All 300 samples gave every figure.

| Figure (row) | tt | ss_cold | ff_hot | 300 samples | Guard | Limit |
|---|---|---|---|---|---|---|
| Supply current, normal (tester_idd_normal) | 117.6 nA | 106.5 nA | 130.1 nA | 92.6 to 141.9 nA | 10.7 nA | 81 to 153 nA |
| Supply current, TM_OBS high (tester_idd_obs) | 133.4 nA | 110.5 nA | 147.5 nA | 94.9 to 161.3 nA | 12.3 nA | 82 to 174 nA |
| Supply current, both high (tester_idd_open) | 117.3 nA | 97.0 nA | 130.6 nA | 82.4 to 144.0 nA | 12.0 nA | 70 to 157 nA |
| Current rise with TM_OBS (tester_idd_obs_rise) | 15.8 nA | 4.0 nA | 17.5 nA | 1.6 to 19.5 nA | 2.2 nA | -1 to 22 nA |
| Current drop with TM_OPEN (tester_idd_open_drop) | 16.1 nA | 13.5 nA | 16.9 nA | 11.1 to 19.6 nA | 1.8 nA | 9 to 22 nA |
| ATP1, TM_OBS high (tester_atp1_obs) | 475.6 mV | 598.7 mV | 218.2 mV | 185.0 to 599.8 mV | 52 mV | 130 to 655 mV |
| ATP2, TM_OBS high (tester_atp2_obs) | 428.8 mV | 585.3 mV | 194.1 mV | 154.3 to 595.7 mV | 35 mV | 115 to 635 mV |
| ATP1, both high (tester_atp1_open) | 470.6 mV | 595.5 mV | 232.8 mV | 218.8 to 596.5 mV | 9 mV | 205 to 610 mV |
| ATP2, both high (tester_atp2_open) | 428.8 mV | 585.6 mV | 194.4 mV | 154.4 to 595.7 mV | 35 mV | 115 to 635 mV |
| Output-CM gain rise at ATP2 (tester_ocm_gain_rise) | 28.3 dB | -8.1 dB | 4.4 dB | -14.7 to 30.8 dB | 13.8 dB | -29 to 45 dB |
| Recovery (tester_recovery) | 0.38 ms | 0.39 ms | 0.24 ms | 0.22 to 3.24 ms | 1.5 ms | at most 5 ms |

The ATP2 gains behind the rise are printed too (`atp2_gain_closed_db`, `atp2_gain_open_db`) but carry no
limit. At every corner the rise agrees with the testmode bench within 0.01 dB (28.276 against 28.269 dB at
tt, -8.144 against -8.141 dB at ss_cold, 4.363 against 4.363 dB at ff_hot, extracted core, runs
`build/h_tester/tm_ext_tt` and `build/h_tester/tm_ext`), although the tester measures two cycles after a 20 ms
wait where the testmode bench measures four cycles at the end of 300 ms.

The bench takes 18 s at tt, 22 s at ss_cold and 24 s at ff_hot, with the extraction, on one thread each
(`signoff sim ... tester --corner CORNER`, timed alone).

## What the limits screen

The limits cover the real spread over process, supply, temperature and mismatch, and several of them are too
wide to screen anything:

- **TM_OPEN.** The drop of the supply current when TM_OPEN goes high (the CM amplifier's boost and the
  extractor tail switch off) is the test that works. It lies between 11.1 and 19.6 nA in every sample. The
  planted fault `tests/faults/tm_open_gate_on_obs.patch` puts the gate of the VBPC switch on TM_OBS, and the
  drop falls to 0.14 nA at tt, 5.0 nA at ss_cold and 0.08 nA at ff_hot, so tester_idd_open_drop fails at
  every corner (extracted core, run `build/h_tester/fault/run`). The gain rise under that fault is -0.1 dB at
  tt and passes its own limit.
- **Output-CM gain rise.** The gain with TM_OPEN low swings with the split of the CM loop (R5 in
  `doc/design_notes.md`) and with mismatch, from -72 to -30 dB. The rise meets the specification's 10 dB at tt
  without mismatch (28.3 dB), but 22 of the 100 tt samples fall below 10 dB (lowest 1.4 dB), and the rise is
  negative at ss_cold (-8.1 dB). Its limit cannot reject a part whose TM_OPEN does nothing.
- **ATP1 and ATP2 at ss_cold.** The pfet followers shift VC and the output CM up by their VSG, which is about
  190 mV at tt and 16 mV at ff_hot. At ss_cold (0.60 V, 0 C) ATP1 sits within 1.3 mV of VDD and ATP2 within
  15 mV, with the follower bias in triode (the TM_OBS current rise is 4.0 nA against 15.8 nA at tt). The
  readings there do not measure VC or the output CM, and the ATP limits only catch a pin stuck near 0 V or
  a follower that does not turn on.
- **TM_OBS.** The current rise with TM_OBS is 1.6 nA in the worst ss_cold sample, so its lower limit of -1 nA
  does not screen the TM_OBS switches either. ATP1 and ATP2 leaving 0 V do.

With TM_OPEN high the supply current is not fully settled in its window. In a schematic probe at tt, with
step 3 held longer, it fell by a further 0.5 nA over the next 140 ms. We did not find the node behind this
tail. The current through the TM_OPEN switch that holds VBPC at VDD decays over the same time. The limits hold
for the 20 ms wait of the sequence only.

## What was not run

- No temperature other than each corner's own (0, 27 and 70 C), and no supply other than each corner's.
- No mismatch run on the schematic. The mismatch samples are extracted only.
- Only the one fault above was simulated. The claims about TM_OBS and the ATP pins rest on the figures, not on
  a faulty part.
