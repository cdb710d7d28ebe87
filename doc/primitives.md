# Primitive library datasheet

keisense draws every transistor of a block from a handful of primitives. Each one returns a
cell holding its GDS and its device records, and the SPICE subcircuit is written from those
records, so both views carry the same sizes. Sizes are in um. `w` is always the total width of
one device over its fingers, as in the kit's models, and the finger (`w / nf`) is rounded to
the 5 nm grid before anything is drawn.

## Matched primitives

The three matched primitives put all fingers of both devices on one diffusion, with a dummy
gate at each end. A dummy's gate and its outer diffusion sit on the source, so it carries no
current and gives the last real finger the same neighbourhood as the inner ones. Sources are
strapped on Metal1 both above and below the diffusion, and drains leave through one Via1 each
onto Metal2. Every drain strap spans all drains of the row and every gate track spans all
gates, so the two nets of a pair carry equal wiring no matter which fingers they own.

| function | parameters | fingers, left to right |
|---|---|---|
| `abba_pair(kind, w, l, nf)` | w and nf per device, nf a multiple of 4 | dummy, A A B B B B A A (repeated for nf = 8, 12, ...), dummy |
| `cross_pair(kind, w, l, nf, shared_source)` | w and nf per device, any nf of 1 or more | dummy, nf of A, nf of B mirrored, dummy; without a shared source, dummy, A, dummy and dummy, B, dummy on two diffusions |
| `ratioed_mirror(kind, w, l, ratio)` | w and l of one unit, whole ratio of 1 or more | dummy, units in the order below, dummy |

In the ABBA pair and the mirror each letter is a source-drain-source pair of fingers. Every
drain is then an inner region with the same area and perimeter, and both ends of the row are
sources. The reference pair (nmos, w = 2, l = 0.5, nf = 4) thus has fingers of 0.5 um, and each
of its eight drain fingers extracts with ad = 0.095 um2 and pd = 0.88 um.

A mirror unit is two fingers of w / 2, so w must be at least 0.3 um. An even ratio puts one
reference unit in the middle (1:4 is O O R O O). An odd ratio cannot centre one unit among an
odd number of outputs, so it takes two reference units and twice the outputs (1:1 is O R R O,
1:3 is O O R O O R O O). The ratio Iout / Iref is the same.

The cross-coupled pair keeps A on the left and B mirrored on the right, with the source region
in the middle shared. A's gates go down to a Metal1 track that B's drains reach through
Metal2, and B's gates go up to a track that A's drains reach, so the drawing maps onto itself
under a half turn. A true mirror image would need the two cross wires to cross each other on
two metals, and so would load them unequally. With an odd nf the end regions are drains, and
the dummies then hang off the drains, switched off. The NMOS latch of a StrongARM has its two
sources on the input pair's drains, so `shared_source=False` draws each device on its own
diffusion with its own dummies and source strap (ports SA and SB), and runs both gate tracks
across the two diffusions.

| function | ports |
|---|---|
| `abba_pair` | DA, DB (Metal2 straps above and below), GA (Metal1 track above), GB (Metal1 track below), S (lower Metal1 strap), B (body, no shape) |
| `cross_pair` | DA (Metal1 track above, also B's gate), DB (Metal1 track below, also A's gate), S (or SA and SB), B |
| `ratioed_mirror` | IREF (Metal1 gate track, tied to the reference drains), IOUT (Metal2 strap below), S, B |

## Device rows

`device_row(kind, l, devices, dummies=False)` draws a group of devices side by side on one
diffusion, as a block wants its inverters and stacks drawn. Two neighbours share the region
between them, so every join saves a contact column and a diffusion break. `devices` lists
`(w, nf, d, g, s)` for each device from left to right, w being the total width. All devices of
a row have the same finger width, and nf may differ from device to device.

Neighbours must share a source or drain net. Where it helps, a device is turned round (its
drain region drawn first) so that the shared net becomes one region, and we turn as few
devices as we can. The device records keep the nets as given, because a MOS is symmetric and
LVS swaps d and s freely. For example, the devices (X, GA, S), (Y, GB, S) and (Y, GC, S) are
drawn as the regions X S Y S, with the first and the last device turned.

