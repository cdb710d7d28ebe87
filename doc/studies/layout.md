# Layouts of the sense amplifier

keisense/blocks/sense_amp_layout.py draws the default double-tail from shared-diffusion rows
(keisense/blocks/sense_amp_plan.py) inside one p+ ring with an n+ tap strip in the n-well,
and routes every net on a grid (0.46 um pitch): Metal2 vertical, Metal3 horizontal and Metal4
where the rows' Metal2 drain straps block a column. FN, FP, X and SAE are routed first and the
supplies last. BL, BLB, SAE, Q, QB, VDD and VSS are labelled on metal in the top cell. Each
run of plain devices in a row is a device_row primitive (keisense/primitives/device_row.py)
drawn with the orientation, source and gate tracks that the plan gives it, and each matched
group is its abba_pair or cross_pair primitive, so every gate of the block is drawn by a
library primitive (tests/test_sense_amp_layout.py).

A layout plan (LAYOUTS in keisense/blocks/sense_amp_layout.py) names the rows, the shelves
they stand on, whether the shelves are centred, and the Metal1 space from the input pair's
source straps to its gate tracks. `make views` draws the default plan, spaced, into
build/gds/sense_amp.gds, and `make views LAYOUT=NAME` another, which signoff/sense_amp.toml
then judges on its extraction.

![The default layout, spaced](layout.png)

The picture is written by `make picture` (`python -m keisense.views.picture
build/gds/sense_amp.gds doc/studies/layout.png --width 1400`, keisense/views/picture.py) from
the default plan.

## Three recorded attempts

Each plan was judged with `signoff run signoff/sense_amp.toml --only drc,lvs,pex,spec` on its
own copy of the project after `make views LAYOUT=NAME` (2026-12-22 for first, 2026-12-23 for
the others, 2 cores each), with signoff's 40 samples for the offset rows. drc, lvs and pex pass
on all four. Wiring is the extraction's capacitance with each coupling counted once, the
supplies' coupling to each other left out.

| plan | what changes | area (um2) | wiring (fF) | offset_sigma (mV) | offset_3sigma (mV) | decision_errors | resolve_time (ps) | kickback (mV) | energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| first | rows packed from the left | 226.96 | 68.1 | 17.75 / 20.08 / 24.03 | -71.40 / +72.76 | 0 | 937.3 | 46.8 | 179.6 |
| first_spaced | the input pair's gate tracks 0.54 um from its source straps, not 0.18 | 241.26 | 62.9 | 13.19 / 15.08 / 20.00 | -79.41 / +40.59 | 0 | 917.1 | 26.9 | 175.7 |
| spaced (default) | spaced input pair, and shelves of 640 orders tried | 241.26 | 61.2 | 13.49 / 14.92 / 20.48 | -63.45 / +59.44 | 0 | 905.6 | 23.1 | 172.0 |
| merged | spaced input pair, output inverters in the latch rows | 219.39 | 67.2 | 15.70 / 18.44 / 21.71 | -56.64 / +73.62 | 1 at ss_hot | 881.8 | 23.7 | 184.5 |

The offset sigmas are at tt, -40, 27 and 125 C; offset_3sigma is at 125 C, the worst
temperature of each plan; the other rows are the worst of the nine corners (resolve_time and
energy at ss_hot and ff_hot, kickback at fs_cold). The limits are the specification's: 10 mV,
+-30 mV, 0, 400 ps, 20 mV, 80 fJ and 60 um2.

- first_spaced. In the first layout BL and BLB each couple 3.07 and 3.14 fF to T, the input
  pair's common source, mostly along the pair's own Metal1 gate tracks, which ran 0.18 um
  (M1.b) from its source straps. With 0.54 um (abba_pair's track_space, the design's
  input_track_space) the coupling falls to 1.08 fF each and kickback from 46.8 to 26.9 mV. The
  input row grows by 0.72 um, 14.3 um2.
