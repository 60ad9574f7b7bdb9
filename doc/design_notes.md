# Design notes

The channel is a fully differential first-order Gm-C low-pass filter. GM1 is a bulk-driven pfet_01v8 pair whose
gates sit on a servoed line VG1, with a control pair of the same units on a tail of its own. The extractor and the
CM amplifier drive the control wells (VC) with the inverted input CM, which cancels the CM current that each tail's
output conductance lets through (substrate-substrate compensation, after A. del Risco Sánchez, "Strategies for
common-mode control of the ultra-low-voltage, ultra-low-power CMOS symmetric differential pair", doctoral thesis,
Federal University of Itajubá, 2019, sections 2.2 and 3.6). A slow servo in the bias block holds VC at the input
CM at DC, so that the extractor and the feedback device split their tail by their widths. GM2 is a pair of
half-pairs, one per output, that sets the DC gain and the output CM. The filter capacitor is four cap_mim_m3_1 of
60 x 60 um between the outputs.

GM1, the extractor and the CM amplifier form the drawn cell slabdcm_core (`layout/README.md`). Figures marked
*extracted* come from runs of `signoff/slabdcm.toml`, which simulate the Magic extraction of that cell (devices
and wiring capacitance) inside the channel, with GM2, the bias block and the test-mode block as schematics with
estimated wire loads: extracted core, with GM2, bias and test-mode schematics. Figures marked *schematic* come
from the same benches with `--schematic`.

## Units

Every block is built from a few written-out units so that mirrors ratio by count:

| Unit | Device | Use |
|---|---|---|
| PU | pfet_01v8 400/0.21, 10 fingers of 40 um, drains at both ends | pairs, extractor, CM feedback device, GM1 servo replica |
| GM2 unit | pfet_01v8_lvt 48/4, 6 fingers | GM2 half-pairs (the servo replica is one 8/4 finger) |
| TU | pfet_01v8_lvt 4/8 | tails and mirror outputs, 2 nA each |
| LU | nfet_01v8_lvt 15/20 | output loads and the VOCM, VCQ and VOCR diodes, 2 nA each |
| SU | nfet_01v8_lvt 0.42/20 | servo sense devices and the CM-amplifier gain device, 2 nA each |
| NU | nfet_01v8_lvt 2/8 | reference mirror, 1 nA each |

Each GM1 device is six PU on a tail of six TU (12 nA), and each output carries twelve LU. The PU runs at 1 nA,
with the input CM at 0.27 V. L = 0.21 um lies inside the kit's 0.18 to 0.25 um bin, which carries three to five
times the current of L = 0.25 um at about the same gds (`doc/devices.md`), so the gate servo stays 0.116 V above
VSS at ss_cold. The ten fingers with drains at both ends put every source column between two gates, which cuts
the forward-biased source junction per nA. The junction current is at most 0.4 % of the drain current of the
bulk-driven devices at every corner and temperature (row junction_share, extracted).

## Deviations from the plan

- **Gate servos, not source-referred VOCM.** Each bulk-driven gate line comes from a servo that holds a replica's
  source at the VGS of one SU at 2 nA. VG1's replica is two PU with their wells on VCR, the output of the
  control-well servo. VG2's replica is one finger of the GM2 unit with its well on VOCR. VOCM, VCQ and VOCR are
  diodes that never see the pair's source, so the compensation cannot be bypassed.
- **Closed-loop CM amplifier.** A feedback device of two PU shares the extractor's source node VE with its well on
  VC, and the gain device (six SU) holds VE at the servo's source level. The four PU on VE then keep their
  current, so VC moves by minus the input CM as long as the four carry equal currents. The current boost is six
  TU (12 nA).
- **Control-well servo.** The equal split of the four PU on VE is enforced at DC by a servo, not by the DC levels
  of VCQ and the input CM (below, under CM compensation).