The row is drawn by the same finger drawer as the matched primitives and shares its limits.
The regions may take three nets at most: one source, strapped on Metal1 above and below the
diffusion, and up to two drains, each on a Metal2 strap on its own side. The source is the
region net that is no gate net and is most often a device's source. A drain that is also a
gate (a diode-connected device) is tied to its gate track instead of a strap. Every gate net
gets a Metal1 track, above or below the row, whichever has fewer. The function refuses, with
an error that says what to split, neighbours that share no net, unequal finger widths, a
fourth region net, a chain that no orientation closes, and a row whose region nets are all
gates.

With `dummies=True` both ends of the row must lie on the source, and a one-finger dummy whose
gate and outer side sit on the source is added at each end, as in the matched primitives. The
dummies are device records too (d, g and s on the source). A row whose two ends cannot be put
on one net is refused.

| port | shape |
|---|---|
| the source net | lower Metal1 source strap |
| each drain net | Metal2 strap, or its Metal1 gate track when it is also a gate |
| each gate net | Metal1 track (input) |
| B | body, no shape |

Ports follow the order in which their nets first appear in the device list. The cell name is
`device_row_<kind>_w<finger>_l<l>_nf<nf of each device>`, then `_dummies` where they are drawn,
then six hex digits of a SHA-1 of the nets. The same row used twice is one cell, and rows of
other nets are other cells. Note that the `w` in the name is the finger width, since the
devices of a row differ in total width.

The grid holds four rows, each inside its ring. The areas and the total extracted wire
capacitance come from `signoff run signoff/primitives.toml` on 2026-12-22 (SIGNOFF PASS, every
cell clean in DRC, LVS and extraction), and every device of the four rows equals the kit's
PCell in `make pcell-compare`.

| cell | regions, left to right | devices (w, nf) | area (um2) | wiring (fF) |
|---|---|---|---|---|
| ringed_device_row_nmos_w1u_l130n_nf1_1_1_0c4028 | X S Y S | GA, GB, GC (1, 1), l = 0.13 | 14.58 | 3.00 |
| ringed_device_row_pmos_w2u_l130n_nf1_1_1_95756f | S X S Y | GA, GB, GC (2, 1), l = 0.13 | 25.31 | 4.04 |
| ringed_device_row_nmos_w600n_l130n_nf2_2_3_95756f | S X S X S Y S Y | GA, GB (1.2, 2), GC (1.8, 3), l = 0.13 | 21.31 | 5.98 |
| ringed_device_row_pmos_w500n_l500n_nf2_2_dummies_b9d322 | S, S X S Y S, S | GA, GB (1, 2) and two dummies, l = 0.5 | 32.32 | 5.53 |

The first row turns its first and last device, and the second its middle one. The third mixes
finger counts, and the fourth is a pair-like row with its dummies. The gate area read back from
the GDS (GatPoly over Activ) of the third row is 0.546 um2, which is (1.2 + 1.2 + 1.8) x 0.13 by
hand (tests/test_device_row.py).

The PCell comparison matches nets by connectivity alone, so a row with two devices of the
same connections and different sizes would read several ways. The grid's rows avoid that: the
devices that can be swapped by a renaming of nets have equal sizes.

## Dense primitives

The dense primitives draw rows in the manner of a standard cell, for blocks that must be small.
Every gate is contacted above the diffusion on a Metal1 track of its net, the nearest tracks
first, and every region on the row's rail net is strapped down to one Metal1 rail below the
row. Any other region net gets a Metal2 strap over the row, stacked in levels 0.41 um apart,
and a net that is both a region and a gate (a cross-coupled drain, an inverter's output that
drives the next gate in the row) reaches its own track through a Metal2 stub instead. Each
device has a finger width of its own: where two neighbours differ, the wider one's diffusion
runs 0.23 um past its gate (Act.c) and the shared region is contacted within the narrower
finger.

| function | parameters | row |
|---|---|---|
| `dense_row(kind, l, devices, rail, dummies, internal, order)` | `(w, nf, d, g, s[, l])` a device, the rail net | devices in the given order (with `order`, the order that cuts the fewest diffusions), each neighbour pair sharing a region where a net allows, a new diffusion where none does |
| `dense_abba(kind, w, l, nf, source_on_rail)` | nf a multiple of 4 | dummy, A A B B B B A A, dummy in one row |
| `cross_quad(kind, w, l, source_on_rail)` | 2 fingers a side | A B over B A, one finger a letter, the lower row mirrored about the shared rail |
| `dense_cross(kind, w, l, nf, source_on_rail)` | nf of 1 or more | dummy, nf of A, nf of B mirrored, dummy |

