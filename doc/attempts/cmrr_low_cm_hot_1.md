# cmrr_low_cm_hot, attempt 1: the gain device and the GM1 gate servo's sense device as GU

The CM amplifier's gain device holds VE at its VGS, and VE is the source level of every bulk-driven pair, so it
sets the forward bias of their well junctions. The gain device (six SU, nfet_01v8_lvt 0.42/20) and the GM1 gate
servo's sense device (one SU) became GU units (nfet_01v8 0.84/2). At 2 nA with ss models a GU's VGS is an SU's at
0 C (0.458 V) and 37 mV lower at 70 C (0.371 against 0.408 V), so VG1 keeps its margin when cold and the
junctions are less forward biased when hot.

At ss, 70 C and an input CM of 0.22 V (wells bench, extracted channel, no mismatch; 0.60 V before, 0.70 V
with the GU) the input conductance fell from 6.2 to 3.3 nS, the CM loop gain rose from 3.2 to 4.4 and the real
part of VC/VCM at 2 Hz moved from -0.881 to -0.935. The row's 60 samples (`signoff sim signoff/slabdcm.toml cmrr --corner ss_cold --at
vdd=0.6,0.7 --at temp=70 --at vicm=0.22 --samples 60`, extracted channel, 2026-12-26) read:

| Design | Worst, 0.60 V | Worst, 0.70 V | Below 55 dB | Median | RMS-equivalent |
|---|---|---|---|---|---|
| SU (before) | 53.7 dB (sample 51) | 53.3 dB (sample 51) | 4 and 4 of 60 | 63.4, 63.2 dB | 60.8, 60.4 dB |
| GU | 53.0 dB (sample 10) | 52.5 dB (sample 10) | 1 and 1 of 60 | 66.3, 66.0 dB | 63.8, 63.4 dB |

The RMS-equivalent is the CMRR of the root-mean-square CM-to-differential gain over the samples. The change of
the gain device's model changes the order of the mismatch draws, so sample N is not the same draw in both rows
(the two sets of figures are uncorrelated), and the worst sample is one draw of a population that moved up by
3 dB.

Not kept. A GU's VGS is also 19 mV below an SU's at ff and 70 C, which lowers the pairs' drain headroom there.
`make crossings JOBS=8` on this design (extracted channel, 2026-12-26) read the passband gain at ff_hot with an
input CM of 0.32 V at -1.51 dB against the row function's -1.5 dB (-1.26 dB before), and the TM_OPEN rise at
ff_hot with 0.22 V at 9.98 dB in sample 1 against 10 dB (row test_open_gain_corners). The sign-off run of
`signoff/slabdcm.toml` on this design met every other row at the configuration's own corners, with the passband
gain at ff_hot at -1.13 dB (-0.89 dB before).