- **GM2 on pfet_01v8_lvt.** The GM2 unit's gmb/I stays within about 2 % of the PU's over the corners, so the gain
  tracks, and its source junction is small enough that its well on the output no longer shunts the output (the
  first design's pfet_01v8 half-pairs put 16.8 nS on each output at ff_hot).
- **VOCR.** GM2's reference wells sit on a diode of their own (two TU into two LU), not on VOCM.
- **VCQ.** Five TU into two LU, near the nominal input CM (0.27 V) at tt. It is the level that TM_OPEN forces on
  VC and the quiet end of the servo's input filter. It no longer sets any ratio.
- **Test-mode followers on TM_OBS.** The ATP followers and their bias sources are supplied from the TM_OBS pin,
  not from VDD (below, under Failures).

## CM compensation

### Hand analysis of the loop as first built

The gain device holds VE at the VGS of an SU at I_B/6 (12 nA of boost over six units). The gate servo holds its
replica's source VR1 at the VGS of an SU at 2 nA and sets VG1 so that a PU there, with its well on VCQ, carries
1 nA. The tail on VE carries I_T = 4 nA, shared by the extractor (wells on INP and INN) and the feedback device
(well on VC). In weak inversion a PU's current moves as dI/I = dV_S/U_T - dV_G/(n U_T) - kappa_b dV_W/U_T with
kappa_b = (n - 1)/n. With VE held, the extractor carries

    I_e = 2 nA x,  x = exp[kappa_b (VCQ - VCM)/U_T + (VE - VR1)/U_T]

the feedback device carries the rest, I_f = I_T - I_e, and VC settles where that current flows:

    VC = VCQ - (U_T/kappa_b) ln(2 - x),  about 2 VCQ - VCM

The fast loop makes gmb_e vcm + gmb_f vc = 0, and gmb is kappa_b I/U_T for each group, so

    vc/vcm = -(I_e/I_f) L/(1 + L) = -x/(2 - x) L/(1 + L)

where L is the loop gain at VC (6 to 10). The ratio therefore depends on two DC differences: VCQ - VCM, with a
weight kappa_b/U_T of 9.2 per volt at 27 C, and VE - VR1, with 39 per volt. VCQ is a diode level and VCM is set
outside, so the first term moves with process, temperature and the input CM. VE and VR1 come from different SU
and TU, so the second term carries their mismatch. E = |vc/vcm + 1| stays under 0.1 only while
|VCQ - VCM| < 5 mV and |VE - VR1| < 1.2 mV.

Figures for the loop as first built, from the DC levels of an operating point (schematic, n = 1.31):

| Point | VCM (V) | VCQ - VCM (mV) | VE - VR1 (mV) | I_e/I_f, hand | I_e/I_f, simulated | VC, 2 VCQ - VCM | VC, simulated |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 0.27 | +11.7 | -1.2 | 1.13 | 1.15 | 0.293 | 0.284 |
| tt, 0 C | 0.27 | +37.7 | -3.0 | 1.80 | 1.91 | 0.345 | 0.332 |
| tt, 70 C | 0.27 | -29.3 | +1.4 | 0.71 | 0.66 | 0.211 | 0.226 |
| ss_cold (0 C) | 0.27 | +54.3 | -3.9 | 2.72 | 3.29 | 0.379 | 0.381 |
| ff_hot (70 C) | 0.27 | -45.6 | +1.7 | 0.58 | 0.54 | 0.179 | 0.202 |
| tt, 27 C | 0.22 | +61.7 | -2.7 | 3.81 | 5.55 | 0.343 | 0.394 |
| tt, 27 C | 0.32 | -38.3 | -0.8 | 0.52 | 0.50 | 0.243 | 0.250 |
| ss_cold (0 C) | 0.22 | +104.3 | -11.2 | 7.8 | 29.4 | 0.429 | 0.549 |
| ss_cold (0 C) | 0.32 | +4.3 | -2.8 | 0.86 | 0.87 | 0.329 | 0.307 |
| ff_hot (70 C) | 0.22 | +4.4 | +0.9 | 1.15 | 1.16 | 0.229 | 0.236 |
| ff_hot (70 C) | 0.32 | -95.6 | +2.2 | 0.33 | 0.30 | 0.129 | 0.186 |

The hand figures hold wherever x stays below about 1.5. Mismatch enters through the same two terms: the SU
(0.42 x 20 um, 1.9 mV of VT sigma) and TU (4 x 8 um pfet_01v8_lvt, 5.7 % of current sigma) that set VE and
VR1, and the tail's two TU against the replica's one, give a sigma of E near 27 %. Thirty samples of the wells
bench at tt put |VC/VCM| between 0.80 and 2.09 (sigma 0.34).

### Directions weighed

- **(a) A DC-only correction.** An open low-pass of the input CM onto VCQ (pseudo-resistor into a MIM capacitor
  on a gate, then a buffer to the replica wells) removes the VCQ - VCM term at every corner, temperature and input
  CM, but it leaves the VE - VR1 term and the tail-against-replica ratio, so E keeps its 27 % sigma. A closed
  servo that integrates VC - VCM itself leaves only its own offset and the PU mismatch between the extractor and
  the feedback device: about 2 % of sigma. Its time constant must come from a pseudo-resistor. The kit's minimum
  pfet_01v8 drain junction at zero bias is 5.4e11 ohm at 70 C, 5.5e13 ohm at 27 C and 2e15 ohm at 0 C, so the loop
  is fastest hot and very slow cold, and it needs help at power-up.
- **(b) A CM reference pin.** With the input CM held at a buffered VCQ, VC - VCM = 2 (VCQ - VCM), so the system's
  right-leg drive would have to hold the input CM within 5 mV of the pin for E < 0.1. The mismatch term stays
  (27 % sigma), and the IP gains a pin and a buffer.
- **(c) A ratio of slope factors.** nfet_01v8_lvt inputs gated by the input CM into one pfet_01v8_lvt diode carry
  one current, so the gain is -n_p/n_n whatever the DC levels and the VT mismatch. A schematic of it gave -1.13 to
  -1.19 at the three corners and 0 and 70 C, and -1.05 to -1.19 at the input CM ends, with its current moving from
  0.01 to 4.8 nA and its output from 0.30 to 0.58 V. It replaces the replica-pair extractor and the
  three-transistor CM amplifier of the specification's block list, and n_p/n_n misses 1 by more than 10 %.

We chose (a) as a closed servo, because only a loop that compares VC with the input CM directly removes the
mismatch term, and it keeps the specification's blocks. Its first build took its time constant from junction
pseudo-resistors, so its speed, its recovery from a CM drift and its state after a power cycle were junction
leakage's and ngspice's gmin's (S1 to S3 in the review table). The servo was rebuilt around a transconductance
set by current division, as in the sub-nS OTAs of Arnaud, Fiorelli and Galup-Montoro ("Nanowatt, sub-nS OTAs,
with sub-10-mV input offset, using series-parallel current mirrors"), into a MIM capacitor.

### The control-well servo

The servo lives in the bias block. Its integrator drives VCR, the wells of the gate servo's replica. Raising VCR
weakens the replica, the gate servo lowers VG1, and the CM loop then raises VC by about twice as much
(k = dVC/dVCR = 2). The integrator compares VC with the input CM:

- **Input pair.** nfet_01v8_lvt devices, the VC side 28/4 um in four fingers of 7 um and the CM side two halves of
  18.2/4 um in two fingers of 9.1 um on INP and INN, so the gates average the input CM and no pseudo-resistor sits
  at the input. The widths stand 20 to 26; the fingers are few and wide because each drawn finger brings its own
  junctions onto the tail node (Failures met on the way). The tail is
  one 0.84/16 device on VN, a line of one TU into twenty NU (0.4 nA a square), about 21 pA. The tail bounds the
  pair's current over the input CM range.
- **Division.** Each side's load is three strings of five pfet_01v8_lvt 0.84/20 units; a divider of 21 such units
  in series takes that gate line into X (VC side) or Q (CM side), a ratio of units of 12.6. Q is a diode of six
  0.84/20 nfet_01v8_lvt in series and X sinks a copy of it, so X receives (I_B - I_A)/N.
- **Integrator.** A two-device amplifier holds X at VH, and C_X (two stacked MIM capacitors, 140 pF) closes the
  integrator from X to VCR. VH is one TU into an nfet_01v8_lvt diode of Q's density, so X and Q sit within a few
  tens of mV of each other and carry the same devices, and their junction and gmin currents cancel.
- **Window.** C_T (10 pF) from SET to VDD takes SET up with VDD at a VDD rise as fast as the start-up bench's
  100 us ramp, also after a dropout, and one 0.42/20 device on VN discharges it in about half a second. While
  SET is high, a second tail of 5 nA runs the pair, so the servo acquires its level in 0.05 to 0.1 s at an input
  CM of 0.27 V (Checks of the servo, below). A slow rise (a 1 s ramp) opens no window, and the servo then
  acquires at its own rate, over seconds. The same capacitor takes SET below VSS when VDD falls, so nothing
  keeps a stale window state.
- **Replica wells.** VCR carries the kit's n-well diode for the replica's two PU wells, because the MOS models
  have none.

### Hand analysis of the servo

The pair is in weak inversion, so I_B - I_A = I_T tanh(v_d/(2 n U_T)) and the transconductance into X is
G = I_T/(2 n U_T N). The integrator turns it into VCR = -G v_d/(s C_X), and the loop crosses over at

    f_x = k G/(2 pi C_X) = k I_T/(4 pi n U_T N C_X)

With I_T = 21 pA, n = 1.3, N = 12.6, k = 2 and C_X = 140 pF this is 0.062, 0.056 and 0.049 Hz at 0, 27 and 70 C
(U_T of 23.5, 25.9 and 29.6 mV). Every factor is a designed quantity: a current from the mirror tree, a ratio of
units and a MIM capacitor. The long divider carries somewhat more than its unit ratio (drain-induced barrier
lowering of its drain unit), and k and n move a little with the corner, so the simulated crossover is 0.046 to
0.080 Hz (servoloop bench, below).

At DC the integrator holds I_A = I_B. The two sides differ only in width, so

    VC - VCM = n U_T ln(26/20)

8.0, 8.8 and 10.1 mV at 0, 27 and 70 C for n = 1.3. That puts I_e/I_f near 1.08 on the extractor and the feedback
device and makes up for the fast loop's L/(1 + L), as before. No time constant, DC level or gain of the loop rests
on a junction.

Junction leakage at 70 C is a disturbance on X and Q. Each carries the drain of one divider unit (pfet_01v8_lvt,
about 24 fA into the node) and of one nfet_01v8_lvt unit (about 150 fA out of it), so each node loses about
0.12 pA, against a servo current of about 2 pA. The two nodes carry the same devices near the same voltage, so
the losses cancel to their mismatch. At 20 % of mismatch the rest is 24 fA, which G (21.6 pS at 70 C) turns into
1.1 mV of VC - VCM; without the twin it would be 5.6 mV. ngspice's default gmin of 1e-12 S puts about 0.2 pA on
each junction of X and Q; that cancels in the same way, to 2 gmin (X - Q), about 1 mV here. A longer divider at
less current would have put the junction and gmin currents of its inner nodes near its own current: our first
build, 42 units at 0.5 pA, crossed over twice as fast at the default gmin as at 1e-14 S.

### Checks of the servo

Runs of `signoff sim signoff/slabdcm.toml ... --schematic` on 2026-12-25, every corner at 0, 27 and 70 C where
the row is held so:

- **Compensation.** The real part of VC/VCM at 2 Hz lies within -1.024 to -0.987 at the default gmin and -1.009 to
  -0.979 at gmin 1e-14 S (wells bench).
- **Loop.** The servoloop bench takes the return ratio at VCR from its impedance with VC free and held. The loop
  crosses over at 0.046 to 0.080 Hz at gmin 1e-14 S, with 89.5 degrees of phase margin, and its crossover at the
  default gmin is 1.07 to 1.18 times that.
- **CM step.** After a 10 mV step of the input CM, VC - VCM is back within 1 mV of its settled value after 6.3 to
  10.5 s at gmin 1e-14 S (servostep bench).
- **Power cycle.** 1 s after VDD returns from a 2 s dropout, VC - VCM lies within -1.44 to -0.84 mV of its value
  before the dropout at the default gmin and within -0.76 to +0.71 mV at gmin 1e-14 S (powercycle bench). C_X keeps
  its charge through the dropout at 0 C and 27 C; at 70 C it loses part of it, and the window restores it.
- **Power-up.** From a 100 us VDD ramp VC - VCM is within 2 mV of its settled value after 0.05 s at tt and 0.1 s
  at ss_cold and ff_hot, at an input CM of 0.27 V.
- **Start-up of the outputs.** The row startup reads 5.3 ms at tt and 36.5 ms at ff_hot, against 50 ms (`signoff run
  signoff/slabdcm.toml`, 2026-12-25, extracted core, with GM2, bias and test-mode schematics); with the
  pseudo-resistor servo it was 6.3 ms at worst. At ff_hot the output CM comes up 15 mV low and follows VCR, through
  VG1 and GM1's currents, while the servo acquires its level in the window. The row holds with 13.5 ms to spare.

## Input common mode

The bench sets the input CM. The channel is designed for 0.27 V and accepts 0.22 to 0.32 V. Function, the CM
compensation, the TM_OPEN rise and CMRR were run at both ends (`make crossings`, below). The servo makes the CM
loop's split independent of the input CM, so the range is now set by headroom.

## Failures met on the way

- **Width effect in the CM-amplifier gain device and the current boost.** One 1.26/20 nfet sat 26 mV below three
  0.42/20 units at the same current, and one 12/8 pfet_01v8_lvt gave 4.8 nA where three TU give 6 nA. Both moved
  the split on VE. Fix: both written out as units.
- **Gain 1.8 dB low.** The output node's own conductance (load DIBL, pair output conductance) is a large part of
  GM2's transconductance. Fix: GM1 tails of six TU against GM2 tails of twelve TU.
- **Output CM 120 mV low at 70 C.** GM2's reference wells on VOCM injected 0.6 nA of forward junction current into
  the load diode. Fix: the VOCR diode.
- **Kit junction parameters.** The pfet_01v8 model uses permod = 1, so ps and pd include the gate edges. A ps at or
  below W gives no sidewall junction at all. Every device enters its ps and pd with the gate edges. The
  pfet_01v8 models also bin by total width (wmax about 1010 um), so no instance is wider than 800 um.
- **Junctions load VC when hot (R4).** With L = 0.35 um units and an input CM of 0.22 V, the forward junctions of
  the control pair loaded VC with about 18 nS at ff_hot. Fix: PU at L = 0.21 um, which carries its current at a
  lower well forward bias, the source columns between gates, and the input CM at 0.27 V.
- **Gate servos railed (R7).** At L = 0.35 um, VG1 was 26 mV at ss_cold with the sense device in triode. Fix: the
  shorter PU. VG1 is now 0.116 V at ss_cold and 0 C, the sense device is saturated and every stacked device has
  at least 15.9 mV of saturation margin (op bench).
- **Model bin edge.** A trial at L = 0.25 um sits on the boundary between two bins of the pfet_01v8 models, so the
  device takes either bin's parameters. We set 0.21 um, inside one bin.
- **Replica wells on the inputs.** Putting the GM1 servo replica's wells on INP and INN makes VG1 follow the input
  CM. The pair is then compensated at its gate, and VC moved by +0.61 of the input CM at tt instead of -1.
  Reverted to VCQ.
- **Output-node budget.** Three attempts, listed under open items, left the parasitic conductance at 31 to 46 %
  of G2.
- **Noise groups.** After GM1, the extractor and the CM amplifier became one cell, the noise bench's per-block
  groups still named the old instances, and the core's share went unreported. The groups are now the core, GM2
  and the bias block.
- **Extracted run time.** Magic extracts each PU as ten finger devices (362 devices in the core), and the
  extracted channel runs about five times slower than the schematic. CI keeps ten samples a corner for the
  locked cmrr row and thirty for cmrr_30.
- **Datasheet table and corner rows.** `signoff sim --corner` also runs a row that names its corners (such as
  function_typical) at the others, so the first table of min, typ and max mixed those values in, and a run at
  ss_cold alone stopped it. Fix: `tools/datasheet.py table` keeps each row to the corners that it names and
  prints "not run at tt" where it has none.
- **Rows dropped from values.csv.** When two of the nine wells runs found no edge, the sign-off run's values.csv
  left out cm_loop_bandwidth altogether. The datasheet takes that row's figures from the seven wells logs.
- **Source label.** signoff writes "schematic" in every values.csv line of the channel's runs while any cell of a
  bench is undrawn, and its report names those cells (GM2, bias, test mode). That is right: such a figure is
  extracted core with the other blocks as schematics. `tools/datasheet.py` reads the run's
  `netlists/slabdcm_core.spice` to tell it from a run with `--schematic`.
- **Model GM1 fitted with its outputs held.** GM1's transfer taken with OUTP and OUTN held at their quiescent
  levels fitted a tanh to within 3e-5 of its amplitude (n1 1.354, i1 12.1 nA at tt), yet the model gave 0.0980 %
  THD against the transistors' 0.0783 % (25.1 %, all third order). The DC transfers showed the same gap (cubic
  terms of -8.15 and -6.37 per V²), and the output node's own current was less compressive than the model's, so
  the gap lay in GM1 with its outputs moving. Fix: GM1 is fitted with its outputs driven at the channel's gain,
  less the output node's current (7.4 % at tt).
- **Slope-factor bound.** A single bound of 1.2 to 2.0 rejected GM2's fit (n2 1.14), because the
  pfet_01v8_lvt unit's gmb/gm is about half the pair unit's. Fix: a bound per block.
- **OSDI loading.** ngspice 45 does not know `pre_osdi` in `.spiceinit`. The model bench writes `osdi` there.
- **Transient sweep in one deck.** With `destroy all` after each of twelve transients in one control block,
  ngspice 45 wrote only the first ten. Without it all of them run.
- **ATP followers clip at ss_cold.** The pfet followers of the test-mode block lift VC and the output CM by
  their VSG, which spans 0.31 V over the corners (0.33 V at ss_cold, 0.02 V at ff_hot). At ss_cold (0.60 V, 0 C)
  VC was 0.38 to 0.40 V, so ATP1 read 598.7 mV and ATP2 585.3 mV with the follower bias in triode. No follower
  size fits that spread under 0.60 V. Fix: the followers and their bias sources run from the TM_OBS pin (1.62 to
  1.98 V), so they keep 1 V of room. ATP1 then sits up to 0.72 V at ss_cold, above VDD, and the TM_OBS driver
  sources about 20 nA. The row obs_follower_gain holds both followers' 50 Hz gain at 0.8 or more.
- **Output-CM gain rise as a tester screen.** The rise at ATP2 was 28.3 dB at tt, but -8.1 dB at ss_cold,
  4.4 dB at ff_hot and down to 1.4 dB in the tt mismatch samples, because the gain with TM_OPEN low followed the
  CM loop's split (R5) and mismatch. With the control-well servo the rise is at least 13.2 dB in 30 samples at
  each corner (row test_open_gain_corners, extracted).
- **A servo that latched.** The first integrator had its capacitor on the amplifier's non-inverting input, and
  the operating point found VC and VCR both at the supply. Fix: the summing node on the inverting input, checked
  by the sign of the loop (VC up must pull VCR down).
- **No room for a tail.** An nfet_01v8_lvt input pair with a 0.1 nA tail left its source 0.06 V above VSS at
  ss_cold with the input CM at 0.22 V, and at ff_hot the pfet_01v8_lvt loads passed their bias current at VSG = 0,
  which left 57 mV of offset. A pfet input pair ran out of room at the other end. Fix: nfet_01v8 inputs with
  their sources on VSS, whose current rises and falls with the corner like the loads' leakage, and loads long
  enough (16/20) to stay in control.
- **Ratio 0.9 at 50 Hz.** With the split exactly equal, VC moved by only 0.88 to 0.94 of the input CM, the fast
  loop's L/(1 + L). Fix: 13 against 10 input fingers, so the servo sets I_e/I_f near 1.08. A stacked gain device
  (two 0.84/20 in series) raised L by a third, but it would have changed the drawn core, and the ratio alone put
  every corner within 0.035 of -1.
- **Switches in parallel with the pseudo-resistors.** The first fast-settling switches were 2/1 um, and their
  drain junctions cut the resistance at 70 C so far that the servo crossed over at 0.5 Hz and the real part at
  2 Hz fell to -0.92 at ff_hot. With 0.42/0.5 um switches, three junction sections and 20 pF capacitors the
  crossings run still found mismatch samples at ff_hot and an input CM of 0.32 V down to -0.68, because the
  short switches' channels leak when off at ff_hot, by an amount that their VT mismatch (24 mV sigma) scales.
  Fix: 0.42/2 um switches (-0.97 to -1.04 in 30 samples there), with the SET capacitor tripled so that the
  weaker switches still settle XP at ss_cold.
- **Stuck after power-up.** Without the switches, VC stayed 150 mV below the input CM for seconds after power-up,
  because the pseudo-resistors charge XP only through a junction's forward current. With the switches but XP's
  capacitor on VSS, ss_cold still ended 140 mV off, the switches being too weak to charge 20 pF from zero in the
  window. Fix: XP's capacitor on VCQ, so XP starts within the corner spread of VCQ, 50 mV of the input CM.
- **THD runs of 25 minutes.** With the extracted core and the servo's pseudo-resistor nodes, the thd bench's
  voltage tolerance of 1 nV made ngspice take about 30 Newton iterations a time point at 4 us steps: 25 minutes
  for one run at 50 mVpp and 42 minutes at 20 mVpp, against 11 s on the schematic. Fix: vntol = 10 nV, which
  moved the schematic THD by less than 0.02 % of itself at 20, 50 and 80 mVpp and the extracted THD at the three
  corners by less than 0.1 %, and brought six extracted runs down to 3 minutes together.
- **A model bench of ten minutes.** The model bench's own transistor THD deck kept the 1 nV tolerance, so the
  model runs at tt and ss_cold took 9 to 10 minutes each and the last of them ended the CI run at 31.7 minutes.
  Fix: the same 10 nV as the thd bench. The model run at tt then took 2.5 minutes, and model_thd moved from 9.30
  to 9.26 % (`signoff sim signoff/slabdcm.toml model --corner tt`).
- **A cmrr run of eleven minutes.** Without mismatch, the cmrr bench's differential run took 10 minutes at tt (33 s
  with a mismatch sample), again at the 1 nV voltage tolerance with the servo's pseudo-resistor nodes. The model
  bench, which runs it without mismatch, took 13 minutes. Fix: vntol = 10 nV, as in the thd bench. The nominal run
  then took 41 s, its CMRR moved from 85.20 to 85.27 dB, and the ten mismatch samples at tt moved by 0.044 dB at
  most (68.606 to 68.602 dB at the worst), against CI's run (`signoff sim signoff/slabdcm.toml cmrr --corner tt
  --samples 10`).
- **Tester windows that could not fail.** Each tester limit was the union of the three corners at their own
  supply, temperature and pin level, widened by a guard band, so most windows accepted a dead boost or an open
  follower. Fix: one insertion (0.65 V, 27 C, pins at 1.8 V), limits from 100 samples at each process corner
  tightened by the tester's accuracy, and screens of gain, roll-off, CMRR, the ATP1 loop and ATP1 - ATP2
  (`doc/tester.md`).
- **Floating test pins.** Nothing held TM_OPEN or TM_OBS low, so a floating pin could open the CM loop in the
  field. Fix: eight nfet_01v8 0.42/15 in series from each pin to VSS with their gates on VDD, which draw nothing
  from VDD and 3.7 to 7.7 nA from a pin at 1.8 V. The kit's ss bin of nfet_01v8 at 0.42/20 fails its parameter
  check (Pclm < 0), so the units are 15 um long.
- **A CM tone at the edge of the loop's range.** With a 50 mV CM tone in the test modes, ATP1's gain read -1.098
  instead of -0.967 and the output-CM gain rise read 19 dB instead of 26 dB at tt. The tester uses 20 mV there.
- **A tone that started inside its window.** A 10 Hz tester tone that started inside the fit window put 13 uV on
  every multiple of 10 Hz and read CMRR as 64 to 71 dB instead of 85 dB. Fix: the tone's start lies 10 ms before
  the window opens.
- **Power against IREF.** Every bias current is mirrored from IREF, so with IREF 20 % high the power at tt is
  92.9 nW against the 85 nW of the specification (datasheet run iref). The limit holds for an IREF up to about 9 %
  above 5 nA, which the datasheet states.
- **A psrr run without mismatch.** Like the cmrr bench before its fix, the psrr bench's first transient without
  mismatch ran for over 8 minutes at tt and was stopped; a mismatch sample takes about 40 s. PSRR is given over
  mismatch samples only, because the nominal circuit is symmetric.
- **A capacitor that held SET high.** A MOS capacitor from SET to VDD coupled SET up with the VDD ramp, so the
  window never opened. Fix: an accumulation capacitor to VSS (a pfet_01v8_lvt with its well on VSS).
- **Extractor beside the pair.** With the six A and six B each beside one unit of the other input, a and b side
  by side leave the INP and INN sets 1.17 um apart, over the 1 um aimed at. The layout puts one unit between them,
  which moves A and B 1.37 um either side of the middle (`layout/README.md`).

- **Servo speed from gmin (S1).** The first servo's pseudo-resistors set its crossover: 0.0217 Hz at ss_cold and
  0 C at the default gmin, 0.000224 Hz at gmin 1e-14 S. Fix: the Gm-C integrator above, whose crossover is a
  ratio of designed quantities.
- **pA sources of the wrong kind.** A first rebuild fed X and Q from pfet_01v8 sources 4 um wide. At 70 C their
  drain junctions leaked about 0.24 pA into each node and the default gmin added 0.5 pA, more than the sinks took,
  so the loop holding Q railed. Nfet followers as sources fixed that, but a follower's current rests on its source
  voltage, so the 3 mV by which the hold amplifier missed X = Q (its mirror's drains at different levels) moved
  VC - VCM by 6 mV between the default gmin and 1e-14 S. A two-stage hold amplifier removed that offset but left
  the channel without an operating point (gmin and source stepping both failed). Fix: the signal enters X and Q
  through pfet dividers, whose drains set the current, and Q is the diode of X's sink.
- **A divider of gmin's.** 42 pfet_01v8_lvt units in series at 0.5 pA put about 2 pA of gmin current into their
  inner nodes, which raised the divider's current and gm: the crossover at the default gmin was 1.5 to 2 times
  the one at 1e-14 S. Fix: 21 units of 0.84 um at 2 pA, with the tail at 21 pA and C_X at 140 pF; the ratio is now
  1.07 to 1.18.
- **Finger width.** VC side and CM side of the servo's pair with fingers of 7 and 4.55 um differed by 8 mV of VT,
  which ate the designed 9 mV. Fix: 1.4 um fingers on both sides, 20 against 26, later replaced by few wide
  fingers (next item), where 7 against 9.1 um needs 0.5 to 1.1 mV more VGS on the VC side over the corners
  (single devices swept at 0.33 pA/um, 2026-12-26).
- **The servo's speed on gmin once extracted.** With the bias block extracted, servo_gmin_ratio read 1.36 to 1.46
  against 1.25 at tt. Extraction makes each finger a device with junctions of its own, and ngspice puts gmin on
  each: the tail node ST carried 48 finger sources at about 0.2 V, so gmin drew about 9 pA beside the 21 pA tail.
  Cancelling gmin on ST alone in a copy of the extracted deck brought the ratio from 1.437 to 1.025 at tt and 27 C,
  while balancing PA and PB (26 fingers a side) changed nothing. Fix: the pair as four fingers of 7 um against two
  and two of 9.1 um, so ST carries 10 junctions; the ratio now reads 1.089 to 1.183 extracted, and power_cycle,
  which had missed at -3.33 mV, reads -0.28 to +0.25 mV.
- **A stack out of saturation.** A tail of 20 NU in series at 50 pA left its drain unit at 0.10 V against 4 U_T.
  Fix: a single device on the low-density line VN.
- **X held at Q.** With X held at Q instead of a quiet level, the signal on Q entered VCR in proportion, and the
  real part of VC/VCM fell to -0.27. Fix: a quiet hold level VH.
- **VH that moved with the window.** VH built from two more dividers off the loads followed Q's density through
  the window, and since VCR follows its hold level one to one, VC - VCM swung to -110 mV as the window closed.
  Fix: VH is one TU into a diode of Q's density, fixed through the window.
- **VH off Q's density.** A VH diode of 16/2 sat 40 mV above Q, and the DC point moved 2.5 mV with gmin; the power
  cycle read -2.4 mV at ff_hot at the default gmin. Fix: a 100/20 diode, within a few tens of mV of Q, still
  4 U_T above VSS at ff_hot and 70 C (saturation margin 3.4 mV).
- **A window too long.** With 20 pF on SET the window lasted about a second and its own level (Q far above X under
  the window's tail) was still decaying 1 s after a dropout, -1.98 mV at ff_hot at the default gmin. Fix: 10 pF,
  half a second; -1.44 mV.

- **GM1's outputs held at their mean.** The model's GM1 deck held both outputs at their mean, and
  model_cmrr_mismatch_error read -1.84 to +5.92 dB (sample 9 +5.92, sample 1 +4.35). In a mismatch sample the
  outputs sit apart (6.1 mV in sample 9), and the input CM's current into the outputs changes with their level.
  Fix: each output held at its own level; sample 9's differential current moved from -2.94 - j0.77 pS to
  -1.29 + j0.79 pS, and the output node's impedance times these currents gave the free output to four digits.
- **GM1's DC sweeps.** They need gmin stepping at every point: 108 s at tt, and 195 s with itl2 raised to 300.
  Fix: a mismatch sample skips the sweeps and takes GM1's 50 Hz transconductance, which lies within 0.24 %
  (nominal) and 0.33 % (sample 9) of the DC fit's.
- **GM2's deck draws its own mismatch.** It instantiates GM2 and the bias block alone, so ngspice gives its devices
  other draws than the channel's (a GM2 tail device's VT is 0.4463 V in the channel and 0.4456 V in the GM2 deck).
  Fix: a sample takes GM2's shape (n2, i2, vos2) from the corner's card.
- **Decks run by hand.** Without the run folder's `.spiceinit` (`ngbehavior=hsa`) a deck run by hand found another
  operating point under mismatch: sample 9's outputs at 0.270/0.272 V instead of 0.251/0.245 V. The model bench runs
  its decks inside signoff's run folder, which holds that file; a deck run by hand needs a copy of it.

- **Sweeps with samples off their card's temperature.** `make sweeps` ran the model bench at tt, 0 and 70 C with
  the mismatch row's ten samples, and every sample stopped: a sample takes GM2's shape from the 27 C card, and the
  bench refuses a card fitted at another temperature. Fix: the temperature sweep runs with `--samples 0`.

- **A production test that assumed a settled part.** The tester bench started from a settled operating point;
  from a 100 us VDD ramp the same sequence read tester CMRR 62.6 dB and a CM gain to ATP1 of -0.909 at tt
  (design review, T4). Fix: the bench powers the part up from a discharged state (ngspice's optran) and waits 2 s
  before each insertion; at 0.5 s the in-phase gain to ATP1 still read -1.14 at tt and -1.86 at ss.
- **A wait stepped too coarsely.** With wait steps of at most 2 ms, tt mismatch sample 50 left VC 94 mV below the
  input CM at the second insertion (ATP1 rise -53 mV). With 1, 0.5 or 0.2 ms steps, or a plain transient from a
  100 us ramp, VC ended within 0.001 mV of the same level. The servo's acquisition in the window is a large-signal
  swing (VC about +-280 mV for about 0.3 s in that sample), which a 2 ms step follows wrongly. Fix: 0.5 ms steps in
  the tester's wait. The powercycle bench steps at 2 ms; run with 0.5 ms steps (scratch copy of the deck,
  schematic, 2026-12-26) it read -1.066, -0.842 and -1.437 mV at the default gmin and +0.713, +0.532 and -0.760 mV
  at 1e-14 S at tt, ss_cold and ff_hot, within 0.01 mV of the bench's figures, so the bench keeps 2 ms.
- **Outputs read through pads.** The tester read OUTP and OUTN through 1 pF, but the outputs have no pad; with
  50 pF each, as a probe pad and tester channel add, a nominal tt part failed the roll-off limit (-5.91 dB against
  -4.85 dB). Fix: the outputs are read at probe pads of 50 pF, which the bench carries, and the limits are taken
  with them (the edge moves from 154 to 87 Hz at tt).
- **A dead servo hidden at the nominal input CM.** With VCR tied to VCQ every tester figure passed at tt at 0.27 V,
  because VCQ is near 0.27 V there. Fix: a second insertion at 0.32 V with TM_OBS alone, whose ATP1 rise and
  in-phase CM gain reject it at every corner.
- **Limits added linearly.** Process and mismatch were added at 4.5 sigma each. Fix: root-sum-square; the ATP1
  rise between the insertions spreads by only 0.07 mV against the tester's 3 mV, so its limit is widened by the
  accuracy instead of tightened, which the limit tool allows only for figures that the specification does not
  bound.
- **The core's configuration without the n-well diode.** The servo of 3f7c1ee put the kit's n-well diode on VCR
  (bias block), which the combined model library leaves out; the channel's configuration includes the wrapper
  `netlist/kit_ps2nw.spice`, the core's did not, and every run of core_cmrr stopped at an unknown subcircuit in
  the clean-clone CI run. Fix: the core's configuration includes the same file; core_cmrr then read 68.55 to
  87.47 dB over its ten samples at tt (`signoff sim signoff/slabdcm_core.toml core --corner tt`, extracted core).
- **CI over 30 minutes.** The same CI run took 1930 s; the faults took 775 s, which was the model_gm2_halves fault
  running the whole model fit (about 250 s a corner) at three corners in turn. Fix: the row reads a bench of its own,
  `modelgm2`, which runs GM2's sweeps alone (38 s for the three corners, three at once). The next clean-clone run
  still took 1807 s (spec 1295 s, faults 409 s), because the cmrr and testmode benches, which run 30 mismatch
  samples at each corner for the rows cmrr_30 and test_open_gain_corners, held two thirds of the spec's CPU time.
  Fix: the cmrr bench's largest step went from 50 to 100 us, which moved CMRR by at most 0.07 dB over the ten
  samples at each corner, and the testmode bench's four transients from 200 to 120 ms, which moved the TM_OPEN
  rise by at most 0.08 dB at tt and ff_hot and 0.42 dB at ss_cold, where it reads 20 dB or more and still drifts
  with the servo (`signoff sim` on copies of both decks against the CI run's own cases, extracted core).
- **Drawing the other blocks.** Met while GM2, the bias block, the filter capacitors and the test-mode block were
  drawn (each block's own `signoff run signoff/slabdcm_<block>.toml -j 2`, 2026-12-26):
  - The C_D array's OUTP-to-VSS over OUTN-to-VSS capacitance read 1.033 with the OUTP spine beside the VSS spine,
    and 0.986 with the bottom channel's met3 bus facing the dummy row while the top one faced nothing. Fix: spines
    VSS, OUTP, OUTN, VSS, and the channels mirrored about the middle (0.9974).
  - Magic counts met4 over met3 as wiring right across a MIM, which put the extracted C_D 5.7 % above 28.8 pF.
    Fix: an unstacked unit's met4 top plate is a 1.2 um ring over its capm. The stacked C_X keeps full plates and
    extracts about 4 % high, which the servo's crossover includes.
  - In the test-mode block OUTP had 3.5 fF more to VSS than OUTN, because its gate track sat next to a VSS track.
    Fix: F2 tracks on both sides (18.80 and 18.82 fF).
  - In the bias block the via1 at the top of each gate riser had 55 nm of met1 on two edges (via.5a, 34 in the
    KLayout deck and 136 in Magic), the MIM landings were off grid, and a row of tied diodes alone crashed the row
    builder. Fixes: risers 160 nm past the via, landings snapped, the builder fixed. The servo's INP and INN read
    104.0 against 94.8 fF until a VC shield track and VC spines on both sides brought them to 104.3 and 106.3 fF.
  - The kit's n-well diode on VCR has no device in Magic's extraction, so it moved from the bias block into
    `slabdcm_filter`, on a new VCR port of the bias block, and models the drawn replica wells there.
  - The op bench read GM2's bulk transconductance from its devices by name, which extraction renumbers. Fix: a
    copy of GM2 on the channel's bias, driven on its VOCR; on the schematic it reads 44.62 against 44.82 nS from
    the device probe at tt and 27 C.
- **CMRR below 55 dB hot at the bottom of the input CM range (not fixed).** With ss models at 70 C and an input
  CM of 0.22 V the worst of 60 samples reads 53.3 dB at 0.70 V and 53.7 dB at 0.60 V, four of 60 below 55 dB at
  each supply (row cmrr_low_cm_hot, extracted channel), and VC/VCM -0.881. VE stands 0.19 V above the wells
  there, and the pairs' forward junctions (0.72 nS a PU) load VC, which takes the CM loop gain down to 3.2, and
  make each pair's own CM current large, which its mismatch turns into a differential current that no
  compensation of VC cancels. A 1 mV source in series with the gates of one group at a time (an AC deck on the
  cmrr bench's fixture, not committed, schematic with the gain device of attempt 1 below, no mismatch) gives a
  CMRR at 50 Hz of 58.6 dB for the input pair's A units against its B units, 65.1 dB for the control pair,
  61.5 dB for the loads and 74 to 75 dB for GM2's devices. Scaled by each group's sigma of VT (0.37 mV between
  A and B) the input pair's term is 67 dB, the control pair's 74 dB and every other 79 dB or more. The input
  pair's term is 69.8 dB at tt and 68.0, 64.7 and 58.6 dB at 70 C for an input CM of 0.32, 0.27 and 0.22 V, so
  the fix must take the pairs' junctions off the forward bias when hot. Three attempts (doc/attempts), none kept:
  (1) the gain device and the GM1 gate servo's sense device as nfet_01v8 0.84/2, whose VGS is an SU's at ss and
  0 C and 37 mV lower at 70 C, raised the samples' median by 3 dB and VC/VCM to -0.935, but read 52.5 dB at
  worst and, 19 mV lower at ff and 70 C, took the passband gain at ff_hot and 0.32 V to -1.51 dB and the TM_OPEN
  rise at ff_hot and 0.22 V to 9.98 dB (`make crossings`); (2) the same with a CM amplifier of 18 nA met the row
  at 57.1 dB, but moves the TM_OPEN current drop to 22.3 nA, outside its tester limit; (3) a gain device twice as
  wide read 54.1 dB and left VG1 at 0.092 V at ss_cold. VE is held from both sides: at 0 C VG1 and the tails
  need it where it is, and when hot the pairs' drain headroom and, at ff, the passband gain. The row stays open
  (signoff/pending).

## Crossings

`make crossings JOBS=8` (2026-12-26, 03:17 to 03:30 UTC, on the servo of e1fbc46, extracted core, with GM2, bias
and test-mode schematics) runs the function, op and wells benches at two supply and temperature crossings, and the
function, op, wells, testmode and cmrr benches with ten mismatch samples at both ends of the input CM range at the
three corners. The compensation column spans the wells bench at 0, 27 and 70 C and its 30 mismatch samples:

| Case | Passband gain | Real part of VC/VCM at 2 Hz | The same, gmin 1e-14 S, 0/27/70 C | TM_OPEN rise, worst of 10 | CMRR, worst of 10 |
|---|---|---|---|---|---|
| ss_cold at 0.70 V | +0.39 dB | -1.071 to -0.980 | -1.014 to -0.984 | not run | not run |
| ff_hot at 0.60 V | -0.92 dB | -1.054 to -0.945 | -0.999 to -0.994 | not run | not run |
| input CM 0.22 V, tt / ss_cold / ff_hot | +0.34 / +0.81 / -0.55 dB | -1.066 to **-0.896** (ss_cold, 70 C) | -1.014 to **-0.887** (ss_cold, 70 C) | 21.4 / 17.6 / 10.7 dB | 68.0 / 73.8 / 62.8 dB |
| input CM 0.32 V, tt / ss_cold / ff_hot | -0.58 / -0.18 / -1.26 dB | -1.057 to -0.956 | -1.013 to -0.990 | 19.1 / 24.5 / 17.0 dB | 68.8 / 74.0 / 67.9 dB |

At an input CM of 0.22 V, ss_cold and 70 C the compensation misses the architecture's bound of 0.1: the real
part of VC/VCM is -0.896 at the default gmin and -0.887 at gmin 1e-14 S (rows vc_cm_gain and vc_cm_gain_gmin at
that crossing). With the pseudo-resistor servo the same case read -0.901. There the control pair's forward well
junctions lower the fast loop's gain most, and the servo's fixed offset, n U_T ln(26/20), no longer makes up for
L/(1 + L). It is listed in `signoff/pending` (vc_cm_crossing); no attempt has been made on this servo yet. Every
other specification and project row of these benches is met at every crossing, except output_node_budget (35 to
46 %, open) and function_typical, a tt row that `--corner` brings to the other corners. The TM_OPEN rise is 10.7 dB
at ff_hot and 0.22 V, near its 10 dB. The saturation margin is at least 2.4 mV (ff_hot at 0.60 V, 70 C) and the
gate servos stay at least 0.110 V from the rails in every case. The function bench's mismatch samples, which no
row judges, reach -1.55 dB of passband gain at ff_hot and 0.32 V. `make crossings` exits non-zero while a project
row is missed, and so it does now.

`make crossings JOBS=6` was run again on the extracted channel (main at d8957e5, 2026-12-26, every block
extracted). At an input CM of 0.22 V the compensation now reads -0.881 at ss_cold and 70 C (-0.890 at gmin
1e-14 S), and ff_hot mismatch sample 8 reads -0.890, against -0.9; CMRR there is 61.9 dB at worst (ff_hot). At
0.32 V and at both supply crossings every row of these benches is met, with the compensation within -1.075 to
-0.924, CMRR at least 67.6 dB, the TM_OPEN rise at least 11.5 dB (0.22 V, ff_hot) and the saturation margin at
least 2.3 mV (ff_hot at 0.60 V, 70 C).

## Mismatch

The cmrr and wells parts of `make mismatch`, run as its own `signoff sim` commands (2026-12-26, 02:39 to 03:10
UTC, five ngspice jobs, on the servo of e1fbc46, extracted core, with GM2, bias and test-mode schematics), give
100 fixed-seed samples at each corner of the cmrr bench and of the wells bench at the corner's own temperature;
its tester part is `make mismatch-tester` (Production test, section Limits). signoff's default seed makes the
first ten and thirty samples the sign-off run's:

| Corner | CMRR worst | mean | sigma | under 65 dB | under 70 dB | Real part of VC/VCM at 2 Hz | sigma | The same, gmin 1e-14 S |
|---|---|---|---|---|---|---|---|---|
| tt | 64.5 dB | 78.0 dB | 6.8 dB | 2 | 13 | -1.096 to -0.944 | 0.027 | -1.088 to -0.950 |
| ss_cold | 68.5 dB | 81.4 dB | 5.5 dB | 0 | 1 | -1.097 to -0.936 | 0.028 | -1.094 to -0.944 |
| ff_hot | 61.8 dB | 77.0 dB | 8.2 dB | 4 | 24 | -1.079 to -0.921 | 0.031 | -1.084 to -0.936 |

Every CMRR sample meets the specification's 55 dB, and every sample of the compensation lies within -1.1 to -0.9,
the worst 0.003 inside at ss_cold. The Gm-C servo spreads the compensation more than the pseudo-resistor servo did
(sigma 0.017 to 0.021 in the same run on 2026-12-25). The cause was not separated in a run; the servo pair's
offset moves VC - VCM directly, and the ratio by about 1.7 % per mV. The worst CMRR moved by at most 0.2 dB from
that run (64.3, 68.7 and 61.6 dB). Before that servo and
the redraw the same run gave CMRR worst of 67.8, 58.2 and 58.0 dB. The redrawn core orders
its devices differently, so the samples are new draws, and the change of 10.5 dB at ss_cold and 3.6 dB at ff_hot
is not all the servo's. The CMRR spread still comes from each tail's CM current split by its own pair's
mismatch, which the compensation does not cancel. The aim of 70 dB at the worst of ten samples at every corner is
met at ss_cold only (signoff run: 68.6 dB at tt, 73.9 dB at ss_cold, 66.6 dB at ff_hot). The sigma is a plain
standard deviation of the dB values.

## Model

`model/slabdcm.va` (module slabdcm_channel) holds GM1's tanh transfer with the bulk-driven argument
(n1 - 1)/n1 · vid/(2 U_T), the input CM to differential current in phase (gcm) and in quadrature (ccm), the
admittance of the input wells (gin, acting above fwell = 0.1 Hz only, and cin from each input to ground; gix and
cix between the inputs), GM2 as two half-pair tanh terms of V(out) - VOCR, the output conductance gpar beside GM2,
the filter and load capacitances, and white and flicker input noise. Its small-signal figures read like the
equations: the passband gain is i1·a1/(i2·a2/2 + gpar) with a = (n - 1)/(2 n U_T), the -3 dB edge is that
conductance over 2π(co + 2 cd + the load), and the input noise density squared is svw + kvf/f
(`tests/test_model.py` checks all three on the compiled model).

The wells' real part is the source junctions' DC conductance (172 pS at 1 mHz, 150 pS at 50 Hz at tt). The model
applies it above 0.1 Hz only, through an internal low-passed copy of each input, so it carries no DC current and
cannot set an input's level; an earlier form took gin to an internal 0.27 V and so biased a floating input. The
transistors' wells push about 6.1 pA out of each input at 0.27 V, and a floating INP (1e15 ohm lead, gmin 1e-15 S)
settles at 0.308 V while INN stays at 0.270 V; the model leaves that DC current out.

The command bench `model` (`measure/model.py`) runs plain decks in `bench/`. `model_channel.sp` shorts the
electrodes, so the wells are driven directly, and gives the operating point, the input noise, the input wells'
currents at 50 Hz and the output node's admittance. `model_gm1.sp` gives GM1's transfer with each output held at
its own level, less the output node's own current, and gcm, ccm and GM1's transconductance at 50 Hz.
`model_gm2.sp` sweeps each GM2 half-pair in turn from the bias block and reads the tail current from GM2's own
supply. i2 is that tail, and only n2 and vos2 are fitted, half by half; the two halves' transconductances at their
own output levels must agree within 5 % (row model_gm2_halves). That row reads the bench `modelgm2`, which is
the same command with `--gm2`: the channel deck for the output levels, then the GM2 sweeps and fits alone (about
25 s a corner against the whole fit's 250 s), so that the fault on it does not run the whole fit at three corners
in turn. `channel_parameters` turns these figures into the model card. The same command then runs the function, bandwidth, cmrr, noise and thd benches themselves on the
corner's netlist, and the model decks (`model_ac.sp`, `model_cmrr.sp`, `model_thd.sp`, `model_noise.sp`) through
the same electrodes and loads (`bench/network.sp`). The model's gain is compared with its sign, so a model whose
GM1 is reversed fails.

A mismatch sample's case (`SIGNOFF_SEED` set) fits only the small-signal model: GM1's gcm, ccm and 50 Hz
transconductance with the outputs held at the sample's own levels, the wells and the output node from the channel
deck, and n1, i2, n2 and vos2 from the corner's committed card. gpar is the sample's measured output conductance
less GM2's share, so the small-signal model stays the sample's own. It then runs the cmrr bench and
`model_cmrr.sp`: about 35 s against about 270 s for the nominal case at tt. The samples are the cmrr row's own
(same seeds, same CMRR to six digits). The GM2 deck is not run for a sample, because it instantiates GM2 and the
bias block alone and so draws other mismatch than the channel.

**Cards.** `make cards` runs the model bench at the three corners and writes `model/cards/slabdcm_<corner>.spice`
with `tools/model_cards.py`; each card says it is generated and by what, and records its figures.
`tests/test_cards.py` loads each card into the compiled model and checks the gain at 10 Hz and -3 dB edge that it
records. The card test checks each card against the model, not against the transistors; rerun `make cards` after
a design or model change.

`make cards JOBS=3` on 2026-12-25 (run `build/cards`, 278 s), extracted core, with GM2, bias and test-mode
schematics, for every transistor figure and every fit:

| | tt | ss_cold | ff_hot | limit (tt) |
|---|---|---|---|---|
| i1 (nA) / n1 | 14.01 / 1.292 | 12.64 / 1.296 | 14.56 / 1.319 | |
| i2, measured tail (nA) / n2 | 24.24 / 1.259 | 21.87 / 1.251 | 26.87 / 1.275 | |
| GM2 fit residual, each half (% of i2/2) | 0.36 | 0.33 | 0.44 | |
| gpar (nS, % of GM2's fitted conductance) | 13.9 (28.9) | 12.7 (27.3) | 16.6 (33.9) | |
| input wells, CM: gin (pS) / cin (pF) | 152 / 4.41 | 131 / 4.54 | 541 / 4.26 | |
| model_gain_error (dB) | -0.012 | -0.013 | +0.012 | -0.3 to 0.3 |
| model_f3db_error (%) | -0.03 | -0.03 | -0.04 | -5 to 5 |
| CMRR without mismatch, model / transistors (dB) | 84.90 / 84.86 | 84.66 / 84.49 | 84.58 / 84.72 | |
| model_cmrr_error (dB) | +0.04 | +0.17 | -0.14 | -3 to 3 |
| model_gm2_halves (%) | 0.0000 | 0.0000 | 0.0000 | at most 5 |
| THD at 50 mVpp, model / transistors (%) | 0.0692 / 0.0784 | 0.0819 / 0.0916 | 0.0644 / 0.0701 | |
| model_thd (thd_error_pct) | 11.7 | 10.6 | 8.2 | at most 25 |
| 1 % THD amplitude, model (mVpp) | 193.6 | 178.2 | 200.5 | |
| Noise 0.5 to 150 Hz, model / transistors (uVrms) | 42.93 / 42.99 | 40.30 / 40.35 | 47.09 / 47.16 | |
| model_noise_error (%) | -0.13 | -0.13 | -0.15 | -10 to 10 |

Without mismatch the input pair converts almost no input CM itself (gcm near 0.001 pS), so the model's CMRR there
is the electrodes' imbalance working on the wells' CM admittance, as in the transistors, and model_cmrr_error
cannot see gcm: with gcm and ccm deleted it still read -0.048 dB (design review, M6). Taking i2 from the tail
instead of fitting it (38.7 nA before, against the 24 nA that the tail carries) moved model_thd at tt from 9.3 to
13.5 %. The model's THD reads 8 to 12 % below the transistors' at every corner.

**model_cmrr_mismatch_error.** `signoff sim signoff/slabdcm.toml model --corner tt --samples 10 -j 3` on
2026-12-25 (run `build/modelmm`), the ten samples of the cmrr row (the same seeds; the transistor column equals the
row's run to six digits), extracted core, with GM2, bias and test-mode schematics. The error is -0.47 to +0.56 dB,
against +-3 dB. The two lowest samples, 68.6 and 69.0 dB, are those where GM1's own CM conversion gcm (about -23 pS)
sets CMRR; no sample of the ten sits at 65 dB, and more samples would cost CI time.

| Sample | Transistors (dB) | Model (dB) | Error (dB) |
|---|---|---|---|
| 1 | 85.11 | 85.02 | -0.09 |
| 2 | 68.55 | 68.66 | +0.11 |
| 3 | 80.95 | 81.10 | +0.15 |
| 4 | 68.99 | 68.98 | -0.01 |
| 5 | 87.46 | 86.99 | -0.47 |
| 6 | 77.64 | 78.20 | +0.56 |
| 7 | 76.77 | 76.88 | +0.11 |
| 8 | 70.63 | 70.62 | -0.00 |
| 9 | 84.51 | 84.82 | +0.31 |
| 10 | 73.74 | 73.76 | +0.03 |

`make sweeps JOBS=3` on 2026-12-25 (run `build/sweeps`, same netlists) ran the same bench at the three corners with
ten samples each: the error is -0.47 to +0.56 dB at tt (the table above), -0.23 to +0.66 dB at ss_cold and -1.91 to
+2.17 dB at ff_hot, where the largest errors sit at samples of 82.9 and 89.6 dB, in which the wells' term and the
pair's own conversion nearly cancel; at the three lowest ff_hot samples (66.6, 67.2 and 67.5 dB) the error is
+0.02, +0.17 and +0.01 dB. The row is held at tt. At tt, 0 and 70 C (`--samples 0`, because a sample takes GM2's
shape from the 27 C card, which the bench refuses at another temperature) the gain error is -0.019 and +0.030 dB,
the -3 dB error -0.031 and -0.033 %, the CMRR error -0.065 and +0.042 dB, the noise error -0.13 and -0.14 %, and
model_thd 13.3 and 1.7 %.

The model fault `tests/faults/model_gcm_zero.patch` zeroes gcm in the model. On a patched copy (helper run on the
servo of 3f7c1ee, `signoff sim signoff/slabdcm.toml model --corner tt --samples 10 -j 1` after `make -B model`)
model_cmrr_mismatch_error read -2.60 to +18.02 dB, 7 of 10 samples outside, while model_cmrr_error stayed at
-0.042 dB. The model fault `gm2_outn_slip` left eleven of the twelve TU on GM2's OUTN half-pair; on a copy at tt
the two halves fit at 48.3 and 43.8 nS and model_gm2_halves read 9.8 %. It was a schematic edit, and once GM2 was
drawn it could no longer be planted: the channel simulates GM2's extraction, and the GM2 script refuses any
drawing with one OUTN tail unit missing, because the tail centroids then lie 0.556 um or more apart against its
0.5 um (tried on copies of the script at each place). The fault was therefore dropped from the channel's
configuration; `tests/test_layout_gm2.py` shows the script refusing a swapped tail unit, and model_gm2_halves
stays as a row without a planted fault of its own.

## Open items

- **vc_cm_gain and cm_loop_bandwidth (R5).** Closed by the control-well servo (CM compensation, above). The three
  earlier attempts were: the servo replica's wells on the inputs, which compensated the pair at its gate; matched
  sense and gain units with VCQ centred on the input CM at tt, met at tt and 27 C only; and the CM amplifier's
  gain and boost doubled, which raised its loop gain but could not move the split.
- **output_node_budget (R6).** The parasitic conductance on each output is 35 to 46 % of G2 against 10 %. It is
  mostly the pairs' DIBL at L = 0.21 um and the loads' output conductance. It tracks over the corners, so the
  gain stays within -0.88 to +0.30 dB. Attempts: (1) GM2 on pfet_01v8_lvt (junction share taken off the
  outputs); (2) pair units at L = 0.5 um, 23 to 30 %, but VG1 fell to 7 to 74 mV and railed the servo at every
  corner; (3) each load as two LU in series, 31 to 40 %, with the lower device in triode.
- **CMRR aim.** The worst of ten samples misses 70 dB at tt and ff_hot (Mismatch, above). One attempt: the GM1
  tails as 8/16 units (the TU's W/L at twice its length), to halve their output conductance. On the schematic
  (`signoff sim signoff/slabdcm.toml cmrr --corner tt,ss_cold,ff_hot --samples 10 --schematic`, 2026-12-26) the
  worst of ten read 66.6, 68.3 and 64.8 dB against 67.1, 71.4 and 64.1 dB with the 4/8 tails, and the passband
  gain fell by 1.9 to 3.4 dB, because the longer units carry less current from the 4/8 reference. Not kept. The
  run does not separate the tails' conductance from their lower current, so it does not show which term sets
  the spread.
- **Servo when cold.** Closed by the Gm-C servo: its crossover is 0.046 to 0.080 Hz at gmin 1e-14 S at every
  corner and temperature, so it follows a change of the input CM within seconds in silicon as in simulation.
- **Servo offset spread.** The servo's pA units (0.84/20) are small, so the mismatch spread of the compensation
  grew from 1.8 % to 3.1 % of sigma (30 samples at tt, schematic). The row holds, but with less room. The
  sigma of VC - VCM over those samples is 1.85 mV; taking out one group of devices at a time put about 1.05 mV on
  the load strings, 1.03 mV on the dividers, 0.84 mV on the input pair and 0.79 mV on the Q and X stacks. One
  attempt, not kept: the input pair at L = 16 um and the Q and X stacks as twelve 1.68/20 units brought the sigma to
  1.49 mV, but moved X - Q to 24 to 54 mV (the VH diode would have to be matched again) and left the tail 0.124 V
  at ss_cold 0 C, so the committed servo keeps the pair at L = 4 um and six 0.84/20 units.