A dense pair's dummies tie their gates and outer regions to the rail, which is port R unless
`source_on_rail`, so a source such as the input pair's tail node carries no end region of a
dummy. An ABBA pair of 2 fingers a side cannot be balanced in one row (D_A A T B D_B B T A
D_A gives A both end drains), so `dense_abba` refuses nf = 2 and names `cross_quad`, which
gives each device one drain beside a dummy in each row and joins the rows' gates and drains
by Metal2 columns beyond the row ends (A's at the left, B's at the right). `dense_row` refuses
a gate on the rail, a device tuple it cannot read, an `internal` net that is no region net,
and every size that `make_device` refuses, before anything is drawn.

A strap that lies between two others along its whole length can only be reached from the
side, so it runs 1 um past the end of the row. The one-sided stack is not balanced: in the
extracted `dense_abba` (nmos, 1.2 um, nf 4, source on the rail) DB, the upper strap, couples
0.115 fF to GA, the lower track, against 0.010 fF from DA to GB, and the drains carry 0.90 and
0.79 fF of wiring. In the 3.6 um pair with its source strapped, DB lies between DA and S and
runs on past the row, and carries 1.83 fF against 1.32 fF on DA. A block that needs its pairs'
nets as mirror images therefore draws its pairs with `abba_pair` and `cross_pair`, which put
A's tracks and straps above the diffusion and B's below (doc/studies/layout.md).

The grid holds four dense rows and eight dense pairs (keisense/grid.py, `DENSE_ROWS` and
`DENSE_MATCHED`). The areas include the ring, and the wiring is the extracted total, from
`signoff run signoff/primitives.toml --only drc,lvs,pex` on 2026-12-23, where all 38 cells
passed drc, lvs and pex.

