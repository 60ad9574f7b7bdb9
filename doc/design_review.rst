Design review
=============

The plan went through one round of review before any design work, and a second reading of the plan raised three
more cases. The table keeps each failing case, its severity, what was done about it and the run that covers it.
Every run named here is a bench of ``signoff/slabdcm.toml``, on the schematic with estimated wire loads. Rows
marked *project* are rows of our own configuration, not of the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - GM2 half-pairs at the input devices' 5 nA return gmb/2 per volt of one output, so the gain is +6 dB and the
       pole falls to 86 Hz.
     - blocking
     - Each GM2 half-pair runs on 20 nA (ten TU in two groups of five). The GM1 tails carry 12 nA to make up
       the output node conductance.
     - rows function_typical, function, bandwidth; the fault ``tests/faults/gm2_one_unit.patch`` (one group of
       five TU) must fail function_typical
   * - 2
     - pfet_01v8 has a threshold near 1 V, so a 5 nA bulk-driven device needs W/L in the thousands at ss_cold,
       and a fixed gate bias moves the source by 0.2 V over the corners.
     - blocking
     - PU of 400/0.35 in 40 fingers, five per pair device. Input CM 0.22 V. VG1 and VG2 come from gate servos
       that hold a replica source at an nfet VGS. Tails are long pfet_01v8_lvt.
     - ``make characterize`` (``doc/devices.md``); every row at ss_cold and ff_hot
   * - 3
     - Each tail's CM current splits by its own pair's mismatch, so CMRR is near 55 dB with small devices and
       10 nS tails.
     - serious
     - Separate tails of six TU (about 2.8 nS at ss_cold), pair devices of 700 um² of gate each.
     - row cmrr (10 samples at each corner), row test_open_gain
   * - 4
     - The noise budget left out the loads and assumed n = 1.4.
     - serious
     - Loads of eleven LU (3300 um²) a side, GM1 at 1.2 times the planned current.
     - row noise, with each block's share printed
   * - 5
     - The output CM rests on the open-loop balance of PMOS currents and fixed-gate loads.
     - serious
     - Load gates from the VOCM diode (one TU into one LU). GM2 returns the output CM to VOCR.
     - rows function and thd at every corner; output CM printed by the function bench
   * - 6
     - TM_OBS tied the high-impedance VC node straight to ATP1, and the tester's load wrecks the compensation.
     - serious
     - pfet_01v8_lvt followers on VC and on the output CM, powered through a TM_OBS switch. ATP loads of
       100 pF ‖ 10 GΩ in every bench.
     - row test_open_gain, read at ATP2 with TM_OBS high; row ocm_shift
   * - 7
     - Forward well-to-source current at 70 C shunts GM2 and pushes current into VOCM.
     - serious
     - Multi-finger devices with shared sources. The GM2 reference wells moved to a diode of their own (VOCR)
       after they lifted VOCM at 70 C. The junction share is 4.5 % at ff_hot, above the 1 % aimed at.
     - rows function and bandwidth at ff_hot; junction share printed by the power bench; row function is open
       at ff_hot
   * - 8
     - GM2's output device has VSD equal to its own well forward bias.
     - minor
     - GM2 is pfet_01v8 like GM1, on its own gate servo (VG2).
     - rows function and bandwidth
   * - 9
     - The CM-to-differential current at 55 dB is about 2 pA, below ngspice's default abstol.
     - minor
     - The cmrr bench sets abstol = 1e-15 and reltol = 1e-5.
     - row cmrr
   * - R1
     - Input devices sized at L = 1 um for ss_cold put about 240 pF on each input and on VC, which costs CMRR
       through the doubled lead and slows the CM loop.
     - serious
     - L = 0.35 um. Each input carries 4.8 pF at 50 Hz (tt) and the VC loop's edge is 512 Hz. At ff_hot the loop
       gain is low and its edge is not found (open).
     - *project* rows input_well_cap (at most 60 pF) and cm_loop_bandwidth (at least 300 Hz), wells bench
   * - R2
     - Referring VOCM to the pair's own source lets the output CM follow the input CM and bypasses the
       compensation.
     - serious
     - Not used. VOCM, VCQ and VOCR are diodes fed from the mirror tree. VOCM moves by -125 dB of the input CM at
       tt.
     - *project* row vocm_follows_input (at most -40 dB); row test_open_gain
   * - R3
     - The input step and the output charge step never excite the gate servos or the load diode, so a servo with
       little phase margin would pass.
     - serious
     - The stability bench steps 100 pA into VG1, VG2, VC, VOCM and VOCR in turn and reads the overshoot at each
       node and at its sensed node (VR1, VR2, VE).
     - *project* row servo_overshoot (at most 10 %), at every corner