- spaced. A loop over sense_amp_layout(shelves=..., centre=...), run once and not kept in the
  project, drew and routed 640 arrangements of the seven rows with the input pair at M1.b
  (rows of each kind on one to three shelves in every order, from the left or centred); 350
  routed. They were ranked by routed length weighted towards OA and OB, then FN and FP, and
  the imbalance of OA and OB. The first six were drawn again with the spaced input pair and
  extracted; five routed, and the one with the least wiring became the default: kickback 23.1 mV,
  energy 172.0 fJ, the widest offset spread 63.45 mV. Its routed lengths differ from the
  first layout's by a few per cent only, and OA and OB hold 10.37 and 11.11 fF against 8.88
  and 11.42 fF: no order of these rows shortens OA and OB much.
- merged. The output inverters' halves moved beside the latch pairs whose nodes drive them,
  so that OA, OB, LN and LP each stay within two rows. The block shrinks to 219.39 um2, but the
  router's runs to the rows' ends put 11.98 and 10.29 fF on OA and OB, and at ss_hot one of the
  decision bench's decisions is wrong. It is the worst of the three.

On the default the swing bench's run at 5 mV finds no output rise within its window at any
corner (resolve times of 893 ps at 10 mV and 654 ps at 50 mV at tt), and signoff voids the
run's other figures with it, so the swing study's stretch rows are not measured; on the first
layout this happened at ss_hot only. The swing study needs a longer window first.

## Kickback against offset

The default misses kickback by 3.1 mV. Six variants of it were drawn in scratch copies of the
project, each with the LayoutPlan's input track space or DoubleTailSizes.cancel_w changed, and
judged with `signoff run signoff/sense_amp.toml --only drc,lvs,pex` and `signoff sim
signoff/sense_amp.toml decision` on the extraction (2026-12-23, 2 cores each); where the
offset was run, it is signoff's 40 samples at tt, 125 C.

| track space (um) | cancel_w (um) | kickback (mV) | resolve_time (ps) | energy (fJ) | offset sigma / mean - 3 sigma (mV) | area (um2) |
|---|---|---|---|---|---|---|
| 0.54 (default) | 0.6 | 23.1 | 905.6 | 172.0 | 20.48 / -63.45 | 241.26 |
| 0.72 | 0.6 | 20.5 | 855.5 | 167.5 | 20.60 / -73.23 | 248.41 |
| 0.72 | 0.675 | 18.1 (met) | 919.8 | 176.5 | 28.23 / -103.09 | 250.50 |
| 0.54 | 0.675 | 20.5 | 910.0 | 172.4 | not run | 243.35 |
| 0.54 | 0.75 | 22.8 | 897.9 | 172.7 | not run | 243.15 |
| 0.54 | 0.9 | 29.2 | 914.6 | 176.5 | not run | 243.94 |
| 0.9 | 0.6 | 20.6 | 929.8 | 177.3 | not run; drc fails | 255.56 |

The bitline dips as T falls and rises again when SAE falls and X returns: a wider cancelling
device trims the dip and raises the rise, which at 0.75 um sets the worst case at ff_cold. The
one variant that met kickback (0.72 um and 0.675 um) read 28.23 mV of sigma over the same 40
samples, so the cancelling devices' own mismatch, which returns unequal charge to the two
bitlines, refers strongly to the input; on the schematic the same sizes gave 17.6 mV of
kickback and 80.9 fJ, past the energy row. The default stays at 0.54 um and 0.6 um. With a
0.9 um track space the router left one Metal2 space under M2.b at (9.383, 6.192), which drc
reported: a listed miss of the router (signoff/pending); the default's routing is clean.

## The default layout over 300 samples

`make mc NETLIST=extracted` (`python -m keisense.studies.monte_carlo --samples 300 --netlist
extracted`, samples 1 to 300, 2026-12-23 on 6 cores, 13 min 52 s) on the default layout, beside
the first layout (2026-12-22) and the schematic (`make mc`, doc/studies/sizing.md):