| cell | area (um2) | wiring (fF) |
|---|---|---|
| ringed_dense_row_nmos_l130n_nf1_1_1_a97496 (0.15, 0.9 and 0.3 um fingers) | 13.57 | 1.84 |
| ringed_dense_row_nmos_l130n_nf1_1_1_dummies_d3d099 (a 0.6 um long device inside) | 19.92 | 2.58 |
| ringed_dense_row_pmos_l130n_nf1_2_1_f6944e (two diffusions) | 20.73 | 3.12 |
| ringed_dense_row_pmos_l150n_nf4_1_dummies_173bbe | 27.27 | 3.96 |
| ringed_dense_abba_nmos_w3600n_l130n_nf4_rail (the input pair's size) | 29.49 | 6.19 |
| ringed_dense_abba_nmos_w1200n_l130n_nf4 (the coupling pair's size) | 22.92 | 4.26 |
| ringed_dense_abba_pmos_w2400n_l250n_nf8_rail | 62.18 | 16.57 |
| ringed_cross_quad_nmos_w1u_l130n_rail | 33.97 | 6.00 |
| ringed_cross_quad_pmos_w600n_l130n_rail | 39.04 | 7.00 |
| ringed_dense_cross_nmos_w150n_l130n_nf1 | 12.27 | 1.83 |
| ringed_dense_cross_nmos_w1u_l130n_nf2 | 14.71 | 2.34 |
| ringed_dense_cross_pmos_w600n_l150n_nf4_rail | 33.08 | 6.45 |

## Other primitives

| function | parameters | layout |
|---|---|---|
| `mos_array(kind, w, l, nf, m)` | nf fingers, m copies on separate diffusions | sources strapped on Metal1 below, gates on Metal1 above, drains on Metal2 |
| `tap_ring(width, height)`, `nwell_ring(width, height)` | opening size, ring width | closed ring of p+ (VSS) or n+ in an n-well (VDD), contacts on all four sides |
| `via_stack(bottom, top, width, height)` | Metal1 to Metal5 | via arrays with the rule enclosures |
| `mos_across(kind, w, l)` | one finger | gate along the line y = 0 with its contact at the left, drain above and source below under Metal1 pads that are mirror images about the line |

`mos_across` is the switch between a mirrored pair of nets, such as the sense amplifier's
equaliser from FN to FP on the dense plan's spine: placed on the axis, its two regions are
each other's mirror image, so the router can draw the pair's wires as mirror images too. Each
region pad runs 0.46 um on to the right (a grid pitch of the block router), because the two
pads stand only 0.27 um apart at the gate, closer than two via landings may. The grid holds it
as ringed_mos_across_pmos_w150n_l130n and ringed_mos_across_nmos_w300n_l130n, and
tests/test_mos_across.py checks the mirror image, the pads' spaces and areas, and the rule
check on both. `signoff run signoff/primitives.toml --only drc,lvs,pex` and `make
pcell-compare` on a copy of the project with both cells (2026-12-23) passed them, W, L and nf
equal to the kit's PCell's. Their areas and wiring are not yet in the table below.

## Ranges

| parameter | range |
|---|---|
| kind | nmos (sg13_lv_nmos) or pmos (sg13_lv_pmos) |
| l | 0.13 to 10, on the 5 nm grid |
| finger, w / nf | 0.15 to 10; under 0.3 it must be a multiple of 10 nm, since the kit's PCells contact no other |
| nf | 1 or more; a multiple of 4 for `abba_pair` |
| ratio | a whole number of 1 or more |

Fingers under 0.3 um get a contact pad of diffusion at each contact (a dog bone), which widens
the gate pitch from 0.51 um to 0.57 um at l = 0.13.

## Grid cells

signoff checks every primitive inside its guard ring: a p+ tap ring for NMOS and an n-well ring
for PMOS. The areas include the ring. Both columns come from `signoff run
signoff/primitives.toml` on 2026-12-22 (SIGNOFF PASS, every cell clean in DRC, LVS and
extraction); wiring is the total extracted wire capacitance of the cell.

| cell | area (um2) | wiring (fF) |
|---|---|---|
| ringed_nmos_w2u_l130n_nf2_m1 | 8.72 | 1.12 |
| ringed_nmos_w150n_l130n_nf1_m1 | 6.47 | 0.53 |
| ringed_nmos_w6u_l1u_nf3_m2 | 44.85 | 7.00 |
| ringed_nmos_w600n_l130n_nf4_m1 | 10.86 | 1.65 |
| ringed_nmos_w4u_l130n_nf2_m2_d_metal3 | 19.24 | 3.06 |
| ringed_pmos_w2u_l130n_nf4_m1 | 14.99 | 1.96 |
| ringed_pmos_w150n_l130n_nf1_m2 | 13.75 | 1.55 |
| ringed_pmos_w6u_l1u_nf3_m1 | 32.10 | 3.90 |
| ringed_pmos_w1u_l500n_nf1_m1_g_metal5 | 15.30 | 1.75 |
| ringed_abba_pair_nmos_w2u_l500n_nf4 (reference pair) | 38.11 | 9.34 |
| ringed_abba_pair_nmos_w1200n_l130n_nf8 | 43.44 | 12.86 |
| ringed_abba_pair_nmos_w600n_l130n_nf4 | 26.79 | 6.70 |
| ringed_abba_pair_pmos_w4u_l250n_nf4 | 41.04 | 8.59 |
| ringed_cross_pair_nmos_w1u_l130n_nf2 | 17.16 | 3.13 |
| ringed_cross_pair_nmos_w300n_l130n_nf2 | 18.47 | 3.37 |
| ringed_cross_pair_pmos_w600n_l130n_nf1 | 19.13 | 2.93 |
| ringed_cross_pair_nmos_w1u_l300n_nf2_split | 27.70 | 5.16 |
| ringed_cross_pair_pmos_w600n_l130n_nf1_split | 25.36 | 4.28 |
| ringed_ratioed_mirror_nmos_w1u_l1u_r4 (reference mirror) | 58.42 | 13.11 |
| ringed_ratioed_mirror_nmos_w600n_l500n_r3 | 56.11 | 13.50 |
| ringed_ratioed_mirror_pmos_w2u_l500n_r1 | 47.44 | 8.89 |
| ringed_ratioed_mirror_pmos_w600n_l130n_r5 | 57.79 | 14.17 |

In the extracted reference pair the wiring on DA is 1.288 fF against 1.268 fF on DB, and
3.317 fF on GA against 3.272 fF on GB. The two drains of the cross-coupled pair
(w = 1, nf = 2) carry 1.255 fF each.

## Figures

The specification's three rows for the primitives are held after extraction at tt, ss_hot
(ss, 125 C) and ff_cold (ff, -40 C), all at 1.2 V. The figures below come from the same run.

| row | bench | limit | result |
|---|---|---|---|
| pair_offset_systematic | pair | -0.5 to 0.5 mV | -4.5e-6 mV at worst (ff_cold) |
| pair_offset_sigma | pair, 40 fixed-seed samples at tt | at most 7.0 mV | 5.97 mV |
| mirror_ratio_error | mirror | -2 to 2 % | -0.00025 % at worst (ff_cold) |

The pair bench (benches/primitives/pair.sp) holds both drains at VDD through current probes,
sinks 20 uA from the source node, sets GB at 0.8 V and sweeps GA - GB from -60 to 60 mV in
0.5 mV steps. vos_mv is the difference at which the two drain currents are equal, found by
linear interpolation between sweep points. The mirror bench (benches/primitives/mirror.sp)
drives 10 uA into IREF and holds IOUT at the voltage of IREF with a controlled source, then
prints Iout / (4 Iref) - 1 as ratio_error_pct, with iout_ua and vgs_mv beside it. At tt the
reference sits at 501 mV, at ss_hot at 557 mV and at ff_cold at 450 mV.

Since the pair is drawn symmetric, its systematic offset is zero to within the solver. The
mirror's error is zero for the same reason, because the bench holds both drains at one
voltage. Both rows therefore guard the drawing and the benches rather than measure a design
margin.

## Checks against hand estimates

`make test` compares two figures of each sign-off run with a hand estimate
(keisense/verify/estimates.py, tests in tests/test_estimates.py):

- The pair's sigma must lie within 25 % of the Pelgrom estimate. The kit gives each device a
  Vth sigma of 3.9 mV um / sqrt(W L), so the pair's offset sigma is sqrt(2) x 3.9 mV / sqrt(2 x
  0.5) = 5.52 mV. The run above gave 5.97 mV, 8.2 % above it.
- The mirror's ratio at tt must lie within 1 % of four, the count of output units to reference
  units. The run gave 3.99999.

tests/test_benches.py runs both decks with ngspice on the schematic netlists of the library.
The balanced pair gives |vos| under 0.01 mV and the mirror 40 uA out for 10 uA in, as worked by
hand. For a sense check of the pair bench, a netlist in which A is 10 % wider than B gives
-7.55 mV, and the same netlist with A and B swapped gives +7.55 mV. A wider A conducts more at
equal gates, so its gate must sit lower, and the sign agrees. The swap is made in hand-written
netlists (tests/cases/pair_wide_a.spice and pair_wide_b.spice), not in a drawn and extracted
layout.

## Layout rule check

Matched rows and guard rings have rules of their own that the kit's DRC deck does not know.
`make check-rules` runs keisense/verify/rules.py on every GDS under build/gds. It flattens the
layout, extracts nets from diffusion, poly, contacts and the metal stack with KLayout, and
prints one line for each finding, naming the cell and the place in um. Its last line gives the
number of layouts and of matched rows it read.

| rule | finding printed |
|---|---|
| a matched row has a dummy at both ends | missing dummy at the left (right) end of the row |
| the two devices of a pair (equal finger counts) have equal drain area, drain perimeter and count of gate edges on the drain | pair halves differ in drain area (perimeter, gate edges) |
| a matched-group marker covers a gate | matched-group marker over no gate |
| every diffusion with a gate lies inside the opening of a closed ring | ring gap, or no ring around the diffusion |

Whether devices are matched is the designer's intent, which the geometry does not show: two
equal devices side by side on one diffusion may be a pair or the NMOS halves of two
inverters. So every matched primitive (`abba_pair`, `cross_pair`, `ratioed_mirror` and the
dense `dense_abba`, `cross_quad` and `dense_cross`) draws a
marker over its diffusion on the kit's recognition layer (Recog, 99/0), and the check reads a
matched row as the fingers of one diffusion whose gates lie under a marker. No rule of the
kit's KLayout DRC and LVS decks reads that datatype and the kit's Magic rules ignore it on
input, so the marker changes nothing in DRC, LVS or extraction (signoff run of the primitive
grid on 2026-12-23: drc, lvs and pex pass on all 38 cells). A `device_row` or `dense_row` draws no marker and
is a plain row, whatever it holds, so it needs no dummies even when it has two equal devices,
a shared gate, fingers split by another device or a device whose source is its drain. A
matched row ends at its marker, so a plain device that shares the diffusion, such as the
sense amplifier's preamplifier tail beside the input pair, is not read as a missing dummy.

A dummy is an end finger of a matched row whose gate sits on the net of its outer region,
where that net also reaches another region of the row and is the gate of no inner finger. A
diode-connected device at an end, whose gate is its own outer drain, is therefore no dummy,
and a pair of diode-connected devices drawn without dummies is reported. The mirror's
diode-connected reference fingers lie inside the row and are no dummies either. Two devices
count as a pair when they have equal finger counts and share one net, and either the dummies
sit on that net or, as in the dense pairs, on a rail that neither device touches. A series
stack (an input device under its latch device), whose dummies sit on the tail that one of its
devices touches, is checked for dummies but not compared as a pair. Drains are measured under
the marker only. tests/test_dense.py reads every dense pair of the grid as matched and clean,
reports a dense pair with its dummy gate taken out at either end, and reports the halves of a
dense A A B B B B A A whose first A drain is moved out to the end beside the dummy, with its
source on the rail and off it.

Seven plain rows of a random draw of ringed `device_row` cells, each of which passed the kit's
DRC deck and LVS, were once reported for missing dummies. Six hold a device whose source is
its drain, and one a diode-connected device in series with the device its gate drives. They
stand in tests/cases/rule_check/plain_rows.toml, and tests/test_rules.py draws each and
requires no finding and no matched row.

A ring is closed when its diffusion is one shape with a hole. A gap of a single 5 nm grid step
already breaks the hole, and the gap is located by closing the ring shape over 1 um.

On the reference pair the check finds 0.38 um2 of drain diffusion, 3.52 um of drain perimeter
and four gate edges on each drain. The layout that the plan's review refused (A B B A with one
finger a letter, device A owning both drains next to the dummies) reports 0.38 against
0.19 um2, 3.52 against 1.76 um and 4 against 2 gate edges (tests/test_rules.py).

