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

Every figure comes from the extracted core, with GM2, bias and test-mode schematics. The corner runs are the
tester rows of `signoff run signoff/slabdcm.toml -j 8` (2026-12-25, build/signoff/slabdcm). The mismatch runs
are the tester part of `make mismatch JOBS=8`, which writes `build/mismatch/tester_<corner>`. All 300 samples
gave every figure.

| Figure (row) | tt | ss_cold | ff_hot | 300 samples | Guard | Limit |
|---|---|---|---|---|---|---|
| Supply current, normal (tester_idd_normal) | 120.2 nA | 107.2 nA | 148.3 nA | 93.2 to 160.0 nA | 10.8 nA | 82 to 171 nA |
| Supply current, TM_OBS high (tester_idd_obs) | 122.2 nA | 109.0 nA | 150.5 nA | 94.8 to 162.5 nA | 11.0 nA | 83 to 174 nA |
| Supply current, both high (tester_idd_open) | 106.1 nA | 94.3 nA | 132.5 nA | 81.0 to 144.5 nA | 10.7 nA | 70 to 156 nA |
| Current rise with TM_OBS (tester_idd_obs_rise) | 2.04 nA | 1.86 nA | 2.26 nA | 1.56 to 2.62 nA | 0.28 nA | 1 to 3 nA |
| Current drop with TM_OPEN (tester_idd_open_drop) | 16.2 nA | 14.7 nA | 18.0 nA | 12.7 to 20.9 nA | 1.8 nA | 10 to 23 nA |
| ATP1, TM_OBS high (tester_atp1_obs) | 475.2 mV | 614.1 mV | 304.6 mV | 293.6 to 624.6 mV | 8 mV | 285 to 635 mV |
| ATP2, TM_OBS high (tester_atp2_obs) | 431.8 mV | 610.7 mV | 202.8 mV | 165.7 to 655.9 mV | 36 mV | 130 to 695 mV |
| ATP1, both high (tester_atp1_open) | 473.8 mV | 656.3 mV | 242.3 mV | 227.3 to 671.2 mV | 10 mV | 215 to 685 mV |
| ATP2, both high (tester_atp2_open) | 431.8 mV | 610.2 mV | 202.2 mV | 165.2 to 655.4 mV | 36 mV | 125 to 695 mV |
| Output-CM gain rise at ATP2 (tester_ocm_gain_rise) | 24.6 dB | 34.2 dB | 15.3 dB | 11.3 to 49.3 dB | 12.4 dB | -1.5 to 62 dB |
| Recovery (tester_recovery) | 0.42 ms | 1.06 ms | 0.11 ms | 0.11 to 1.16 ms | 0.08 ms | at most 1.5 ms |

The ATP2 gains behind the rise are printed too (`atp2_gain_closed_db`, `atp2_gain_open_db`) but carry no
limit. ATP1 and ATP2 can sit above VDD at ss_cold, because the followers run from the TM_OBS pin (1.62 V
there), and their pads must belong to the test pins' domain.

## What the limits screen

- **TM_OPEN.** The drop of the supply current when TM_OPEN goes high (the CM amplifier's boost and the
  extractor tail switch off) lies between 12.7 and 20.9 nA in every sample. The planted fault
  `tests/faults/tm_open_gate_on_obs.patch` puts the gate of the VBPC switch on TM_OBS, and tester_idd_open_drop
  then fails at every corner.
- **Output-CM gain rise.** With the control-well servo the rise is at least 11.3 dB in all 300 samples, against
  1.4 dB at worst before. The guard band of the procedure above still takes its window below zero, so this
  limit cannot reject a part whose TM_OPEN does nothing; the supply-current drop does.
- **TM_OBS.** The followers and their bias draw from the TM_OBS pin, so the supply current rises by only 1.6 to 2.6 nA with
  TM_OBS, and the TM_OBS driver sources about 20 nA. ATP1 and ATP2 leaving 0 V show that the followers and the
  ATP switches work.
- **ATP1 and ATP2.** Both followers now track their inputs at every corner (in-phase gain 0.94 to 0.96 at
  50 Hz, row obs_follower_gain), so ATP1 measures VC and ATP2 the output CM.

## What was not run

- No temperature other than each corner's own (0, 27 and 70 C), and no supply other than each corner's.
- No mismatch run on the schematic. The mismatch samples are extracted only.
- Only the one fault above was simulated. The claims about TM_OBS and the ATP pins rest on the figures, not on
  a faulty part.
