# Layout

The cell slabdcm_core holds GM1, the common-mode extractor and the common-mode amplifier of
`netlist/slabdcm_core.spice`. It is drawn by `slabdcm_core.py` from plain klayout.db shapes. The device, row and
spine functions that every block's script shares are in `units.py`, one function per device kind. Every transistor is a unit of the schematic, and every wire is drawn where the script places it.
There is no router and no generator library (sky130A's KLayout PCells need gdsfactory, which is not installed).

```
$PYTHON_EXE layout/slabdcm_core.py build/gds/slabdcm_core.gds --png doc/slabdcm_core.png
```

The file name without `.gds` names the top cell. `make layout` writes the GDS alone and `make picture` adds the
PNG. The script takes about a second.

## Floorplan

The cell is 264.765 um wide and 148.2 um high, as measured on the GDS (the top cell's bounding box in
klayout.db runs from (0, 0.055) to (264.765, 148.255)). That is 39,238 um², the area that signoff reports
too. Eight rows of units are stacked and centred on one axis, nfets at the bottom.

| Row (bottom up) | Units | Order, left to right | Gate |
|---|---|---|---|
| gain | 6 SU, drains on VC | `-GGGGGG-` | VE |
| load1 to load4 | 24 LU, 12 on OUTP (P) and 12 on OUTN (N) | `-PNNPPN-`, `-NPPNNP-`, `-NPPNNP-`, `-PNNPPN-` | VOCM |
| pair | 28 PU | `- C A B D D B A C A B D C f a b f C D B \| A C A B D D B A C -` | VG1 |
| boost | 6 TU on VC (C), 2 extractor tail TU on VE (E) | `-CCCEECCC-` | VBPC |
| tail | 6 TU on S1 (1), 6 on S2 (2) | `-122112211221-` | VBP |

In the pair row, A and B are the input pair (wells INP and INN), C and D the control pair (wells VC, drains OUTP
and OUTN), a and b the extractor units (wells INP and INN) and f the two units of the CM amplifier's feedback
device (well VC). A `-` is a dummy unit with its four terminals on one net, which LVS drops, and `|` widens the
p-tap stripe between two islands by 2 um. The unit sizes, orders and track lists are parameters at the top of the
script's core section.

Each row's met2 tracks run horizontally across all of its units. Right of the rows, every net has a vertical
met3 spine, 0.5 um wide on a 1 um pitch, starting 2 um right of the widest row (the pair row with its tap ring).
Each track runs on to the spine of its net and is joined to it by a via2, so the spines are where the rows'
nets meet and where the ports are labelled.

## Matching

The pair row is built for the input pair and its replica:

- Every A has a C and a B beside it, and every B an A and a D, so the inputs see the same neighbours with OUTP
  and OUTN exchanged.
- The extractor sits in `f a b f` in the middle, so the feedback units share its centroid exactly.
- A and B share their centroid within 0.33 um, and the INP wells (the six A and a) and the INN wells (the six B
  and b) within 0.89 um.

With every island on one pitch (8.2 um), A and B can share a centroid only if their slot numbers add up alike,
and a and b, which cannot share an island, then put the two well sets at least 8.2 / 7 = 1.17 um apart. The
p-tap stripe at `|` is therefore 2 um wider than the others. It lies with one more A than B on its right, which
moves A 2 / 6 = 0.33 um right of B and brings the INP wells to (2 - 8.2) / 7 = -0.89 um from the INN wells.

Before it draws anything, the script reads `netlist/slabdcm_core.spice` and the blocks it includes, flattens them,
and checks that the rows' units, taken by model, size and the nets on their four terminals, are exactly the
schematic's devices. It then checks the pair row's centroids, with the units grouped by their nets:

| Centroids compared | Limit | This order |
|---|---|---|
| units with their well on INP and on INN | 1.0 um | 0.886 um |
| the input pair: source S1 with the well on INP and on INN | 0.5 um | 0.333 um |
| the control pair: well VC with the drain on OUTP and on OUTN | 0.5 um | 0 |
| every unit with its drain on OUTP and on OUTN | 0.5 um | 0.167 um |
| the feedback units (source VE, well VC) and the extractor (source VE, well INP or INN) | 5 nm | 0 |
| the extractor and the row's middle | 1.5 um | 1.0 um |
| each half of the input and control pairs and the row's middle | 1.5 um | 0.333 um at most |

It also checks that every input-pair unit has one VC well and one well of the other input beside it.
`tests/test_layout.py` runs copies of the script: the order as drawn passes; one A exchanged with its B fails on
the input wells' centroids; the extractor units one slot apart fail on a centroid; xa with its well on INN fails
the comparison with the schematic; and garbled orders fail.

Wells and taps follow the same rule for every unit:

- Each PU sits alone in an n-well island with its own n-tap ring, on its own well net. All 30 islands have the
  same size and the same 1.63 um ring-to-ring spacing (1.27 um of n-well spacing), except the 2 um wider gap.
- A VSS p-tap stripe, 0.34 um wide (2.34 um at the wider gap), runs down the middle of every gap between
  islands, 0.465 um from both wells. The stripes are joined by a p-tap ring of the same width around the whole
  pair row, 0.465 um outside the wells, so the row has a tap above and below as well. Every stripe and both sides
  of the ring are joined by via1 to the row's two VSS tracks. Each input well therefore has a VSS tap on each
  side, and neighbouring wells do not face each other across bare substrate.
- The tail and boost rows' n-wells have a VSS p-tap ring of their own, joined to a VSS track at the bottom of
  each row.
- A full-size dummy PU on VDD closes each end of the pair row. The other rows end in a dummy unit tied to the
  island's well net (VDD or VSS).
- The tails of S1 and S2 are interleaved in one row. The loads form a two-dimensional common centroid over
  four rows, whose middle two have P and N exchanged.

Routing follows the same symmetry. In the pair row the tracks are, top first, VSS, INP, OUTN, S1, OUTP, INN, VSS,
VE, S2, VC and VDD, so the inputs and outputs are mirrored about S1 between two VSS shields. The tail rows carry
VDD, S1 (or VC), VDD, S2 (or VE), VDD and VSS. The load rows carry VSS, OUTP, VSS, OUTN and VSS in load1 and
load4, and VSS, OUTN, VSS, OUTP and VSS in load2 and load3, so each output takes the track next to the gate track
in two rows. The spines of INP, OUTN, OUTP and INN are in that mirrored order between two VSS spines, and all four
run down to the lowest output track, so each output has the other output and one input beside it over its whole
height.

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
`v(xdut.xgm1.S1)` then stops. The labels carry the schematic path to avoid this.

## Devices

`pfet()` and `nfet()` draw a multi-finger transistor in a cell of its own. Source and drain columns alternate
along the diffusion, with drains at both ends of a pfet by default. Each column has a licon and mcon column and
a met1 strip. The gates run up to one poly strap above the diffusion, and the strap's contacts are joined on li
and a met1 strap. `row()` places every device in an island with a tap ring.

| Call in the core | Model | Unit |
|---|---|---|
| `pfet(layout, 40, 0.21, 10, tracks=11)` | pfet_01v8 | PU, ten fingers of 40 um |
| `pfet(layout, 4, 8, lvt=True, tracks=5, drain_ends=False)` | pfet_01v8_lvt | TU |
| `nfet(layout, 15, 20, tracks=5)` | nfet_01v8_lvt | LU |
| `nfet(layout, 0.42, 20, tracks=2)` | nfet_01v8_lvt | SU |

Sizes are in um. `tracks` sets how many met2 tracks cross the strips. A narrow device gets met1 strips that reach
below its diffusion to make room for them. `contact_pitch=1.0` spaces the contacts along the PU, TU and LU
columns 1 um apart (see Checking).

With `series=True` the fingers are devices in series on one diffusion, contacted only at its two ends (drain
left, source right), and they share the gate strap. The bias block draws its loads, dividers and Q and X stacks
this way, so the inner nodes of a string need no tracks.

## Rows, tracks and spines

`unit_row()` turns an order string into a row cell. A space starts a new island, and a dummy takes its island's
well net, or the given net when it is alone. `row()` places the devices, draws the islands and puts a via1 from
each strip to every track of its net. An island's met1 ring is joined to its well net's tracks at both sides. A
dummy's gate strap is tied on met1 to the strip nearest its middle, so a dummy may sit anywhere in an island.
Islands on different nets are 1.63 um apart, ring to ring, for the 1.27 um n-well spacing.

A row may have several gate nets: `gate` is then a list, whose tracks are stacked upwards from the gate
straps, one track pitch apart, and a unit whose gate is on a higher track reaches it with a met1 riser inside
its island. The unit table gives such a unit's gate net. A diode unit whose gate is not a row gate has its gate
strap tied on met1 to its own drain (or source) strip, and `unit_row()` may take a device per letter for rows of
mixed units that share their track rows.

`substrate()` draws the pair row's p-tap stripes and ring on tap, li and met1, with contacts like those of an
island's ring, and joins them to the VSS tracks. The row's tracks then start at the ring's left side.

`spines()` runs one met3 spine per net right of the rows, runs every track of that net to it with a via2, and
labels the spine at its top.

## Layers

| Use | GDS layer |
|---|---|
| n-well, diffusion, tap | 64/20, 65/20, 65/44 |
| poly, licon, npc | 66/20, 66/44, 95/20 |
| nsdm, psdm, lvtn | 93/44, 94/20, 125/44 |
| li, mcon, met1, via, met2, via2, met3 | 67/20, 67/44, 68/20, 68/44, 69/20, 69/44, 70/20 |
| labels | 70/5 on the spines |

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
- A p-tap needs only 0.13 um to an n-well, so a 0.34 um stripe fits the 1.27 um well gap with 0.465 um on each
  side. Its psdm ends 0.395 um from the nsdm of the n-tap rings.

## Checking

`signoff run signoff/slabdcm_core.toml` checks the cell: Magic's DRC and the kit's KLayout deck on one thread,
LVS with netgen against `netlist/slabdcm_core.spice`, extraction of the wiring capacitance, the row core_cmrr,
which simulates the extracted core inside the channel, and the layout fault below. `signoff/slabdcm.toml` uses
the same extraction for every row of the channel. The figures below come from one full run,
`signoff run signoff/slabdcm_core.toml -j 8`, on a clean clone of 5daab52 (2026-12-26), which ended with
SIGNOFF PASS.

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout deck or in Magic's full rules |
| lvs | 78 devices and 11 ports match |
| pex | 5,832 fF of wiring capacitance, no resistors (parasitics "c") |
| spec core_cmrr | 68.04 to 90.70 dB over ten mismatch samples at tt, limit 55 dB |
| faults | layout_label_slip caught by lvs |

Signoff runs the mismatch samples of core_cmrr at tt only; the channel's cmrr row covers the three corners.

Magic's DRC time grows with the contact count, so the long columns have a 1 um contact pitch. On an earlier
trial cell that cut Magic's time by 2.4 to 3.4 times, at the cost of a few hundred ohms more diffusion in each
column.

The extraction splits each PU into its ten fingers and shares each inner column between two of them. Summed
over the ten fingers of the extractor unit xext xa, which is the only PU with its source on VE, its drain on
VSS and its well on INP, it agrees with the schematic:

| PU | as (um²) | ad (um²) | ps (um) | pd (um) |
|---|---|---|---|---|
| schematic | 58 | 70 | 403 | 484 |
| extracted xa | 58.00 | 69.60 | 402.90 | 483.48 |

Every other active PU gives the same figures, averaged over the units of its group.

## Layout fault

The slip that the old layout fault planted, xa with its n-well on INN, now stops the script itself, because the
rows no longer match the schematic's nets (tests/test_layout.py). `tests/faults/layout_label_slip.patch` plants
a slip that only the labels show: the INP and INN spines carry each other's text. The script still runs and the
layout still passes DRC, and LVS fails. `signoff/slabdcm_core.toml` plants it with `build = "make layout"` and
expects lvs to fail; `signoff run signoff/slabdcm_core.toml --only faults -j 2` (2026-12-26) reported "devices
wired differently in the layout: pfet_01v8 on xgm1/s1 vg1 outn, pfet_01v8 on xgm1/s1 vg1 outp".

## The other blocks

GM2, the bias block, the filter capacitors and the test-mode block are drawn by `slabdcm_gm2.py`,
`slabdcm_bias.py`, `slabdcm_cd.py` and `slabdcm_testmode.py` with the same functions. Each has a configuration
of kind analog in `signoff/`, with one row on the block alone and one planted fault, and a test in `tests/` that
runs copies of its script. Every matching check groups units by net and stops the script when it fails.

| Block | Rows, bottom up | Matching the script checks | Own row | Fault |
|---|---|---|---|---|
| slabdcm_gm2 | two pair rows, `- P pn N -` and its mirror, each GM2 device as two halves of three 8/4 fingers; two tail rows of 24 TU interleaved | SP and SN tails, the two half-pairs and the two output devices share their centroids within 0.5 um (0 as drawn) | gm2_conductance, each half's output conductance at VOCM, 40 to 60 nS | reference drain on VDD (LVS) |
| slabdcm_bias | LU diodes, VH, VN, NU mirror row `-ICWPWIW-IWIPICW-`, sense devices, integrator, Q and X stacks, the servo pair `-vpnvvnpv-`, PU replicas, TU row, dividers and loads mirrored, then C_X (7 x 7 stacked MIM units) and C_T (3 x 3) | each mirror output's units on the reference's centroid (5 nm) or within its stated pitch, INP and INN fingers on one centroid with the VC fingers on it, PA and PB with as many fingers, Q and X sides mirrored | bias_mirror, a test TU's current on VBP and VBPC over its 2 nA share, 0.85 to 1.15 | VBPC diode's gate on VBP (LVS) |
| slabdcm_cd | 6 x 6 MIM units of 30 x 30 um, `-PNPN-` and `-NPNP-` alternating inside a ring of dummies | OUTP-top and OUTN-top units on one centroid (5 nm), every unit between units of the other half | cd_balance, OUTP to VSS over OUTN to VSS, 0.97 to 1.03 | one corner unit left out |
| slabdcm_testmode | pull-down strings, switches, access switches, NU and TU bias rows, the VC follower, the OUTP and OUTN followers `-23-` | F1 and F2 bias units on the VBT diode's centroid, the OUTP and OUTN followers mirrored | tm_leak, the current drawn from VC, OUTP and OUTN at 70 C with the pins low, within 200 pA | TM_OPEN switch's gate on VDD |

The bias block's servo pair is drawn as few wide fingers (four of 7 um against two and two of 9.1 um), because every
drawn finger puts its own junctions, and ngspice's gmin, on the tail node (design notes, Failures met on the way).
