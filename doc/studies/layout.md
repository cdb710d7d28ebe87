# First layout of the sense amplifier

keisense/blocks/sense_amp_layout.py draws the default double-tail from the seven
shared-diffusion rows of the floorplan (keisense/blocks/sense_amp_plan.py), inside one p+ ring
with an n+ tap strip in the n-well, and routes every net on a grid (0.46 um pitch): Metal2
vertical, Metal3 horizontal and Metal4 where the rows' Metal2 drain straps block a column.
FN, FP, X and SAE are routed first and the supplies last. BL, BLB, SAE, Q, QB, VDD and VSS are
labelled on metal in the top cell. `make views` writes build/gds/sense_amp.gds, and
signoff/sense_amp.toml now judges the block on its extracted layout.

![First layout of the sense amplifier](layout.png)

The picture is written by `python -m keisense.views.picture build/gds/sense_amp.gds
doc/studies/layout.png --width 1400` (keisense/views/picture.py).

## Sign-off of the drawing

`signoff run signoff/sense_amp.toml` (2026-12-22, on 8 cores) passes drc on the kit's KLayout
deck (antenna and density rules are not run by signoff), lvs with Magic and netgen ("Circuits
match uniquely", 28 transistors and 7 ports on each side after netgen drops the shorted
dummies) and pex. signoff writes flat netlists of both sides for netgen, so the schematic's
hierarchy of primitives and the layout's rows need not match. The block is 19.87 x 11.43 um,
226.96 um2 with the ring.

The extraction holds 69.7 fF of wiring, twice the 34.4 fF that the floorplan's allowance
estimated (doc/studies/sizing.md), because the router's long Metal3 runs add coupling that
the allowance left out. Per net, coupling counted on both nets (fF):

| net | fF | net | fF | net | fF |
|---|---|---|---|---|---|
| OB | 11.42 | T | 10.26 | FN | 8.88 |
| OA | 8.88 | FP | 8.41 | BL | 8.00 |
| BLB | 7.72 | LP | 6.67 | LN | 5.70 |
| X | 4.83 | TL | 4.76 | SAEB | 4.46 |
| Q | 3.95 | SAE | 3.31 | QB | 1.99 |

The routing is not symmetric: FN and FP differ by 0.47 fF and OA and OB by 2.5 fF. The pair
primitives are symmetric under a half turn, not a mirror, and the rows are not symmetric, so a
mirror routing needs a symmetric floorplan first.

## The rows after extraction

Same run, signoff's 40 samples for the offset rows, both signs for the decision rows.

| row | limit | schematic | extracted layout |
|---|---|---|---|
| offset_sigma | 10 mV | 7.97 / 8.15 / 8.96 mV | 17.75 / 20.08 / 24.03 mV |
| offset_3sigma | +-30 mV | -24.33 / +29.41 mV at 125 C | -71.40 / +72.76 mV at 125 C |
| decision_errors | 0 | 0 | 0 |
| resolve_time | 400 ps | 327.7 ps (ss_hot) | 937.3 ps (ss_hot), 478 ps at best (ff_cold) |
| kickback | 20 mV | 14.6 mV (ff_cold) | 46.8 mV (fs_cold), 34.6 mV at best |
| energy | 80 fJ | 79.4 fJ (ff_hot) | 179.6 fJ (ff_hot), 153.1 fJ at best |
| area | 60 um2 | 233.9 um2 (unrouted floorplan) | 226.96 um2 |

The offset temperatures are -40, 27 and 125 C at tt. In signoff's 40 samples the mean stays
near zero, so the spread sets offset_3sigma there. Every binding row but decision_errors is
missed, most by a factor of two or more: the wiring doubles the capacitance of FN, FP, OA and
OB, so the preamplifier integrates more slowly and gives the latch less gain. The kickback
comes mostly from the extraction's 3.07 and 3.14 fF between BL and BLB and T, the input pair's
common source, which falls by about 1.1 V when SAE rises: 3.1 / 103 x 1.1 V is about 33 mV on a
100 fF bitline, against 0.5 fF or less from each bitline to FN, FP and X. The swing bench found no output rise
within its window at ss_hot at its smallest differences, so its stretch rows were not measured
there.