| temperature | schematic sigma (mV) | first layout sigma (mV) | spaced sigma (mV) | spaced 95 % interval (mV) | spaced mean (mV) | spaced mean - 3 sigma / + 3 sigma (mV) |
|---|---|---|---|---|---|---|
| -40 C | 10.12 | 15.45 | 14.87 | 13.77 to 16.16 | +3.78 | -40.83 / +48.39 |
| 27 C | 10.43 | 16.40 | 16.51 | 15.29 to 17.95 | +2.28 | -47.25 / +51.81 |
| 125 C | 11.66 | 23.34 | 19.86 | 18.39 to 21.60 | -1.42 | -61.02 / +58.17 |

The first layout's means were -3.31, -5.83 and -7.47 mV and its widest spread -77.48 mV at
125 C; the schematic's mean is +0.5 mV.

## What sets the offset after extraction

keisense/studies/parasitics.py (`python -m keisense.studies.parasitics --netlist FILE`, outside
CI, tests/test_parasitics.py) runs the offset bench at tt, 125 C over signoff's 40 samples on
copies of the extracted netlist, each given to signoff sim as the schematic (`-D
schematic=COPY --schematic`): the first copy corrects the source areas of the next section,
and each further copy also leaves out every capacitor on the named nets. Run on the first
layout's and on the default's extracted netlists (2026-12-23, 3 cores each):

| copy | first layout: sigma / mean (mV) | spaced: sigma / mean (mV) |
|---|---|---|
| as extracted (signoff run, the table above) | 24.03 / - | 20.48 / - |
| source areas corrected | 22.01 / -8.77 | 17.59 / +4.58 |
| and no capacitor on OA and OB | 12.19 / +8.01 | 10.86 / +6.31 |
| and none on FN and FP | 19.20 / -36.41 | 17.49 / +2.53 |
| and none on T | 17.91 / -13.28 | 15.27 / +5.39 |
| and no capacitor at all | 11.41 / +1.30 | 10.01 / +1.65 |

The wiring on OA and OB, the latch's nodes that the coupling pair holds low, sets most of the
extracted offset: without it the sigma falls nearly to that of the netlist with no wiring at
all. That netlist still reads 10 to 11.4 mV against 8.96 mV on the schematic over the same
samples, since the extraction draws mismatch for each finger of every device and carries the
drawn source and drain areas. The OA and OB wiring comes both from the rows (the latch pairs'
tracks and the coupling pair's drain straps span each primitive, about 21 um of Metal1 and
Metal2 a node) and from the routes between four rows, about 43 um a node. With the mean of the
second column, the routing's imbalance moves the systematic offset by several mV between
copies, which signoff's 40 samples cannot separate from the spread.

## The extraction's source areas

In every extraction, the devices whose source is their drain (the end dummies tied to T, TL
and VSS, and the cancelling devices on X) carry the Metal1 area and perimeter of that net as
their source area: as = 9.0879 um2 and ps = 76.12 um on a dummy of T, 4.39 um2 on TL and 1.71
um2 on X. By hand from the drawing, the Metal1 of T is 9.088 um2 (80.6 um of perimeter), that
of TL 4.394 um2 and that of X 1.701 um2, while the whole input row's diffusion is 14.1 x 0.3 =
4.2 um2. We read it as Magic's fallback for a device whose two diffusion terminals are one
node: the kit's extraction rules leave the diffusions without a resistance class (their
lines are commented out), and the figures match the net's Metal1 class; we
have not traced it in Magic's source. The junctions add about
8 fF on T and 5 fF on TL at zero bias. With the source areas corrected on the first layout
(`signoff sim signoff/sense_amp.toml decision --schematic` on the corrected copy, 2026-12-23)
the decision bench gave 865.1 ps, 47.2 mV and 160.5 fJ against 937.3 ps, 46.8 mV and 179.6 fJ:
the areas cost about 70 ps and 19 fJ, and each row stays missed without them. signoff judges
the rows on its own extraction, so the figures above are those of record.