Three faults of signoff/primitives.toml guard the check. ring_gap cuts 0.5 um out of one side
of every ring and must make `make check-rules` print "ring gap", missing_dummy leaves out
the left dummy gate of every matched row and must make it print "missing dummy", and
dense_missing_dummy leaves out the right dummy gate of every dense diffusion, with the same
finding required. All are patches under tests/faults/. With dense_missing_dummy applied by
hand on a copy, the check reported the right end of all ten dense matched rows.

## Comparison with the kit's PCells

`make pcell-compare` (keisense/verify/pcell.py) draws every bare primitive of the grid in one
layout, and every device record of those cells as the kit's SG13_dev PCell (w, l and ng given
as strings) in another. Both are extracted with the kit's KLayout LVS deck in net-only mode,
with the deck's merging of parallel devices switched off so that each finger stays a device.
Our fingers are grouped by their gate net and their two diffusion nets, the kit's by the region
of the PCell they belong to, and W, L and the finger count must agree for every device. The
run of 2026-12-23 found all 108 devices of the 38 cells equal, the dense ones and the dummies
included, and a later run with the two `mos_across` cells all 110 devices of 40 cells.

A few things about the kit matter here. The PCell accepts m but draws one copy, so m copies
are placed side by side. The deck finds no PMOS outside NWell, so each bare PMOS cell is given
a well on our side. The PCell rounds w / ng down to the grid while our records round to the
nearest step, so the records' own total width is passed to it; given w = 1 and ng = 3 the PCell
would draw 0.99 um where our record says 1.005 um. No grid point has such a width.