Over 300 samples on the extracted netlist (`python -m keisense.studies.monte_carlo --samples 300
--netlist extracted`, the same as `make mc NETLIST=extracted`, samples 1 to 300):

| temperature | sigma (mV) | 95 % interval (mV) | mean (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) |
|---|---|---|---|---|---|
| -40 C | 15.45 | 14.31 to 16.80 | -3.31 | -49.66 | +43.04 |
| 27 C | 16.40 | 15.18 to 17.83 | -5.83 | -55.03 | +43.36 |
| 125 C | 23.34 | 21.61 to 25.37 | -7.47 | -77.48 | +62.55 |

Over these samples the mean is -3 to -7 mV, against +0.5 mV on the schematic (make mc). We
expect it from the routing's imbalance (OA and OB 2.5 fF apart), but no run has yet separated
that from the rest, and signoff's 40 samples do not show it.

## The project's rule check

keisense/verify/rules.py reads the block's two-device rows (the halves of the inverters, the FN
and FP precharge devices) as pairs without dummies, and the preamplifier's tail, which shares
the input pair's diffusion, as a missing end dummy: ten findings on this layout. It needs to
tell a block's matched pairs from its plain rows before it can gate the block, so `make
check-rules` still gates the primitive grid only, `make check-rules-block` prints the block's
findings in every `make test`, and signoff/pending lists the miss.

## Faults

Three faults of signoff/sense_amp.toml plant the specification's layout faults in a copy of
the project.

| fault | how it is planted | must fail | result |
|---|---|---|---|
| outputs_shorted | after `make views`, tests/layout_edits.py joins Q and QB on Metal5 through a via stack from each pin, in the built GDS | lvs | caught: "the ports Q and QB are shorted" |
| poly_spacing | tests/faults/poly_spacing.patch moves the poly pad of one gate of row 5 0.1 um towards its neighbour, 0.17 um apart against Gat.b's 0.18 um | drc | caught: one Gat.b violation |
| input_w_halved | tests/faults/input_w_halved.patch keeps every other A letter of an ABBA pair of 12 or more fingers a side, so the input pair's BL device is drawn and netlisted with 6 of its 12 fingers | offset_3sigma | not countable: the row fails without the fault |
| input_w_halved_decisions | the same patch | decision_errors | caught: one wrong decision at 5 of the 9 corners |

LVS of the input_w_halved copy passes, and its extracted netlist holds 6 fingers of 0.3 um on
the BL gate against 12 on BLB. Under the fault the offset over signoff's 40 samples has a mean
of +51.0, +54.6 and +58.0 mV at -40, 27 and 125 C, and mean + 3 sigma reaches 126.03 mV, against
72.76 mV without it (`signoff run signoff/sense_amp.toml --only faults`, 2026-12-22). signoff counts a fault only where it turns a passing item into a failing
one, and offset_3sigma already fails on this layout, so that entry stays in signoff/pending. The
same patch pushes the systematic offset past the decision bench's 50 mV, which the second entry
catches through decision_errors.

## What the next layout must change

- Rows from the library's device_row primitive, not from the floorplan's own row code, which
  the primitive does not yet cover (mixed finger widths, matched pairs inside a row, more than
  three region nets).
- A mirror-symmetric floorplan, so that FN and FP, and OA and OB, are mirror images.
- Far shorter nets: the router's long Metal3 runs over the rows add coupling to BL, BLB, FN and
  FP that no schematic allowance held.
- Even then, energy, area and the 300-sample offset are out of reach on the schematic alone
  (doc/studies/sizing.md), so the rows stay in signoff/pending with these figures until the
  circuit or the plan changes.