## The first layout

### Sign-off of the drawing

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

### The rows after extraction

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
OB, and the copies of the extraction below show that the wiring of OA and OB sets most of the
offset. The kickback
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
expect it from the routing's imbalance (OA and OB 2.5 fF apart); the copies of the extraction
below move the 40-sample mean by several mV as each net's wiring is left out, but no run has
measured the imbalance's share alone.

## The project's rule check

keisense/verify/rules.py reads the block's two-device rows (the halves of the inverters, the FN
and FP precharge devices) as pairs without dummies, and the preamplifier's tail, which shares
the input pair's diffusion, as a missing end dummy: ten findings on the first layout and ten
on the default (`make check-rules-block`, 2026-12-23). It needs to
tell a block's matched pairs from its plain rows before it can gate the block, so `make
check-rules` still gates the primitive grid only, `make check-rules-block` prints the block's
findings in every `make test`, and signoff/pending lists the miss.

## Faults

Three faults of signoff/sense_amp.toml plant the specification's layout faults in a copy of
the project.

| fault | how it is planted | must fail | result |
|---|---|---|---|
| outputs_shorted | after `make views`, tests/layout_edits.py joins Q and QB on Metal5 through a via stack from each net's Metal2, in the built GDS | lvs | caught |
| poly_spacing | tests/faults/poly_spacing.patch moves the poly pad of the second gate of row 5's first device row 0.1 um towards its neighbour, 0.17 um apart against Gat.b's 0.18 um | drc | caught: one Gat.b violation (`signoff run --only drc` on the patched default, 2026-12-23) |
| input_w_halved | tests/faults/input_w_halved.patch keeps every other A letter of an ABBA pair of 12 or more fingers a side, so the input pair's BL device is drawn and netlisted with 6 of its 12 fingers | offset_3sigma | not countable: the row fails without the fault |
| input_w_halved_decisions | the same patch | decision_errors | caught |

On the default layout, `signoff run signoff/sense_amp.toml` in a clean-clone CI run
(2026-12-23, 2 cores, 723 s for the four faults) caught outputs_shorted, poly_spacing and
input_w_halved_decisions, and listed input_w_halved as open. On the first layout, LVS of the
input_w_halved copy passed, its extracted netlist held 6
fingers of 0.3 um on the BL gate against 12 on BLB, and under the fault the offset over
signoff's 40 samples had a mean of +51.0, +54.6 and +58.0 mV at -40, 27 and 125 C and mean +
3 sigma reached 126.03 mV, against 72.76 mV without it (`signoff run signoff/sense_amp.toml
--only faults`, 2026-12-22). signoff counts a fault only where it turns a passing item into a
failing one, and offset_3sigma fails on every layout here, so that entry stays in
signoff/pending. The same patch pushes the systematic offset past the decision bench's 50 mV,
which the second entry catches through decision_errors.

## Where this leaves the rows

After three recorded attempts every binding row but decision_errors stays missed after
extraction, each in signoff/pending with the default's figure. The analysis above says why:
the offset is set by the wiring of OA and OB, which neither the shelf order nor merging the
rows shortened, kickback is within 3.1 mV of its limit and meets it only at a cost in offset,
and energy, area and the
300-sample offset were already out of reach on the schematic (doc/studies/sizing.md). What
would move them is a change of the circuit for its wiring, not another order of these rows:
a latch whose OA and OB load is known when it is sized (the wiring allowance of the sizing
study put 34.4 fF on the whole block, the extraction holds 61.2 fF), primitives whose straps
do not span the whole pair, and a floorplan laid out as mirror images about one axis, which
the pair primitives, symmetric under a half turn, do not give yet.