## Not covered yet

- A matched group drawn without its marker is read as a plain row, so its dummies go
  unchecked. tests/test_rules.py checks that each matched cell of the grid carries its marker
  and tests/test_sense_amp_layout.py that the sense amplifier holds its four matched rows.
- The rule check reads one diffusion at a time. The split cross pair, one device on each of two
  diffusions under one marker, gets the dummy rule on each but not the halves rule.

- With the right dummy of a one-finger `dense_cross` on the rail taken out, the rail merges
  with B's drain, which is A's gate, so the intact left dummy is no longer read as one and is
  reported too (dense_missing_dummy on ringed_dense_cross_nmos_w150n_l130n_nf1).
- The one-sided dense pairs are not balanced in wiring (the section above), and no rule of the
  check compares the two halves' metal.
- The PCell comparison matches nets by connectivity alone, so in a symmetric cell it cannot
  tell A from B. Bulk nets, rings, via stacks and junction areas are not compared.
- No bench measures the PMOS pairs, the cross-coupled pairs or mirrors other than the
  reference. They are checked in DRC, LVS, extraction and the rule check only.
- The finger-form netlist reads every device of a `device_row` as an inner one, though the
  devices at the ends of a row without dummies own an end region.
- Wire resistance is not extracted (signoff's default parasitics are capacitance only).
