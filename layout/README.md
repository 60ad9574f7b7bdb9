# Core layout

The cell slabdcm_core holds GM1, the common-mode extractor and the common-mode amplifier of
`netlist/slabdcm_core.spice`. It is drawn by `slabdcm_core.py` from plain klayout.db shapes, one function per
device kind. Every transistor is a unit of the schematic, and every wire is drawn where the script places it.
There is no router and no generator library (sky130A's KLayout PCells need gdsfactory, which is not installed).

```
$PYTHON_EXE layout/slabdcm_core.py build/gds/slabdcm_core.gds --png doc/slabdcm_core.png
```

The file name without `.gds` names the top cell. `make layout` writes the GDS alone and `make picture` adds the
PNG. The script takes about a second.

## Floorplan

The cell is 264.85 um wide and 123.32 um high (32,661 um²). Seven rows of units are stacked and centred on one
axis, nfets at the bottom. Right of the rows, every net has a vertical met3 spine, and each row's horizontal met2
tracks run to the spines of their nets.

| Row (bottom up) | Units | Order, left to right | Gate |
|---|---|---|---|
| gain | 6 SU, drains on VC | `-GGGGGG-` | VE |
| load1, load2, load3 | 24 LU, 12 on OUTP (P) and 12 on OUTN (N) | `-PNNPPNNP-`, `-NPPNNPPN-`, `-PNNPPNNP-` | VOCM |
| pair | 28 PU | `- a f C A B D D B A C C A B D D B A C C A B D D B A C f b -` | VG1 |
| boost | 6 TU on VC (C), 2 extractor tail TU on VE (E) | `-CCCEECCC-` | VBPC |
| tail | 6 TU on S1 (1), 6 on S2 (2) | `-122112211221-` | VBP |

In the pair row, A and B are the input pair (wells INP and INN), C and D the control pair (wells VC, drains OUTP
and OUTN), a and b the extractor units (wells INP and INN) and f the two units of the CM amplifier's feedback
device (well VC). A `-` is a dummy unit with its four terminals on one net, which LVS drops. The unit counts,
sizes and orders are parameters at the top of the script's core section, and the script refuses orders that do
not hold the counts given there.

## Matching

- Every group of the pair row is mirrored about the row's middle, so the centroids of A, B, C, D, f and the
  extractor pair all lie there. The script checks this and stops if an edited order moves one by more than 5 nm.
- Each PU sits alone in an n-well island with its own tap ring, on its own well net. All 28 islands have the
  same size and the same 1.63 um ring-to-ring spacing, so every unit has the same surroundings, and INP and INN
  each have seven wells of equal size.
- In the repeated `C A B D D B A C`, every A lies between a C and a B and every B between an A and a D. The two
  inputs therefore see the same neighbours with OUTP and OUTN exchanged.
- The extractor units and the feedback units are the same unit, in the same orientation, each in an island of
  its own at the same pitch, placed at the row's ends: `a f` on the left mirrors `f b` on the right.
- A full-size dummy PU on VDD closes each end of the pair row. The other rows end in a dummy unit tied to the
  island's well net (VDD or VSS).
- The tails of S1 and S2 are interleaved in one row. The loads form a two-dimensional common centroid over
  three rows, whose middle row has P and N exchanged.

Routing follows the same symmetry. Tracks cross every unit of their row. In the pair row they are, top first,
VSS, INP, OUTN, S1, OUTP, INN, VSS, VE, S2, VC and VDD, so the inputs and outputs are mirrored about S1 between
two VSS shields. The load rows carry VSS, OUTP, VSS, OUTN and VSS, and the tail rows VDD, S1 (or VC), VDD, S2
(or VE) and VDD. The spines of INP, OUTN, OUTP and INN are in that mirrored order, with an empty place on each
side, and each matched pair starts at one height with its tracks ending at the farther spine of the two.

The extracted wiring capacitance (signoff extract, in fF) shows what is left:

| Net | To VSS | To S1 | To VC | To VE | To VG1 | To VOCM | Total |
|---|---|---|---|---|---|---|---|
| INP | 310.0 | 6.84 | 15.48 | 2.30 | 16.54 | 1.20 | 476.3 |
| INN | 311.1 | 6.79 | 15.46 | 2.30 | 16.22 | 0.42 | 475.9 |
| OUTP | 165.7 | 378.0 | 75.60 | 3.91 | 89.36 | 25.34 | 1218.3 |
| OUTN | 163.2 | 378.1 | 75.65 | 3.91 | 89.47 | 25.71 | 1216.4 |

INP to OUTN is 99.03 fF and INN to OUTP 98.97 fF. The largest residual is the 2.5 fF between OUTP and OUTN to
VSS. It follows whichever of the two spines lies farther right, as we saw by exchanging them (OUTN then had
1.7 fF more).

## Ports and labels

Every spine is labelled at its top on met3 (70/5), in the top cell. The ports, in the schematic's order, are
VDD, VSS, INP, INN, VG1, VBP, VBPC, VOCM, VC, OUTP and OUTN.

The inner nets are labelled as well, and LVS still matches:

| Net | Label | Name in the extracted netlist |
|---|---|---|
| VE | `VE` | `ve` |
| S1 of xgm1 | `xgm1/S1` | `xgm1_s1` |
| S2 of xgm1 | `xgm1/S2` | `xgm1_s2` |

With a bare `S1`, signoff names the net `xgm1_s1` while LVS matches but `s1` when it fails, and a bench probing
`v(xdut.xgm1.S1)` then stops. The labels carry the schematic path to avoid this, and we saw the probes work on a
layout that fails LVS.

## Devices

`pfet()` and `nfet()` draw a multi-finger transistor in a cell of its own. Source and drain columns alternate
along the diffusion, with drains at both ends of a pfet by default. Each column has a licon and mcon column and
a met1 strip. The gates run up to one poly strap above the diffusion, and the strap's contacts are joined on li
and a met1 strap. A device without a ring of its own is placed in an island by `row()`.

| Call in the core | Model | Unit |
|---|---|---|
| `pfet(layout, 40, 0.21, 10, tracks=11)` | pfet_01v8 | PU, ten fingers of 40 um |
| `pfet(layout, 4, 8, lvt=True, tracks=5, drain_ends=False)` | pfet_01v8_lvt | TU |
| `nfet(layout, 15, 20, tracks=5)` | nfet_01v8_lvt | LU |
| `nfet(layout, 0.42, 20, tracks=2)` | nfet_01v8_lvt | SU |

Sizes are in um. `tracks` sets how many met2 tracks cross the strips. A narrow device gets met1 strips that reach
below its diffusion to make room for them. `contact_pitch=1.0` spaces the contacts along the PU, TU and LU
columns 1 um apart (see Checking).

## Rows, tracks and spines

`unit_row()` turns an order string into a row cell. A space starts a new island, and a dummy takes its island's
well net, or the given net when it is alone. `row()` places the devices, draws the islands and puts a via1 from
each strip to every track of its net. An island's met1 ring is joined to its well net's tracks at both sides.
A dummy's gate strap is tied on met1 to the strip nearest its middle, so a dummy may sit anywhere in an island. Islands on
different nets are 1.63 um apart, ring to ring, for the 1.27 um n-well spacing.

`spines()` runs one met3 spine per net right of the rows, joins every track of that net with a via2, and labels
the spine at its top.

## Layers

| Use | GDS layer |
|---|---|
| n-well, diffusion, tap | 64/20, 65/20, 65/44 |
| poly, licon, npc | 66/20, 66/44, 95/20 |
| nsdm, psdm, lvtn | 93/44, 94/20, 125/44 |
| li, mcon, met1, via, met2, via2, met3 | 67/20, 67/44, 68/20, 68/44, 69/20, 69/44, 70/20 |
| labels | text on the metal's purpose 5 (70/5 on the spines) |

Texts on 70/16 and 70/20 are read as well. A text on 70/0 is not.

## Rules worth knowing

- Magic's LU.3 wants every p+ diffusion within 15 um of an n-tap. An island of eight PU side by side broke it
  in its middle units, which is one more reason for one PU per island.
- The poly strap's licons must be 0.235 um from p+ diffusion (Magic's licon.9 + psdm.5a), more than the
  0.19 um of licon.14. The strap starts 0.16 um above the diffusion.
