Design review
=============

The plan went through one round of review before any design work, and a second reading of the plan raised three
more cases. A review of the channel as first built, from the operating point of every device at the corners, found
five more (R4 to R8), which the corner redesign answers. A third review, of the drawn and extracted channel, found
six more (R9 to R14), which the control-well servo and the redrawn core answer. A fourth review, of the model,
the production test and the datasheet, found nine more (M1 to M5, T1 to T3 and D1). A fifth review, of the channel as landed at 6e73920 (a clean-clone
CI run and short runs of the wells, tester and model benches), found ten more (C1, S1 to S4, T4 to T6, M6 and M7). The table keeps each failing case, its severity, what was done about it and the run that covers it.
Every run named here is a bench of ``signoff/slabdcm.toml``, which simulates the extracted core inside the
channel, unless the entry says otherwise. Rows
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
     - Each GM2 half-pair runs on 24 nA (twelve TU) against the GM1 tails' 12 nA, which makes up for the
       output node's own conductance.
     - rows function_typical, function, bandwidth; the fault ``tests/faults/gm2_one_unit.patch`` (six of the
       twelve TU in each GM2 tail) must fail function_typical
   * - 2
     - pfet_01v8 has a threshold near 1 V, so a 5 nA bulk-driven device needs W/L in the thousands at ss_cold,
       and a fixed gate bias moves the source by 0.2 V over the corners.
     - blocking
     - PU of 400/0.21 in ten fingers, six per pair device, at 1 nA each. Input CM 0.27 V. VG1 and VG2 come from
       gate servos that hold a replica source at an nfet VGS. Tails are long pfet_01v8_lvt.
     - ``make characterize`` (``doc/devices.md``); every row at ss_cold and ff_hot
   * - 3
     - Each tail's CM current splits by its own pair's mismatch, so CMRR is near 55 dB with small devices and
       10 nS tails.
     - serious
     - Separate tails of six TU, pair devices of six PU (504 um² of gate each), common-centroid in one row.
     - row cmrr (10 samples at each corner), *project* row cmrr_30 (30 samples), ``make mismatch`` (100
       samples), row test_open_gain
   * - 4
     - The noise budget left out the loads and assumed n = 1.4.
     - serious
     - Loads of twelve LU (3600 um²) a side, GM1 at 1.2 times the planned current.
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
     - Multi-finger devices with every source column between two gates, GM2 on pfet_01v8_lvt, and the GM2
       reference wells on a diode of their own (VOCR). The junction share is at most 0.4 %.
     - rows function and bandwidth at ff_hot; *project* row junction_share (op bench, 0, 27 and 70 C)
   * - 8
     - GM2's output device has VSD equal to its own well forward bias.
     - minor
     - GM2's output device keeps its well on its drain, on its own gate servo (VG2). On pfet_01v8_lvt its
       junction current is under 0.1 nS of conductance on the output.
     - rows function and bandwidth; *project* row output_node_budget
   * - 9
     - The CM-to-differential current at 55 dB is about 2 pA, below ngspice's default abstol.
     - minor
     - The cmrr bench sets abstol = 1e-15 and reltol = 1e-5.
     - row cmrr
   * - R1
     - Input devices sized at L = 1 um for ss_cold put about 240 pF on each input and on VC, which costs CMRR
       through the doubled lead and slows the CM loop.
     - serious
     - L = 0.21 um. Each input carries at most 5.0 pF at 50 Hz. The VC loop's edge moves with the split of R5
       (open).
     - *project* rows input_well_cap (at most 60 pF) and cm_loop_bandwidth (at least 300 Hz), wells bench
   * - R2
     - Referring VOCM to the pair's own source lets the output CM follow the input CM and bypasses the
       compensation.
     - serious
     - Not used. VOCM, VCQ and VOCR are diodes fed from the mirror tree.
     - *project* row vocm_follows_input (at most -40 dB); row test_open_gain
   * - R3
     - The input step and the output charge step never excite the gate servos or the load diode, so a servo with
       little phase margin would pass.
     - serious
     - The stability bench steps 100 pA into VG1, VG2, VC, VOCM and VOCR in turn and reads the overshoot at each
       node and at its sensed node (VR1, VR2, VE).
     - *project* row servo_overshoot (at most 10 %), at every corner
   * - R4
     - The forward well-to-source junctions of the control pair and the feedback device load VC with about 18 nS
       at ff_hot, against 1.8 nS of device conductance, so the CM loop gain falls to about 1.5.
     - serious
     - The input CM moved to 0.27 V and the pair units to 40 um fingers with sources between gates, which cuts
       the junction area per nA. The junction share of the bulk-driven devices is under 0.6 % at every corner
       and temperature. The loop gain at ff_hot is limited by the split of R5, not by junctions.
     - *project* rows junction_share and vc_cm_gain (op and wells benches, 0, 27 and 70 C); the loop gain
       ``wells.cm_loop_gain`` is printed beside vc_cm_gain
   * - R5
     - VC's DC level sets the current split between the extractor and the feedback device, and it hangs on VCQ,
       a diode level, against a fixed input CM.
     - serious
     - Fixed by the control-well servo of R9.
     - *project* rows vc_cm_gain and vc_cm_ratio_mismatch; row test_open_gain
   * - R6
     - GM2's output device has its well on the output with 0.176 V of forward bias, and its junction adds 16.8 nS
       to each output at ff_hot, which moves the gain with temperature and input CM.
     - serious
     - GM2 is built of pfet_01v8_lvt 48/4 units, whose junction is small at the same current, and whose gmb/I
       tracks the pair unit's within 2 % over the corners. The passband gain spans 1.0 dB over the corners.
       The other conductance on each output (pair and load output conductance) is still about 40 % of GM2's
       bulk transconductance, against the 10 % aimed at; it tracks over the corners.
     - rows function, function_typical, bandwidth; *project* row output_node_budget (listed as open); the
       crossings in ``make crossings``
   * - R7
     - The gate servos rail at ss_cold and tt (VG1 at 26 mV), where the sense device is in triode and the tail
       VSD falls to 0.135 V.
     - serious
     - Pair units at L = 0.21 um carry several times the current of L = 0.35 um, so VG1 is 0.116 V at ss_cold
       and the sense device is saturated. GM2's servo drives lvt units and sits at 0.125 V.
     - *project* rows servo_gate_margin and saturation_margin (op bench, 0, 27 and 70 C)
   * - R8
     - cm_loop_bandwidth measures an edge relative to a gain that may have collapsed, servo_overshoot cannot fail
       while the servos are railed, and input_well_cap reads only the imaginary part of the input admittance.
     - minor
     - The wells bench prints the loop gain at 2 Hz beside the magnitude of VC/VCM, the op and stability benches measure each
       servo's loop gain, and servo_overshoot counts only servos whose loop gain is above 1. The wells bench also
       prints the input conductance at 50 Hz.
     - *project* rows vc_cm_gain, servo_overshoot, input_well_cap; ``wells.ginp_ns``, ``op.gate1_loop_gain``,
       ``op.gate2_loop_gain``, ``op.cmamp_loop_gain``
   * - R9
     - The split between the extractor and the feedback device on VE is set by DC levels, VCQ - VCM (9.2 per volt)
       and VE - VR1 (39 per volt). VC moved by 0.44 to 2.76 times the input CM over the corners and 0 to 70 C,
       0.80 to 2.09 times over 30 samples at tt, and the TM_OPEN rise was -8.1 dB at ss_cold.
     - serious
     - A servo in the bias block integrates VC minus the input CM onto VCR, the gate servo's replica wells,
       through pseudo-resistors and 20 pF capacitors, with a fast-settling window at power-up. 13 against 10 input
       fingers set I_e/I_f near 1.08, which makes up for the fast loop's finite gain. The hand analysis and the
       directions weighed are in the design notes.
     - *project* rows vc_cm_gain (real part at 2 Hz, every corner at 0, 27 and 70 C), servo_crossover and
       servo_phase_margin (the servo's own loop, wells bench), vc_cm_ratio_mismatch (30
       samples at tt) and test_open_gain_corners (30 samples at each corner); the fault
       ``tests/faults/boost_off.patch`` must fail vc_cm_gain; ``make mismatch`` (wells, 100 samples at each
       corner) and ``make crossings`` (wells and testmode at both ends of the input CM range)
   * - R10
     - vc_cm_gain read the magnitude of VC/VCM, so a VC that followed the input CM would have read as a small gain error.
     - serious
     - The wells bench prints vc_cm_ratio, the signed real part of VC/VCM, at 2 Hz and 50 Hz beside its
       magnitude, and the row holds the real part between -1.1 and -0.9.
     - *project* row vc_cm_gain on ``wells.vc_cm_ratio``
   * - R11
     - The extractor's units sat at the two ends of the pair row, so the INP-well and INN-well centroids were
       31.6 um apart, and the script's check took a and b as one group, so it could not fail.
     - serious
     - The extractor sits inside the row (``f a D b f``), the INP and INN sets share a centroid, and the script
       compares a with b and the INP set with the INN set, and stops on a miss.
     - the script's centroid checks (``make layout``); ``signoff run signoff/slabdcm_core.toml`` (DRC, LVS,
       core_cmrr, and the fault ``tests/faults/layout_well_slip.patch`` caught by LVS)
   * - R12
     - The 30 input wells had no substrate tie between or above them, and OUTP took the same track in all three
       load rows.
     - serious
     - VSS p-tap stripes between the wells, joined into a ring around the pair row; the middle load row has OUTP
       and OUTN exchanged in its units and its tracks.
     - ``signoff run signoff/slabdcm_core.toml`` (DRC, LVS); the extracted wiring capacitance in
       ``layout/README.md``
   * - R13
     - A pending row marked ``tool:`` claimed that signoff mislabelled extracted figures, where its report names
       the undrawn cells as it says it will, and ``make signoff`` checked the extraction again.
     - minor
     - The row and the check are removed, and figures are named extracted core, with GM2, bias and test-mode
       schematics.
     - ``make test`` (CI)
   * - R14
     - The test-mode followers clipped at ss_cold (ATP1 598.7 mV of 600 mV), so TM_OBS showed neither VC nor the
       output CM there.
     - serious
     - The followers and their bias run from the TM_OBS pin, with 1 V of room.
     - *project* row obs_follower_gain (at least 0.8 at every corner, testmode bench); the tester bench
   * - M1
     - The model was compared on THD alone, which hardly moves when its gain or its pole is wrong, and a reversed
       GM1 changed neither THD nor noise.
     - serious
     - The model bench runs the function, bandwidth and cmrr benches beside the model and compares gain (with its
       sign), -3 dB frequency and CMRR.
     - *project* rows model_gain_error, model_f3db_error and model_cmrr_error (model bench, tt, printed at every
       corner); ``tests/test_model.py`` (signed gain error)
   * - M2
     - The model's inputs drew no current and every model stimulus was differential, so its CM term was never
       exercised, and its quadrature part was dropped.
     - serious
     - The model carries the wells' admittance, taken from the transistors at 50 Hz, and the CM term in phase and
       in quadrature; the model's CMRR comes from the cmrr bench's stimulus through the doubled lead.
     - *project* row model_cmrr_error; the Verilog-A known-answer test in ``tests/test_model.py``
   * - M3
     - The model fault failed model_thd through the transistors' THD, and GM2 was fitted from the OUTP half only.
     - serious
     - GM2 is fitted from both halves, and their transconductances must agree within 5 %. The fault that
       left one TU out of the OUTN tail was dropped once GM2 was drawn, because the GM2 script refuses that
       drawing (design notes, section Model).
     - *project* row model_gm2_halves (bench modelgm2); ``tests/test_layout_gm2.py``
   * - M4
     - The GM2 fit spanned a nearly straight part of the tanh, so amplitude and slope traded, and i2 read 38.7 nA
       against a 24 nA tail.
     - minor
     - i2 is the tail current read from GM2's own supply, and only n2 and vos2 are fitted; the residual of each
       half is printed.
     - model bench (gm2_fit_residual_outp_pct, gm2_fit_residual_outn_pct)
   * - M5
     - The model's parameter arithmetic and the Verilog-A had no tests, its decks were f-strings with a fixed input
       CM, two figures shared the name gpar_pct, and band noise was integrated as straight lines.
     - minor
     - ``channel_parameters`` is one pure function with tests, the decks are ``bench/model_*.sp`` on
       ``bench/network.sp``, the model's figure is fit_gpar_pct, and band noise is integrated as a power law
       over each segment.
     - ``tests/test_model.py``, ``tests/test_measure.py`` (power-law band tests)
   * - T1
     - Most tester windows could not fail: the output-CM gain rise accepted -1.5 dB, the ATP windows nearly the
       whole supply, and the supply-current window a missing tail unit. Gain, bandwidth and CMRR were not tested.
     - serious
     - The sequence adds the passband gain at 10 Hz, the roll-off at 150 Hz, CMRR from the CM tone, ATP1's tone
       with the loop closed and forced, ATP1 - ATP2 and the pin currents; every window is set by the procedure of
       T2 and none accepts the whole supply or a negative rise.
     - *project* rows tester_* (tester bench at the insertion at each process corner); ``make tester-coverage``
       (seven planted defects in ``tests/faults/tester/``, each rejected at tt; table in ``doc/tester.md``)
   * - T2
     - Each tester limit was the union of three corners at their own supply, temperature and pin level, widened by
       a guard band.
     - serious
     - One insertion (0.65 V, 27 C, pins at 1.8 V); limits from 100 samples at each process corner, cut to the
       specification and tightened by the stated accuracy.
     - ``make mismatch-tester`` and ``make tester-limits`` (``tools/tester_limits.py``, which checks the rows'
       limits), ``tests/test_tester_tools.py``
   * - T3
     - TM_OPEN and TM_OBS had no pull-down, so a floating pin in the field could open the CM loop.
     - serious
     - Eight nfet_01v8 0.42/15 in series from each pin to VSS, gates on VDD: no current from VDD.
     - *project* row tm_pin_float (pins bench, every corner); the tester's pin current rows tester_itm_obs and
       tester_itm_open
   * - D1
     - The datasheet gave power at tt only and lacked the output CM level, the offset, PSRR, the IREF tolerance,
       the area beyond the core and the pads' domains, and its figures came from an earlier run than it cited.
     - minor
     - ``make datasheet`` runs every figure it prints, names each run in the datasheet, and adds those lines, a
       PSRR bench and an offset bench.
     - ``make datasheet`` (``tools/datasheet.py``, ``tests/test_datasheet.py``, ``tests/test_psrr.py``)
   * - C1
     - CI failed on a fresh machine: ``tests/test_datasheet.py`` imports matplotlib, which ``.ci/run`` did not
       install; ``make`` piped each bench through grep, so a failing bench did not stop it.
     - serious
     - ``.ci/run`` builds its own virtual environment with every package a test imports (numpy, pytest,
       matplotlib) and checks for Python 3.11; the Makefile keeps each bench's exit status and fails at the end.
     - ``.ci/run`` on a clean clone with an empty HOME (README, section CI)
   * - S1
     - The servo's crossover was set by gmin: 0.0217 Hz at ss_cold and 0 C at the default gmin, 0.000224 Hz at
       gmin 1e-14 S, because its resistors were junction pseudo-resistors.
     - blocking
     - The servo is a Gm-C integrator: an nfet_01v8_lvt pair on 21 pA from the mirror tree, its output current
       divided by series-parallel pfet strings into a 140 pF MIM capacitor (design notes, The control-well
       servo). No time constant rests on a junction.
     - *project* rows servo_crossover (0.02 to 0.1 Hz at gmin 1e-14 S) and servo_gmin_ratio (0.8 to 1.25),
       servoloop bench, every corner at 0, 27 and 70 C; row vc_cm_gain and *project* row vc_cm_gain_gmin (wells
       bench at gmin 1e-14 S); the fault ``tests/faults/dead_servo.patch`` (VCR tied to VCQ) must fail
       vc_cm_gain
   * - S2
     - A 10 mV step of the input CM left VC/VCM at -0.83 for seconds in simulation, which is minutes to half an
       hour in silicon.
     - serious
     - The Gm-C servo follows within seconds at every corner, with no junction in its time constant.
     - *project* row cm_step_settle (at most 30 s at gmin 1e-14 S, servostep bench, every corner at 0, 27 and
       70 C)
   * - S3
     - Nothing reset SET on a power cycle: after a 2 s VDD dropout VC came back 196 mV above the input CM at
       ss_cold.
     - serious
     - The window capacitor hangs from VDD, so a falling VDD pulls SET down with it, and a transistor on VN
       discharges it; a VDD rise as fast as the start-up bench's opens the window again. C_X holds the servo's
       state through the dropout.
     - *project* rows power_cycle (default gmin) and power_cycle_gmin (gmin 1e-14 S), both within 2 mV,
       powercycle bench, every corner
   * - S4
     - The servo amplifier's current was set by the input CM with no bound: up to 29.6 nA a side at ff_hot and
       0.32 V.
     - serious
     - The servo pair runs from a tail on the mirror tree (0.21 NU, 21 pA), so its current no longer follows the
       input CM.
     - *project* row power_input_cm (at most 85 nW at input CM 0.22 and 0.32 V, tt); row power
   * - M6
     - model_cmrr_error compared the model without mismatch, where its CMRR comes from the wells against the
       doubled lead (gcm 1.1 fS against a GM1 of about 61 nS): with gcm and ccm deleted it still read -0.048 dB,
       and a model noise four times too high passed every row.
     - serious
     - A mismatch sample's model is fitted on that sample's own GM1 CM conversion, wells and output node, and its
       CMRR is compared with the cmrr bench's in the same run; the model bench runs the noise bench beside the
       model's noise deck.
     - *project* rows model_cmrr_mismatch_error (the cmrr row's ten samples at tt, within 3 dB) and
       model_noise_error (within 10 %, tt), model bench; the fault ``tests/faults/model_gcm_zero.patch`` must fail
       model_cmrr_mismatch_error
   * - M7
     - The shipped model defaulted gin, cin, gcm and gpar to zero with no fitted card committed, and gin was a DC
       conductance to an internal 0.27 V, so the model biased a floating input.
     - serious
     - One generated card a corner in ``model/cards/`` (``make cards``, ``tools/model_cards.py``), each naming its
       generator and recording its figures; gin acts above 0.1 Hz only and carries no DC current.
     - ``tests/test_cards.py`` (each card in the compiled model gives its recorded gain and -3 dB edge);
       ``tests/test_model.py`` (the compiled model's wells draw no DC current with the inputs 0.13 V from vicm)
   * - T4
     - The production test assumed a settled part: from a 100 us VDD ramp the same sequence read tester CMRR
       62.6 dB and atp1_cm_gain -0.909 at tt, and no wait after power-up was stated.
     - serious
     - The tester bench powers the part up from a discharged state and waits 2 s before each insertion; the wait
       and the whole test time (4.45 s a part) are in ``doc/tester.md``.
     - *project* rows tester_* (tester bench from power-up at each process corner); ``bench/testerwait.sp`` and
       the wait sweep of ``doc/tester.md`` (section Power-up and wait)
   * - T5
     - The tester read OUTP and OUTN through 1 pF, but the outputs have no pad; with 50 pF each a nominal tt part
       failed tester_rolloff_150hz (-5.91 dB against -4.85 dB).
     - serious
     - OUTP and OUTN are read at probe pads of 50 pF each, which the tester bench carries; the limits are derived
       with them.
     - *project* rows tester_gain_10hz, tester_rolloff_150hz, tester_cmrr and tester_recovery; ``make
       mismatch-tester`` and ``make tester-limits``
   * - T6
     - Six of sixteen tester limits rejected none of the planted defects, tester CMRR read 83.1 to 85.6 dB for all
       of them, a dead servo passed every limit at tt, and process and mismatch were added linearly.
     - serious
     - Limits combine process and mismatch by root-sum-square; a second insertion at an input CM of 0.32 V reads
       ATP1's rise and the in-phase CM gain, which reject the dead servo; planted defects for a missing IREF unit
       and an open TM_OPEN pull-down. Tester CMRR rejects none, and stays as the specification's headline
       figure (``doc/tester.md``).
     - ``make tester-coverage`` at tt, ss_cold and ff_hot (ten planted defects in ``tests/faults/tester/``,
       table in ``doc/tester.md``); ``tests/test_tester_tools.py``
   * - L1
     - The input pair was not common-centroid by itself: A sat 1.367 um right and B 1.367 um left of the pair
       row's middle, and the OUTP and OUTN drains 1.37 um apart.
     - serious
     - A new pair order with one p-tap stripe 2 um wider puts A 0.33 um from B and the INP wells 0.89 um from the
       INN wells; the control pair and the extractor share the middle (``layout/README.md``, section Matching).
     - the core script's centroid checks (0.5 um for A and B, 1 um for the input wells); ``signoff run
       signoff/slabdcm_core.toml`` (drc, lvs)
   * - L2
     - The layout checks could not fail on a swap: the test drew its own copy of the order, and the checks
       grouped units by letter, so a well slip passed the script and pytest and only LVS caught it.
     - serious
     - The script checks its rows' units, by model, size and terminal nets, against the flattened schematic, and
       groups its centroids by net; the test runs copies of the script itself.
     - ``tests/test_layout.py`` (one INP unit swapped with one INN unit fails, the well slip fails, the extractor
       apart fails); the core's LVS fault is now a label slip (``tests/faults/layout_label_slip.patch``)
   * - L3
     - Below y = 101.6 um OUTN faced VOCM 3 um away for about 83 um while OUTP faced VSS, and OUTP took the load
       rows' inner track in two of three rows.
     - serious
     - The INP, OUTN, OUTP and INN spines run down together between two VSS shield spines, and four load rows
       give each output the inner track twice.
     - ``layout/README.md`` (floorplan and routing); the extraction of ``signoff run signoff/slabdcm_core.toml``
   * - L4
     - The tail and boost rows had no substrate tie of their own; the tail well was 10.4 to 16.7 um from the
       nearest one.
     - minor
     - A VSS p-tap ring around each of the two rows, on a VSS track of its own.
     - ``signoff run signoff/slabdcm_core.toml`` (drc, lvs)
   * - X1
     - CMRR at ss, 70 C, input CM 0.22 V: 53.3 dB, worst of 60 samples.
     - serious
     - Input pair mismatch times forward junctions; three attempts, none kept without breaking other rows.
     - *project* row cmrr_low_cm_hot (pending); ``doc/attempts``
