# cmrr_low_cm_hot, attempt 2: GU and a CM amplifier of nine boost and nine gain units

On top of attempt 1 the CM amplifier carried 18 nA instead of 12 nA: nine TU of boost and nine GU in the gain
device, at the same density, so VE and the loop gain at cold corners stay where they were and the loop gain at
VC rises where the well junctions load it.

The row's 60 samples (same command as attempt 1, extracted channel with the core redrawn for the extra units,
2026-12-26) read 57.5 dB at 0.60 V and 57.1 dB at 0.70 V (sample 50), none below 55 dB, median 67.1 and 66.7 dB,
RMS-equivalent 64.8 and 64.4 dB. The CMRR at 50 Hz from an AC deck on the cmrr bench's fixture (not committed;
within 0.6 dB of the cmrr bench on the eight worst samples of a GU variant at 0.84/0.5) had its worst of 200
schematic samples at 0.70 V at 55.2 dB, against 51.3 dB with six units; eight and ten units gave 54.6 and 54.4 dB,
each from its own draws.

Not kept. TM_OPEN turns the boost off, so the supply current drop with TM_OPEN read 22.3 nA at the tester's
insertion at tt against the row tester_idd_open_drop, 12.5 to 20 nA, and the supply power at tt rose to 84.18 nW
against 85 nW (tester and power benches, tt at 0.65 V, 27 C). Keeping it needs the tester limits derived again, and
it carries attempt 1's gain device with its losses at ff_hot.
