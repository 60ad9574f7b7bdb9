# cmrr_low_cm_hot, attempt 3: GU twice as wide

The GU of attempt 1 at 1.68/2 puts VE another 34 mV lower at ss and 70 C, which takes the junction conductance
down again, but also 28 mV lower at ss and 0 C.

The row's 60 samples (same command as attempt 1, extracted channel, 2026-12-26) read 54.5 dB at 0.60 V and 54.1 dB
at 0.70 V (sample 40), 2 and 4 of 60 below 55 dB, RMS-equivalent 62.7 and 62.4 dB. Not kept: the population moved
down rather than up, and at ss_cold and 0 C VG1 read 0.092 V against the row servo_gate_margin's 0.1 V and the
saturation margin -1.9 mV (op bench). On the schematic the loads' and GM2's terms grew as VE fell, and the
differential gain fell, which points at the pairs' drain headroom (S1 less the outputs); that was not separated in
a run.