- npc must cover every poly licon, or signoff reports the contact as open.
- A via1 needs 0.26 um of met1 across, so the strips are 0.26 um wide on 0.29 um source and drain columns.
- A met3 pad of minimum area (0.49 um) is wider than a 0.4 um spine, and two pads 0.6 um apart leave a notch
  that fails met3 spacing. The spines are 0.5 um wide.
- nsdm and psdm abut at the ring's inner edge, which both decks accept.
- The met1 gate strap sits 0.15 um above the strips, which end 0.025 um above the diffusion.

## Checking

`signoff run signoff/slabdcm_core.toml` checks the cell: Magic's DRC and the kit's KLayout deck on one thread,
LVS with netgen against `netlist/slabdcm_core.spice`, extraction of the wiring capacitance, and the row
core_cmrr, which simulates the extracted core inside the channel. `signoff/slabdcm.toml` uses the same
extraction for every row of the channel. During drawing the cell was also checked in a scratch project with an
op bench that held every port; the figures below come from those runs.

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout deck (one thread) or in Magic's full rules |
| lvs | 78 devices and 11 ports match |
| pex | about 5,460 fF of wiring capacitance, no resistors (parasitics "c") |

Magic's DRC time grows with the contact count, so the long columns have a 1 um contact pitch. On an earlier
trial cell that cut Magic's time by 2.4 to 3.4 times, at the cost of a few hundred ohms more diffusion in each
column.

The extraction splits each PU into its ten fingers and shares each inner column between two of them. Summed
over the ten fingers of the extractor unit xext xa, which is the only PU with its drain on VSS and its well on
INP, it agrees with the schematic:

| PU | as (um²) | ad (um²) | ps (um) | pd (um) |
|---|---|---|---|---|
| schematic | 58 | 70 | 403 | 484 |
| extracted xa | 58.00 | 69.60 | 402.90 | 483.48 |

The input pair units give the same figures, averaged over each group of six.

## Layout fault

`tests/faults/layout_well_slip.patch` draws the extractor unit xa with its n-well on INN instead of INP, a
one-word slip in the unit table. The script still runs and the layout still passes DRC, but LVS fails, since
the layout then has two VE-to-VSS units in INN wells and none in an INP well. `signoff/slabdcm_core.toml`
plants it with `build = "make layout"` and expects lvs to fail.
