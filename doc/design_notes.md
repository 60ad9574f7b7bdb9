# Design notes

The channel is a fully differential first-order Gm-C low-pass filter. GM1 is a bulk-driven pfet_01v8 pair whose
gates sit on a servoed line VG1, with a control pair of the same units on a tail of its own. The extractor and the
CM amplifier drive the control wells (VC) with the inverted input CM, which cancels the CM current that each tail's
output conductance lets through (substrate-substrate compensation, after A. del Risco Sánchez, "Strategies for
common-mode control of the ultra-low-voltage, ultra-low-power CMOS symmetric differential pair", doctoral thesis,
Federal University of Itajubá, 2019, sections 2.2 and 3.6). GM2 is a pair of half-pairs, one per output, that
sets the DC gain and the output CM. The filter capacitor is four cap_mim_m3_1 of 60 x 60 um between the outputs.

All figures below are from the schematic with the estimated wire loads, from `signoff sim` runs at the named
corner, unless stated.

## Units

We build every block from a few written-out units so that mirrors ratio by count:

| Unit | Device | Use |
|---|---|---|
| PU | pfet_01v8 400/0.35, 40 fingers | bulk-driven devices (pairs, extractor, replicas, GM2) |
| TU | pfet_01v8_lvt 4/8 | tails and mirror outputs, 2 nA each |
| LU | nfet_01v8_lvt 15/20 | output loads and the VOCM, VCQ and VOCR diodes, 2 nA each |
| SU | nfet_01v8_lvt 0.42/20 | servo sense devices and the CM-amplifier gain device |
| NU | nfet_01v8_lvt 2/8 | reference mirror, 1 nA each |

The PU length comes from `doc/devices.md`. At ss_cold, with the gate at VSS, a source at 0.46 V and 0.24 V of
forward bias, a 0.35 um device needs W/L near 3000 for 5 nA, which five PU give. At L = 1 um the same current
needs about 25 times the gate area and 100 pF of well per device.

## Deviations from the plan

- **Gate servos, not source-referred VOCM.** Each bulk-driven gate line (VG1, VG2) comes from a servo that holds a
  two-PU replica's source at the VGS of one SU at 2 nA. This follows the tail headroom over the corners. VOCM and
  VCQ are plain diodes (one TU into one LU) and never see the pair's source, so the compensation cannot be
  bypassed (second review, case 2).
- **Closed-loop CM amplifier.** The plan's open-loop chain (extractor gain times -n/(n-1)) depends on the ratio of
  an nfet gm to a pfet gmb. We close a loop instead. A feedback device of two PU shares the extractor's source
  node VE with its well on VC, and the SU gain device holds VE at its own VGS. The four devices on VE then keep
  their current, so VC moves by exactly minus the input CM while the feedback device carries the extractor's
  current. The current boost (three TU) sets the gain device's current.
- **GM1 tails at 12 nA, GM2 half-pairs at 20 nA.** GM2 at twice the GM1 tail gives 0 dB only with ideal loads.
  The output node's own conductance (load DIBL, pair gds) cost 1.8 dB, so the GM1 tails carry six TU.
- **VOCR.** GM2's reference wells sit on a diode of their own (two TU into two LU), not on VOCM.

## Failures met on the way

- **Width effect in the CM-amplifier gain device.** One 1.26/20 nfet sat 26 mV below three 0.42/20 units at the
  same current, which put VE 15 mV under its target and VC 50 mV below the input CM. Fix: the gain device is three
  SU written out.
- **Width effect in the current boost.** One 12/8 pfet_01v8_lvt gave 4.8 nA where three TU give 6 nA. The feedback
  device then carried 2.5 nA against 0.76 nA in each extractor device, so VC moved by only -0.5 times the input
  CM (wells bench, tt). Fix: three TU written out. VC now sits 15 mV above the input CM and moves by -1.05 times it.
- **Gain 1.8 dB low.** With GM1 at 10 nA and GM2 at 20 nA the function bench gave -1.78 dB at tt. The output
  node conductance is about a quarter of GM2's. Fix: six TU in each GM1 tail and eleven LU a side (-0.36 dB).
- **Output CM 120 mV low at 70 C.** GM2's ten reference wells on VOCM injected 0.6 nA of forward junction current
  into the 2 nA load diode at tt, 70 C. VOCM rose, the loads sank more, and the outputs fell to 96 mV. Fix: the
  VOCR diode for the wells. The outputs now sit at 189 mV at tt, 70 C (ocmshift bench).
- **Kit junction parameters.** The pfet_01v8 model uses permod = 1, so ps and pd include the gate edges and the
  model takes them out again. A ps at or below W gives no sidewall junction at all. Every device enters its ps and
  pd with the gate edges, and `doc/devices.md` shows that the gate edges themselves carry no junction current in
  these models. The pfet_01v8 models also bin by total width (wmax about 1010 um), so no instance is wider than
  800 um.
- **Noise bench.** `.noise` gives per-device vectors only with a points-per-summary of 1, and a sweep that stops at
  150 Hz ends at 149.3 Hz. The bench sweeps 0.4 to 200 Hz with a summary point each frequency.

## Open at the corners

- **Function at ff_hot.** The gain is -1.62 dB (limit -1.5), with the output CM at 177 mV. The node conductance
  grows with the junction current and the load DIBL when hot.
- **CM loop at ff_hot.** VC moves by only -0.45 times the input CM, and its response stays within 3 dB up to
  100 kHz, so the wells bench finds no edge. The gain device's VGS and the pfet source level on VE do not track,
  and each millivolt of difference moves VC by about 7 mV and the current split by 8 %. test_open_gain is still
  11.2 dB there. The next step is to refer the gain device to the servo replica's source instead of VSS.
- **Junction share at ff_hot.** 4.5 % of the bulk-driven drain currents, against the 1 % aimed at in the plan.
