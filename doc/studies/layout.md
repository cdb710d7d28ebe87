# Layouts of the sense amplifier

keisense/blocks/sense_amp_layout.py draws the double-tail of the shelf and mirrored plans from
shared-diffusion rows (keisense/blocks/sense_amp_plan.py) inside one p+ ring with an n+ tap
strip in the n-well, and routes every net on a grid (0.46 um pitch): Metal2 vertical, Metal3
horizontal and Metal4 where the rows' Metal2 drain straps block a column. The dense plans,
the default among them, draw dense rows and use the same router. BL, BLB, SAE, Q, QB, VDD and
VSS are labelled on metal in the top cell. Each run of plain devices in a row is a device_row
or dense_row primitive drawn with the orientation, source and gate tracks that the plan gives
it, and each matched group is its abba_pair or cross_pair primitive, so every gate of the
block is drawn by a library primitive (tests/test_sense_amp_layout.py,
tests/test_dense_layout.py).

A layout plan (LAYOUTS in keisense/blocks/sense_amp_layout.py) names the rows and where they
stand. The shelf plans (first, first_spaced, spaced, merged) stack rows on shelves, NMOS below
and PMOS above, and the mirrored plan lays the block out as mirror images about one line. The
dense plans (keisense/blocks/sense_amp_dense_mirrored.py and sense_amp_dense.py) draw dense
rows about one spine. The default since 2026-12-24 is the double-tail with isolated inputs on
the dense mirrored plan (`LAYOUT=isolated`, the next section). The mirrored plan was the
default from 2026-12-23, and the sections on it below call it the default. `make views` draws
the default into build/gds/sense_amp.gds, and `make views LAYOUT=NAME` another, which
signoff/sense_amp.toml then judges on its extraction.

![The default layout, isolated inputs on the dense mirrored plan](layout.png)

The picture is written by `make picture` (`python -m keisense.views.picture
build/gds/sense_amp.gds doc/studies/layout.png --width 1400`, keisense/views/picture.py) from
the default plan.

## Isolated inputs, the default

Over 300 samples the mirrored plan misses offset_sigma (11.00 to 12.38 mV, "Over 300 samples"
under "The mirrored layout"), and on bitlines of exactly 100 fF it kicks 20.65 mV at ff_cold. The
offset-first sizes close the offset (section "Offset-first sizes on the dense plan"), but at
that input size no cancelling design holds kickback. On exact 100 fF the dense plan with
cancelling devices read 34.19 mV, the same sizes on the mirrored plan 34.44 mV at 466.87 um2,
faster X drivers 39 to 65 mV, and an ideal cancelling edge (a behavioural X of 1.2 V less the
mean of FN and FP) with cancelling devices of 1.0 to 2.1 um still 26 mV or more. These were
scratch copies run through the decision bench on their extractions (2026-12-24). So the
default now keeps the input pair's charge off the bitlines instead of cancelling it.

Each input gate (G, GB) is fed from its bitline through two PMOS switches in series. The
bitline switch (BL to MG) is gated by SAE and opens as SAE rises. The gate switch (MG to G) is
gated by GC, SAEB inverted by an inverter of its own side, so it opens a little later and
closes again only once SAEB has risen after SAE falls. While SAE is high the input pair's
channel charge and the Miller charge of FN and FP land on G and GB, each held by a
2.0 / 0.6 um NMOS capacitor to VSS, and not on the bitlines. A 0.15 / 0.13 um PMOS with source
and drain on the bitline and its gate on SAEB takes back part of the charge that the bitline
switch leaves on the line as it opens. The cancelling devices and X are gone, and the FN-FP
equaliser stays.

`DENSE_ISOLATED` (IsolatedDoubleTailSizes in keisense/blocks/sense_amp.py) holds the sizes,
and `mirrored_layout(DENSE_ISOLATED)` in keisense/blocks/sense_amp_dense_mirrored.py draws
them on the dense mirrored plan.

| device group | size (W / L) | rows |
|---|---|---|
| input pair | 7.2 / 0.13 um, 8 fingers a side, ends split (ABBABAAB) | spine |
| preamplifier tail | 0.3 / 0.13 um, 2 fingers | spine |
| coupling pair | 3.6 / 0.13 um, 4 fingers a side | spine |
| latch NMOS pair | 0.6 / 0.13 um | spine |
| latch PMOS pair | 1.8 / 0.15 um, 4 fingers a side | spine |
| equaliser | 0.15 / 0.13 um PMOS across the spine | spine |
| gate capacitors | 2.0 / 0.6 um NMOS, G and GB to VSS | 4, 5 |
| bitline and gate switches | 0.6 / 0.13 um PMOS each | 12, 13 |
| switch dummies | 0.15 / 0.13 um PMOS, source and drain on the bitline, gate SAEB | 12, 13 |
| GC and GCB inverters | 0.3 / 0.13 um NMOS, 0.6 / 0.13 um PMOS | 4, 5 and 12, 13 |
| SAE inverter | 0.9 / 0.13 um NMOS, 0.3 / 0.13 um PMOS, drawn in halves | 4, 5 and 12, 13 |
| latch tail | 3.0 / 0.13 um PMOS, drawn in halves | 10, 11 |
| FN and FP precharge | 0.15 / 0.13 um PMOS | 10, 11 |
| output stage | 0.3 / 0.13 um NMOS throughout; 0.15 / 0.13 um PMOS inside, 0.8 / 0.13 um at Q and QB | 6, 7 and 10, 11 |

Every row off the spine stands above it with its mirror image below: the gate side's NMOS
(gate capacitor, GC inverter, half the SAE inverter) over the input pair, the output
inverters' NMOS over the latch NMOS pair, the precharge and output PMOS with half the latch
tail over the latch PMOS pair, and the switches with the GC inverter's PMOS and half the SAE
inverter's over the equaliser. G and GB, MG and MGB and GC and GCB route as mirrored pairs
beside FN and FP, OA and OB, BL and BLB, LN and LP and Q and QB, and T, VSS and VDD are drawn
symmetric about the spine, like SAE and SAEB. A pair whose symmetric route fails is an error
here rather than a second try with the net moved to the front. The block is 30.51 x 12.22 um,
372.83 um2 with the ring.

The input pair splits its row's ends because, with device A next to both end dummies, the
extraction gave G 0.497 fF to T against 0.430 fF for GB. ABBABAAB puts one A and one B at
the ends (keisense/primitives/matched.py, `abba_pair(..., split_ends=True)`), and the grid
holds a ringed copy of 2.4 um fingers for signoff's primitive checks.

### How the isolated design was found

These variants were screened on scratch copies of the plan, each after `signoff run
signoff/sense_amp.toml --only drc,lvs,pex`, with the decision bench at the nine corners and
the offset over the first 60 samples of `python -m keisense.studies.monte_carlo --netlist
extracted` (2026-12-24). They are screening runs of 60 samples, and only the chosen design was
then run over 300 samples (below) before its one signoff run.

| change | what it did |
|---|---|
| one delayed SAE for both gate switches, routed beside one side more than the other | a mean offset of about -10 mV |
| a GC inverter a side, the SAE inverter and latch tail in halves | every clock net meets both nets of each pair alike (the chosen design's mean is +0.7 to +1.2 mV) |
| output stage at 0.8 um PMOS and 0.3 um NMOS at Q and QB, 0.3 um NMOS inside | resolve at ss_hot from 907 to 792 ps |
| latch NMOS pair at 0.6 um | a decision near the threshold resolves by 0.62 ns, so the early and settled reads agree (0.58 mV rms apart over 60 samples) |
| switches at 0.6 um, from the planning probe's 0.3 um | a smaller sigma |
| gate capacitors at 2.0 / 0.6 um | a smaller mean offset than the other widths tried |
| T, VSS and VDD routed symmetric | the chosen design |

Three attempts precharged T to VDD from SAE, so that the gates come back nearer the bitline
level when the switches close. G returned to 1.21 V, but the energy rose to 339 to 376 fJ at
ff_hot and the early and settled reads parted by 3.2 to 13.7 mV rms, so T is not precharged.

### The signoff run

`signoff run signoff/sense_amp.toml -j 5` on the isolated default (2026-12-24, the spec rows
1126 s and the faults 1338 s): drc, lvs, pex, lef and rebuilt pass. Its rows stand in
doc/sense_amp.md ("The rows after extraction"). offset_sigma reads 6.84, 6.18 and 6.14 mV at
-40, 27 and 125 C and offset_3sigma 21.58 mV, and the settled read 6.15 mV and 20.31 mV at
worst. There is no decision error at the nine corners, and kickback is 6.82 mV at fs_hot.
resolve_time (793.7 ps at ss_hot), energy (313.5 fJ at sf_hot, 313.1 fJ at ff_hot) and area
(372.83 um2) stay missed. The energy is about 12 % above the dense plan with cancelling
devices at the same input size (280.4 fJ at ff_hot), and most of its rise over the mirrored
plan's 186.3 fJ is that input size.

The offset benches were changed for this design's run time, not its figures. A run of
offset.sp took 11.8 s and of offset_settled.sp 37.8 s on the extraction, and the W-halved fault
runs its 120 offset runs on one core, which would not fit CI's hour on 2 cores. Both benches
now step the bitline sources with `alter` instead of reparsing the deck, and the settled bench
stops each decision at breakpoints once Q and QB are half the supply apart, 7.3 and 13.3 s on
the same sample. On the judged extraction the new decks give the same offset as the old on 113 of 120
early and 115 of 120 settled samples, and one bisection step (0.073 mV) apart on the rest
(`signoff sim signoff/sense_amp.toml offset offset_settled --samples 40`, 2026-12-24).

### Over 300 samples

`python -m keisense.studies.monte_carlo --samples 300 --seed 0 --netlist extracted --jobs 6`
(the same as `make mc NETLIST=extracted`, samples 1 to 300 at tt) on the extraction of the
signoff run (2026-12-24):

| temperature | sigma (mV) | 95 % interval (mV) | mean (mV) | mean - 3 sigma / + 3 sigma (mV) |
|---|---|---|---|---|
| -40 C | 7.39 | 6.85 to 8.04 | +0.86 | -21.32 / +23.05 |
| 27 C | 7.32 | 6.77 to 7.95 | +0.71 | -21.24 / +22.66 |
| 125 C | 7.60 | 7.03 to 8.26 | +1.19 | -21.59 / +23.98 |

Every interval lies under the project's 8.5 mV target and mean + 3 sigma is within 24 mV, so the
offset rows hold with margin. A first run with the earlier offset deck, on an extraction of the
same layout, read the same sigmas.

### Kickback over 40 samples

`python -m keisense.studies.kickback_spread --jobs 6` (the decision bench at ff_cold over
40 mismatch samples, seed 7, 2026-12-24) reads 5.20 to 6.09 mV, mean 5.61 mV, none over 20 mV
and no decision error. What remains is the switches' own feedthrough as SAE and GC move.

### The plan's conditions for isolated inputs

The plan sizes isolated inputs against restore, history, tracking and edge-order conditions
before offset, energy or speed. The default meets the gate restore condition at tt only, on the
limit, and misses the others except kickback. Each miss stands in signoff/pending.

| condition | limit | on the extracted default | run |
|---|---|---|---|
| gate restore | time constant at most 200 ps, a fifth of a 1 ns precharge | about 200 ps at tt and 280 ps at ss_hot | G - GB decaying with SAE held low after a 200 mV decision (below) |
| history | shift of at most 5 mV | -55.74, -144.07 and -72.22 mV at tt, ss_hot and ss_cold | `python -m keisense.studies.history` |
| tracking | at least 0.9 at every corner, 10 to 80 uA | 0.72 to 0.82 at 10 uA, 0.31 to 0.40 at 80 uA | `signoff sim signoff/sense_amp.toml tracking` |
| edge order | switches closed and lines within 1 mV 200 ps after SAE falls | closed 288 to 521 ps after SAE falls, lines then 23.1 to 29.0 mV off | `signoff sim signoff/sense_amp.toml reconnect` |
| kickback over 40 samples | every sample under 20 mV | 5.20 to 6.09 mV | above |

While SAE is high the gates droop. At tt after a 200 mV decision of BL high, G falls from 1.2
to 0.85 V and GB from 1.0 to 0.62 V (a transient of the history bench's deck at vd = 0). They
return only once GC has fallen, through two 0.6 um switches in series, and with SAE held low
G - GB decays from 215 mV at 1.52 ns to 25.2, 2.1 and 0.17 mV at 1, 1.5 and 2 ns after SAE
fell at tt, and to 49.1, 8.3 and 1.1 mV at ss_hot, a time constant of about 200 and 280 ps.
A hand figure agrees: taking about 4.5 kOhm for each 0.6 / 0.13 um switch in triode at 1.2 V of
gate drive, and about 22 fF on G (the gate capacitor, the input gate and wiring), the two
switches in series give 9 kOhm times 22 fF, about 200 ps.

The history study (`python -m keisense.studies.history --netlist` on the extraction, one 1 ns
precharge after 200 mV of each sign, 2026-12-24):

| corner | with the equaliser: after BL high / after BLB high (mV) | shift (mV) | without it (mV) | shift (mV) |
|---|---|---|---|---|
| tt | -26.111 / +29.626 | -55.737 | -51.965 / +54.016 | -105.981 |
| ss_hot | -70.056 / +74.011 | -144.067 | -109.606 / +111.511 | -221.117 |
| ss_cold | -34.680 / +37.537 | -72.217 | -69.470 / +70.276 | -139.746 |

The block leans hard towards repeating its last decision, and the equaliser halves that. Copies
of the history deck with a longer precharge (SAE low for 1.5 or 2 ns, the bitlines changed in
its middle, the same bisection) read:

| corner | 1 ns (mV) | 1.5 ns (mV) | 2 ns (mV) |
|---|---|---|---|
| tt | -55.74 | -11.94 | -3.08 |
| ss_hot | -144.07 | -33.84 | -9.59 |
| ss_cold | -72.22 | -16.19 | -4.17 |

So the shift is under 5 mV with a 2 ns precharge at tt and ss_cold, and ss_hot needs more.

Tracking (benches/sense_amp/tracking.sp: BL discharged by a current sink for the time that
takes 70 mV off 100 fF, ending as SAE rises, and G - GB over BL - BLB at SAE):

| current | tt | worst corner | best corner |
|---|---|---|---|
| 10 uA | 0.766 | 0.721 at ss_hot | 0.816 at ff_cold |
| 20 uA | 0.618 | 0.563 at ss_hot | 0.688 at ff_cold |
| 40 uA | 0.463 | 0.416 at ss_hot | 0.532 at ff_cold |
| 80 uA | 0.345 | 0.312 at ss_hot | 0.399 at ff_cold |

A first-order follower of 200 ps, ramped for 700 or 87.5 ps and then left 57 ps to SAE at
VDD/2, gives 0.79 and 0.39 at 10 and 80 uA, within 0.05 of the tt column. A read in which the cell current develops the difference just before SAE therefore
meets the latch with about half of it at 40 uA, and the column's SAE timing must count the
difference at the gates.

The reconnection bench (benches/sense_amp/reconnect.sp) holds the bitlines floating until
850 ps after SAE falls. The gate switches close 288 ps (ff_cold) to 521 ps (ss_hot) after SAE
falls, after the kickback row's 200 ps window, and between then and 800 ps the lines stand
23.1 to 29.0 mV (fs_hot) off their level before SAE rose on the first cycle and 14.6 to
24.1 mV on the second. The kickback row does not see this step, so a column must hold its
bitline precharge on until the switches have closed. Two checks of these figures, by hand on
the bench's own transient at tt: just before GC falls, G stands at 1.024 V and BL at
1.2015 V, so charge sharing of about 22 fF on G with the 100 fF line moves BL by
22 / 122 x 177 mV = 32 mV, against the 26.3 mV that BL falls by; and the history deck, whose
SAE is an ideal 20 ps edge, puts GC's fall 345 ps after SAE's at tt, against 369 ps here.

The W-halved fault is about six times weaker on isolated inputs (fifth review, W3). In the
fault run of the signoff run above, device A at half width moves the offset by 2.9, 4.1 and
10.2 mV on average over signoff's 40 samples at -40, 27 and 125 C. offset_3sigma still fails
at 125 C (34.51 mV), so input_w_halved is caught, but no decision of the 50 mV decision bench
fails, and input_w_halved_decisions is a listed miss.

## The mirrored layout

### Why all pairs stand on one line

Two nets can be drawn as exact mirror images only if neither crosses the mirror's axis: a
wire that crosses it is its own image there, so FN's image would meet FN. The pair
primitives put device A's drain strap and gate track above the middle of their diffusion and
device B's below, at the same distances (abba_pair and cross_pair, checked on the drawn
ports), so each pair's pins are mirror images about the pair's own centre line. The mirrored
plan therefore stands every matched pair on one line, the spine: the input pair with the
preamplifier's tail, the coupling pair and the NMOS latch pair at the left, the PMOS latch
pair at the right in the n-well. FN, FP, OA, OB, BL and BLB then have all their pins of the
A side above the spine and of the B side below it. Each plain device of the A side (the BL
cancelling device, the output inverters' halves driven by OA, the FN precharge) has its B
partner drawn alike and placed as its mirror image below the spine (Cell.place with reflect),
so LN and LP, Q and QB have mirror-image pins as well. The devices of nets without a partner
(the SAE inverter, the X driver, the latch's PMOS tail) stand above or below the spine
where the rows leave room. The n-well spans the PMOS rows with an n+ tap strip along its top
and its mirror image along its bottom.

### How it is routed

The router's grid on this plan is symmetric about the spine. Each pair of MIRROR_PAIRS is
routed as one (Router.route_pair): the A net keeps to its side, a node is free for it only
where the mirror image is free for the B net, and every wire and via is drawn with its image
for the B net. The pairs are routed first; every later net pays a price on the nodes beside
their wires, and steps along the spine on Metal3 cost less for those nets, where a wire lies
as near FN as FP. The clock nets SAE and SAEB are then drawn mirror-symmetric about the
spine (Router.route_symmetric): a node is free only where its image is free too, and each
path is drawn with its image wherever that image meets the net's metal, so that none of it
floats. Where no such route exists a net is routed as any other. tests/test_mirrored_layout.py
checks that the drawn wires of each pair are mirror images, that each pair keeps to its side,
that the pins, grid, ring and well are symmetric, and the router's and packer's refusals.

On the default's extraction each pair of nets holds nearly the same capacitance, coupling
counted on both nets (fF), against the spaced plan's:

| pair | mirrored | spaced |
|---|---|---|
| FN / FP | 8.41 / 8.10 | 7.76 / 7.06 |
| OA / OB | 7.16 / 7.28 | 10.37 / 11.11 |
| LN / LP | 3.90 / 3.55 | 4.78 / 6.56 |
| BL / BLB | 4.80 / 4.65 | 5.56 / 5.69 |

We read what is left of the imbalance as coming from the rows of nets without a partner and
from the supplies: FN couples 0.47 fF to VDD against 0.14 fF for FP, LN 1.26 fF to VDD
against 0.69 fF for LP, OB 1.83 fF to TL against 1.65 fF for OA, and OB 0.60 fF to SAEB
against 0.48 fF for OA.

### Its rows

`signoff run signoff/sense_amp.toml` on a copy of the project after `make views` (2026-12-23,
2 cores): drc, lvs and pex pass, and the spec rows took 435 s. The default draws the
cancelling devices 0.775 um wide (the section on kickback below); the column of 0.6 um is the
same layout with the schematic's width, from the same command on its own copy. The offset
rows are over signoff's 40 samples at tt, -40, 27 and 125 C; the others are the worst of the
nine corners.

| row | limit | mirrored (default) | mirrored, cancel_w 0.6 um | spaced | schematic |
|---|---|---|---|---|---|
| offset_sigma | 10 mV | 8.76 / 8.74 / 9.07 mV (met) | 8.65 / 9.16 / 8.97 mV | 13.49 / 14.92 / 20.48 mV | 7.97 / 8.15 / 8.96 mV |
| offset_3sigma | +-30 mV | -25.17 / +29.27 mV at 125 C (met) | -22.93 / +32.01 mV at 27 C | -63.45 / +59.44 mV at 125 C | -24.33 / +29.41 mV at 125 C |
| decision_errors | 0 | 0 | 0 | 0 | 0 |
| resolve_time | 400 ps | 799.1 ps (ss_hot) | 799.5 ps | 905.6 ps | 327.7 ps |
| kickback | 20 mV | 19.32 mV (ff_cold, met) | 27.3 mV | 23.1 mV | 14.6 mV |
| energy | 80 fJ | 186.3 fJ (ff_hot) | 183.0 fJ | 172.0 fJ | 79.4 fJ |
| area | 60 um2 | 377.82 um2 | 377.82 um2 | 241.26 um2 | 233.9 um2 (unrouted floorplan) |

The block is 32.155 x 11.75 um with the ring; its extraction holds 62.0 fF of wiring. Over
signoff's 40 samples the default meets offset_sigma, offset_3sigma, decision_errors and
kickback; the 300-sample run below reads a wider offset. resolve_time, energy and area are
missed. Energy is 14 fJ worse than on the spaced plan, since SAE and its inverter's output now
run the block's length, and the area grows by 57 %: the spine is as long as all four pairs
and the PMOS region sets the height over the whole of it. The swing bench's window now runs
2.5 ns past SAE, so its stretch rows are measured at every corner (doc/studies/swing.md); with
the shorter window its runs at ss_hot, ss_cold and fs_hot had found no output rise on the
mirrored layout.

### Trials of the mirrored plan

Each trial was drawn in its own copy of the project and judged with `signoff run
signoff/sense_amp.toml --only drc,lvs,pex,spec` (2026-12-23, 3 to 6 cores each, signoff's 40
samples); drc, lvs and pex passed on each. Some trials ran states of the router that the
project does not keep, as the table says. The nominal offset is `signoff sim
signoff/sense_amp.toml offset --corner tt --samples 0 --at temp=125` on the same extraction.

| trial | what it changes | area (um2) | FN / FP, OA / OB (fF) | offset_sigma (mV) | offset_3sigma, widest (mV) | nominal offset (mV) | resolve_time (ps) | kickback (mV) | energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| m1 | the SAE inverter, the X driver and the latch's PMOS tail on the spine; a first state of the pair router, pairs routed in the order of the shelf plans and nothing priced beside them | 470.91 | 9.24 / 7.22, 7.93 / 7.84 | 9.95 / 10.60 / 12.31 | -12.53 / +61.30 at 125 C | +24.65 | 858.6 | 25.5 | 190.2 |
| m2 | those rows beside the spine, the SAE inverter's NMOS half above; pairs routed first, the other nets priced beside their wires | 377.82 | 8.89 / 7.87, 7.02 / 6.84 | 12.00 / 12.41 / 13.82 | -29.75 / +53.20 at 125 C | +14.39 | 801.1 | 27.3 | 177.9 |
| m3 | the SAE inverter's and X driver's NMOS halves below the spine | 377.82 | 7.73 / 8.13, 7.56 / 8.08 | 9.70 / 9.52 / 10.08 | -17.95 / +40.24 at -40 C | +8.39 | 743.5 | 25.6 | 166.8 |
| vA | m3 with cheaper Metal3 steps along the spine for the nets that are not pairs | 377.82 | 9.37 / 9.02, 7.42 / 7.91 | 7.77 / 8.16 / 12.34 | -31.55 / +42.50 at 125 C | -1.87 | 866.7 | 23.5 | 197.5 |
| s1 | vA with the SAE inverter's NMOS at 0.45 um, not 0.15 um | 377.82 | 7.69 / 8.11, 8.99 / 8.94 | 9.90 / 9.61 / 10.83 | -23.55 / +41.43 at 125 C | +5.75 | 791.5 | 24.5 | 187.6 |
| y2 | vA with SAE and SAEB drawn symmetric about the spine | 377.82 | 8.31 / 8.15, 7.19 / 7.30 | 8.65 / 9.16 / 8.97 | -22.93 / +32.01 at 27 C | +2.31 | 799.5 | 27.3 | 183.0 |
| y3 | SAE, SAEB and X symmetric, in a state of the router that let a path end on a node whose image another net held | 377.82 | 9.54 / 9.33, 7.86 / 8.09 | 9.14 / 8.97 / 11.07 | -30.39 / +36.05 at 125 C | -7.36 | 894.8 | 22.4 | 209.1 |
| y5 | y3 with TL, VDD and VSS symmetric as well | 377.82 | 9.55 / 9.43, 7.96 / 8.09 | 9.02 / 9.11 / 11.52 | -32.25 / +36.89 at 125 C | -7.07 | 895.6 | 22.3 | 208.7 |
| z2 | y2 with VDD and VSS drawn symmetric as well (TL found no symmetric route) | 377.82 | 8.55 / 8.50, 7.58 / 8.09 | 8.99 / 8.91 / 10.64 | -27.79 / +36.06 at 125 C | -1.72 | 855.3 | 26.6 | 191.6 |
| vD | the rows of m1 with the router of vA | 470.91 | 8.77 / 8.52, 7.58 / 7.46 | 13.97 / 15.11 / 18.61 | -47.56 / +64.13 at 125 C | +16.37 | 878.3 | 26.0 | 190.0 |

Each trial routes every net again, so a small change moves the wires of every net, and the
40-sample figures also carry their own spread (about 11 % on a sigma), so differences of a
mV or two between trials are not read as causes. What held across them: a clock wire that
runs beside one net of a pair and not the other sets a systematic offset. In m1, X and SAE
ran along FN for about 10 um (FN 1.37 fF to X against 0.07 fF for FP, 1.09 against 0.30 fF to
SAE) and the mean stood at +24 mV; with SAE and SAEB drawn symmetric (y2) the nominal offset
fell to +2.3 mV. The spread did not follow any one net's capacitance from trial to trial (m2,
with little on the clock nets, read 13.82 mV at 125 C), but drawing X symmetric as well (y3,
y5) put 2.5 fF more on X, 26 fJ more on energy and 2 mV more on the 125 C sigma. The default
is y2 with the cancelling devices widened to 0.775 um (next section). The nominal offset and
the 40-sample mean part by up to 7 mV (vA: -1.87 against +5.5 mV), so the nominal figure only
ranks the clock wiring's imbalance.

### Kickback on the mirrored layout

With the cancelling devices of the schematic (cancel_w 0.6 um) the mirrored layout kicked
the bitlines by 27.3 mV at fs_cold. The extraction adds about 1.05 fF from each bitline to T
and 0.4 to 0.6 fF to X, so the input pair's channel takes more charge from the line than the
cancelling device gives back. Each width below was drawn in its own copy of the project (its
routing stays nearly the same, the nets' capacitance within 0.1 fF) and judged with `signoff
run --only drc,lvs,pex` and `signoff sim signoff/sense_amp.toml decision` (2026-12-23,
6 cores), the widest kickback over the nine corners:

| cancel_w (um) | kickback (mV) | resolve_time (ps) | energy (fJ) |
|---|---|---|---|
| 0.5 | 32.06 (fs_cold) | 799.6 | 181.2 |
| 0.6 | 27.29 (fs_cold) | 799.5 | 183.0 |
| 0.675 | 23.58 (fs_cold) | 799.1 | 184.5 |
| 0.75 | 20.18 (ss_cold) | 799.1 | 185.8 |
| 0.775 (default) | 19.32 (ff_cold) | 799.1 | 186.3 |
| 0.8 | 20.57 (ff_cold) | 799.1 | 186.7 |
| 0.85 | 23.11 (ff_cold) | 799.1 | 187.6 |

Up to 0.75 um the line's dip as T falls sets the figure, and from 0.8 um its rise as X comes
back, as on the spaced plan. 0.775 um meets the row with 0.7 mV to spare. Unlike the spaced
plan, where the one variant that met kickback read 28.23 mV of sigma, the mirrored layout
keeps its offset: over signoff's 40 samples 8.76, 8.74 and 9.07 mV, and mean - 3 sigma /
+ 3 sigma -25.17 / +29.27 mV at 125 C, the widest, so offset_3sigma is met as well. The
40-sample mean falls from +4.5 to +5.0 mV to +0.8 to +2.1 mV. The offset bench drives the bitlines from ideal
sources, so the cancelling devices act there only through X, whose load and timing they
change; no run has split that effect further. The default's cancel_w is 0.775 um
since 2026-12-23 (DoubleTailSizes), where the schematic was sized with 0.6 um.

### Over 300 samples

`make mc NETLIST=extracted` (`python -m keisense.studies.monte_carlo --samples 300 --seed 0
--netlist extracted`, samples 1 to 300) on the default's extraction (2026-12-23, 2 cores,
about 45 minutes), beside the same layout with 0.6 um cancelling devices (y2, 6 cores), the
spaced plan and the schematic, all on the same samples:

| temperature | schematic sigma (mV) | spaced sigma (mV) | y2 sigma / mean (mV) | default sigma (mV) | default 95 % interval (mV) | default mean (mV) | default mean - 3 sigma / + 3 sigma (mV) |
|---|---|---|---|---|---|---|---|
| -40 C | 10.12 | 14.87 | 11.12 / +5.33 | 11.00 | 10.18 to 11.96 | +2.01 | -30.99 / +35.01 |
| 27 C | 10.43 | 16.51 | 11.63 / +5.26 | 11.35 | 10.51 to 12.34 | +2.07 | -31.99 / +36.13 |
| 125 C | 11.66 | 19.86 | 12.78 / +5.25 | 12.38 | 11.46 to 13.45 | +2.49 | -34.64 / +39.62 |

Over 300 samples the mirrored layout's sigma lies 6 to 9 % above the schematic's, where the
spaced plan's was 47 to 70 % above it. It still misses offset_sigma's 10 mV at every
temperature and offset_3sigma's 30 mV, which signoff's 40 samples meet (they read low, third
review, case T7): the spread alone, 3 sigma of 33 to 37 mV, would miss offset_3sigma even with
no systematic offset. The wider cancelling devices took the mean from +5.3 to about +2 mV and
the sigma down by 1 to 3 %.

## The dense style

The figures of this section are of both dense plans at the default's sizes. The dense plan has
since taken sizes of its own and an equaliser (section "Offset-first sizes on the dense plan").

The plan's dense style draws rows in the manner of a standard cell: gate contacts on one side,
a strap only where a net leaves the row, a finger width for each device, and diffusion shared
across device boundaries (doc/primitives.md, "Dense primitives"). Two plans draw the
double-tail at today's sizes with it, beside the default, which stays the mirrored plan. The
input pair has 4 fingers of 0.9 um a side instead of 12 of 0.3 um, the preamplifier tail and
the latch tail 2 fingers each; every W and L is the default's, and each plan writes its own
schematic from the primitives it draws, so LVS compares like with like.

- `make views LAYOUT=dense` (keisense/blocks/sense_amp_dense_mirrored.py) keeps the mirrored
  plan's rows and places, with its pairs drawn by `abba_pair` and `cross_pair` on the spine
  and every other device in a `dense_row`. FN and FP, OA and OB, BL and BLB, LN and LP, Q and
  QB are routed as mirror images about the spine (tests/test_dense_layout.py).
- `make views LAYOUT=dense_folded` (keisense/blocks/sense_amp_dense.py) draws everything with
  the dense primitives (`dense_abba`, `dense_cross`, `dense_row`), folds the items into rows
  no wider than `WIDTH`, and stands the rows back to back in pairs on their rails
  (keisense/blocks/dense_stack.py). Without `WIDTH` it takes the least-area width of 13 that
  the router can wire, 14.115 um. Its one-sided pairs have no axis, so nothing is routed as a
  mirror image, and the router takes OA, OB, FN and FP first and keeps the later nets away
  from them where it can.

Both plans put every pin on the block's edge as a Metal2 rectangle drawn on to the final
bounding box, and the LEF gives those rectangles (BL, Q above and BLB, QB below at one x on
dense, SAE and VDD on the axis at the left and right edges, VSS on the ring's lower side with
two Via1 cuts onto it; on dense_folded BL, VSS, SAE and BLB on the lower edge and Q, VDD and
QB on the upper, each as near as it fits to the middle of its net's pins). Both are routed by the project's grid router on Metal2 to Metal4, not
on Metal1 and Metal2 with Metal3 for the long nets as the plan has it. Every dense row carries
its drains on Metal2 straps and so blocks the Metal2 columns over it. With the router held to
Metal2 and Metal3 (a trial with its layer list cut, decision bench at tt, ss_hot, ff_cold and
ff_hot on the extraction) dense holds 63.1 fF of wiring against 58.2 fF and decides one sign
wrongly at each of the four corners, and dense_folded holds 51.4 fF and draws a drc finding, so
both plans keep Metal4.

![The dense plan](layout_dense.png)

![The folded dense plan](layout_dense_folded.png)

The pictures are written by `make picture LAYOUT=dense PICTURE=doc/studies/layout_dense.png`
and `make picture LAYOUT=dense_folded PICTURE=doc/studies/layout_dense_folded.png`.

### Their rows

`signoff run signoff/sense_amp.toml --only drc,lvs,pex,spec` on a clone of the project after
`make views LAYOUT=...` (2026-12-23, 3 cores for dense, 6 for dense_folded): drc, lvs and pex
pass on both. A first drawing of dense_folded put the X driver and the latch tail, whose gates
are both SAEB, on diffusions of their own; their SAEB tracks stood 0.225 um apart and the
router lengthened both to one column, which left a Metal1 and a Metal2 notch that drc
reported, so the two now share one `dense_row` and one track. The offset rows are over signoff's 40 samples at tt, -40, 27 and 125 C, the others the worst of the
nine corners; the default's column is from the section "Its rows" above.

| row | limit | mirrored (default) | dense | dense_folded |
|---|---|---|---|---|
| offset_sigma | 10 mV | 8.76 / 8.74 / 9.07 mV | 27.04 / 24.24 / 22.90 mV | 39.87 / 38.14 / 33.34 mV |
| offset_3sigma | +-30 mV | -25.17 / +29.27 mV at 125 C | -55.17 / +107.08 mV at -40 C | -252.70 / -13.48 mV at -40 C |
| decision_errors | 0 | 0 | 2 at ss_hot, 1 at ss_cold | 1 at every corner |
| resolve_time | 400 ps | 799.1 ps (ss_hot) | 490 to 901 ps where measured; ss_hot gives no value | 407.8 to 776.5 ps |
| kickback | 20 mV | 19.32 mV (ff_cold) | 30.45 mV (fs_cold) | 26.10 mV (sf_cold) |
| energy | 80 fJ | 186.3 fJ (ff_hot) | 189.7 fJ (ff_hot) | 137.4 fJ (ff_hot) |
| area | 60 um2 | 377.82 um2 | 265.10 um2 | 184.19 um2 |
| extracted wiring, capacitors once | | 63.4 fF | 58.2 fF | 45.3 fF |

On dense the ss_hot decisions are right, but the rising output reaches 1.04 and 1.06 V by the
bench's sample point 0.99 ns after SAE, under its 90 % mark, so the row counts no decision
there. dense_folded decides QB high wrongly at every corner: its systematic offset lies beyond
the bench's 50 mV, as the offset row's mean of about -133 mV at -40 C says.

Neither plan meets a row that the default meets, and neither cuts the wiring as the plan
expected (15 to 20 fF): the grid router takes as much metal between rows of 2 to 2.5 um as
between the first style's rows of 2.3 um, and the plans are still 15 and 25 um wide. On dense
the latch nodes carry more wiring than on the default and the preamplifier's nodes less:

| pair (fF, coupling counted on both nets) | mirrored (default) | dense | dense_folded |
|---|---|---|---|
| FN / FP | 8.41 / 8.10 | 6.35 / 6.32 | 5.88 / 6.05 |
| OA / OB | 7.16 / 7.28 | 9.94 / 9.96 | 7.93 / 9.47 |
| LN / LP | 3.90 / 3.55 | 3.19 / 3.38 | 2.60 / 2.10 |
| SAEB | 6.44 | 7.35 | 4.23 |

The default's column comes from `signoff run signoff/sense_amp.toml --only drc,lvs,pex` on a
clone after `make views`, the same day. With FN and FP lighter and OA and OB heavier the
preamplifier has discharged its nodes further when the latch fires, and more of the offset
comes from the latch side, so the spread grows.

### Why the folded plan decides wrongly

On dense_folded OB couples 1.00 fF to FN against 0.51 fF from OA, 0.82 fF to LN against
0.55 fF from OA, 0.68 fF to LP where OA has none, and 0.16 and 0.07 fF to QB and Q against
0.01 fF from OA. A
falling 1.2 V node coupled by 0.1 fF into a latch node of about 10 fF moves it by about 12 mV,
so these differences are worth a few hundred millivolts at the input. In copies of its
extracted netlist run through the decision bench at tt (ngspice by hand on signoff's deck of the
run above, its difference raised), the wrong decision stays at 100 and 200 mV and is right at
400 mV; at 50 mV it is right without the capacitors between signal nets (296.9 ps) and with no
capacitors at all (211.1 ps), and leaving out only the coupling of OB to FN, to LP, to LN or to
SAEB each makes the 200 mV case right, while leaving out OA's to FN does not. The one-sided pairs themselves add to it: in the extracted `dense_abba` of
the coupling pair's size DB, the upper strap, couples 0.115 fF to GA against 0.010 fF from DA
to GB (doc/primitives.md). Pairs whose nets can be drawn as mirror images are what removes
such differences, which is why the dense plan keeps the two-sided pairs on a spine.

### Over 300 samples

`python -m keisense.studies.monte_carlo --samples 300 --seed 0 --netlist extracted --jobs 5`
(the same as `make mc NETLIST=extracted`, samples 1 to 300) on the clone with dense drawn,
2026-12-23:

| temperature | sigma (mV) | 95 % interval (mV) | mean (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) |
|---|---|---|---|---|---|
| -40 C | 29.81 | 27.60 to 32.41 | +26.32 | -63.11 | +115.75 |
| 27 C | 26.20 | 24.26 to 28.48 | +25.63 | -52.97 | +104.23 |
| 125 C | 24.92 | 23.07 to 27.09 | +23.52 | -51.23 | +98.27 |

The default reads 11.00, 11.35 and 12.38 mV over its 300 samples (section "Over 300
samples"), so dense is more than twice as wide, with a systematic offset of about +25 mV. It
was not run on dense_folded, whose systematic offset lies beyond the decision bench's 50 mV
and whose 40-sample run already reads 33 to 40 mV.

### Energy by part and the wiring's cost

`python -m keisense.studies.extracted_split --layout dense --extracted-fj 189.671` splits the
BL-high cycle at ff_hot by part on the dense schematic, without and with the extraction's
capacitors on its nets (each to VSS, a coupling capacitor on both of its nets). The split moves
the supply of a whole primitive, so the PMOS halves of the SAE inverter and the X driver are
one part and the FN and FP precharge devices count with the output inverters; the NMOS-only
parts draw nothing from VDD.

| part (fJ) | schematic | with the extraction's wiring |
|---|---|---|
| latch (PMOS tail and cross pair) | 12.9 | 38.8 |
| drivers (SAE inverter and X driver, PMOS halves) | 22.4 | 42.2 |
| precharge and outputs | 36.8 | 67.5 |
| SAE driver of the bench | 7.6 | 27.9 |
| total | 79.8 | 176.4 |

signoff's 189.7 fJ on the same extraction lies 109.9 fJ above the schematic's 79.8 fJ for
58.18 fF of extracted capacitors counted once, 1.89 fJ a femtofarad (case U5), and the copy
with the wiring lumped to VSS gives 1.66. Both lie above the 1.44 fJ of C x VDD^2, as the first
style's 1.73 did. The bench's SAE driver grows the most in proportion, 3.7 times, since SAE
carries 13.2 fF here.

### The parasitics study on the dense extraction

`python -m keisense.studies.parasitics --jobs 3` on the same clone (tt, 125 C, signoff's 40
samples). The devices whose source is their drain carry their net's Metal1 as source area
here too: 1.9954 um2 on a cancelling device on X (0.2635 um2 in the corrected copy), 4.1053 um2
on a dummy of T and 4.2632 um2 on one of TL (case U6).

| copy | sigma (mV) | mean (mV) |
|---|---|---|
| junctions corrected | 23.06 | +21.34 |
| and no capacitors on OA and OB | 13.09 | -1.54 |

signoff's own 40 samples at 125 C read 22.90 mV, so the false source areas move the offset
little, and the latch nodes' wiring sets most of it. The copy without FN and FP capacitors
voided its first sample (the bisection ended on its +-300 mV bracket) and the study stopped
there, so the copies without T and without any wiring were not run.

### Area: three recorded attempts

All three are dense_folded at its least-area width that routes, with drc, lvs and pex run by
`signoff run ... --only drc,lvs,pex` on each (2026-12-23):

| attempt | rows | width (um) | area (um2) |
|---|---|---|---|
| rows upright, one above the other | 8 | 6.8 | 191.98 |
| rows back to back in pairs on their rails (the plan's) | 4 | 14.115 | 184.19 |
| the same with the input pair as 8 fingers of 0.45 um a side | 3 | 17.96 | 205.06 |

An earlier order of the folded rows, with the SAE inverter in the tail's diffusion and the
latch-side items in no particular order, was 170.30 um2 at 12.38 um (drc, lvs and pex clean),
but decided wrongly in both signs at tt and ss_hot in the decision bench (`signoff sim
signoff/sense_amp.toml decision` on its extraction); the present order, which puts the latch
side's NMOS under its PMOS, costs 13.9 um2. The area is set by the rows' height more than by the devices: a
dense row is 1.8 to 2.5 um tall for fingers of 0.15 to 0.9 um, because its rail (0.42 um under
the diffusion), its Metal2 strap levels (0.41 um each, three on the input pair) and its gate
tracks (0.44 um each, two on every pair) all stack on one side, and four such rows with the
n-well's margins (0.31 um enclosure and 0.32 um to the NMOS, the tap strip and NW.e) and the
ring with its clearance (0.65 um on every side) make the block 12.26 um tall. The ring band
alone is about 34 um2 of the 184. The gates take 2.7 um2. So the 60 um2 row needs rows with their straps
on Metal1 inside the diffusion band and a router that wires on Metal1 and Metal2 over the
rows, which the project does not have yet; the area row stays in signoff/pending with the
folded plan's 184.19 um2.

## Offset-first sizes on the dense plan

Over 300 samples the default layout misses the offset rows (section "Over 300 samples"), and
the dense plan at the default's sizes read twice as wide. So the dense plan now draws its own
sizes, `DENSE` in keisense/blocks/sense_amp.py, chosen for offset first, and an equaliser
between FN and FP. The default stays the mirrored plan at its sizes (see "The one signoff run
of the chosen design" below for why).

| device group | default | dense plan (`DENSE`) |
|---|---|---|
| input pair | 3.6 / 0.13 um | 7.2 / 0.13 um, 4 fingers each |
| cancelling devices | 0.775 / 0.6 um | 1.55 / 0.6 um |
| coupling pair | 1.2 / 0.13 um | 3.6 / 0.13 um, 4 fingers each |
| latch PMOS pair | 0.6 / 0.15 um | 1.8 / 0.15 um, 4 fingers each |
| latch NMOS pair | 0.15 / 0.13 um | 0.3 / 0.13 um |
| latch tail | 1.5 / 0.13 um | 3.0 / 0.13 um |
| SAE inverter, NMOS | 0.15 / 0.13 um | 0.3 / 0.13 um |
| X driver, NMOS and PMOS | 0.15 and 0.3 / 0.13 um | 0.3 and 0.6 / 0.13 um |
| equaliser, PMOS from FN to FP, gate SAE | none | 0.15 / 0.13 um |

The equaliser is a `mos_across` primitive (doc/primitives.md), one finger whose gate lies on
the spine with FN above and FP below as mirror images, so that FN and FP stay a mirrored pair
for the router. It stands first on the PMOS spine. The cancelling devices keep the input
pair's channel area (W L of 0.936 um2 each).

### How the sizes were found

These are screening runs, not the choice. Each is `python -m keisense.studies.monte_carlo
--samples 60 --seed 0 --netlist extracted` (samples 1 to 60) on a scratch copy of the dense
plan with the sizes changed, after `signoff run signoff/sense_amp.toml --only drc,lvs,pex`
(2026-12-23). The first seven were drawn before the equaliser, the rest with it.

| run | change from the default's sizes | sigma at 125 C (mV) |
|---|---|---|
| base | none | 22.81 (25.82 at -40 C) |
| 1 | input pair, cancelling devices, coupling pair and latch PMOS twice as wide | 12.42 (7.49 at -40 C) |
| 2 | run 1 with the coupling pair and latch PMOS three times as wide | 11.16 (9.85 on its schematic) |
| 3 | run 1 with the input pair three times as wide | 17.12 |
| 4 | run 1 with the preamplifier tail at L = 0.26 um | 22.26 |
| 5 | run 1 with the preamplifier tail at 0.6 um | 16.01 |
| 6 | run 1 with the latch tail at 0.75 um | 22.50 |
| 7 | run 2 with the preamplifier tail at 0.6 um | 12.40 |
| 8 | run 2 with the input pair at L = 0.2 um | 27.51 |
| 9 | run 2 with the latch NMOS pair at 0.3 um | 8.90 |
| 10 | run 2 with the latch tail at 3.0 um | 8.60 |
| 11 | run 2 with the coupling pair at L = 0.26 um | 40.14 |
| 12 | runs 9 and 10 together | 7.90 |
| 13 | run 12 with the coupling pair at L = 0.26 um and the latch PMOS at L = 0.3 um | 128.95 |
| 14 | run 12 with the latch NMOS pair at 0.6 um | 7.70 |
| 15 | run 12 with the latch tail at 4.5 um | 9.70 |
| 16 | run 12 with the coupling pair and latch PMOS only twice as wide | 10.68 |

The referral study on the schematic at run 2's sizes (`make referral` with those sizes,
125 C) puts 6.52 mV on the input pair, 6.32 mV on the coupling pair and 4.44 mV on the latch
PMOS, 10.11 mV in all, with dl at L = 0.13 um worth 3.1 to 3.4 mV in each pair. Longer
devices would cut dl, but every run that lengthened a device or slowed the latch (4, 6, 8,
11, 13) grew the sigma, and so did a faster preamplifier (5). What moves it is the latch's
speed against the preamplifier's: the latch must decide while FN and FP still hold the
coupling pair in conduction. A wider latch NMOS pair and latch tail (runs 9, 10, 12) bring the
decision earlier, and the dense plan's heavier OA and OB (about 10 fF against 7 fF on the
default) had pushed it late, which is why the dense plan at the default's sizes read 25 mV.

### Kickback

With the input pair twice as wide, kickback grew to 43.8 mV (run 12, fs_cold). A transient of
that case (signoff's deck of the decision bench at fs_cold, by hand) shows BL dipping 44 mV
470 ps after SAE while X has not risen: SAEB, from a 0.15 um SAE inverter loaded by a 3 um
latch tail, falls over 300 ps, and X follows through a 0.3 um PMOS. These variants of run 12
were run through the decision bench at all nine corners (`signoff sim signoff/sense_amp.toml
decision` on each extraction):

| change | kickback (mV) | energy at ff_hot (fJ) |
|---|---|---|
| none (run 12) | 43.8 at fs_cold | 267.2 |
| cancelling devices 1.2 / 1.4 / 1.75 / 2.0 um | 46.6 / 45.1 / 61.1 (2 errors) / 52.9 (1 error) | 257.8 to 274.6 |
| X driver PMOS 0.6 um | 35.0 at ss_cold | 268.8 |
| X driver PMOS 1.0 um, NMOS 0.15 or 0.3 um | 34.2 / 33.3 | 270.7 / 271.1 |
| X driver PMOS 0.6 um, cancelling devices 1.3 um | 34.3 | 261.2 |
| SAE inverter 0.6 / 0.3 um with the X driver at 1.0 / 0.3 um | 44.3 at sf_hot | 303.9 |
| the same with the SAE inverter at 1.0 / 0.5 um | 48.0 | 316.4 |
| the same at 0.6 / 0.3 um with cancelling devices 1.3 / 1.8 / 1.2 um | 36.0 / 47.3 / 35.5 | 296.1 / 308.5 / 294.0 |
| X driven from T (X = not T) instead of SAEB, three driver sizes | 75.4 at sf_cold | 290.0 to 294.8 |
| SAE inverter NMOS 0.3 um, X driver 1.0 / 0.3 um | 31.9 at ff_cold | 282.6 |
| SAE inverter NMOS 0.3 um, X driver 0.6 / 0.3 um (`DENSE`) | 32.0 at ff_cold | 280.4 |

A faster SAEB overshoots at the fast-PMOS corners, a slower one undershoots at the slow ones,
and no timing of one cancelling edge follows both the input channel's charge and the overlap
of the wider input devices with FN and FP, which keeps pulling the bitline down while FN
falls. Kickback stays 12 mV over the row with the input pair at twice the default's area.

### Three recorded attempts over 300 samples

`python -m keisense.studies.monte_carlo --samples 300 --seed 0 --netlist extracted --jobs 2`
(the same as `make mc NETLIST=extracted`, samples 1 to 300 at tt) on each attempt's copy, the
decision bench at the nine corners on the same extraction, and `python -m
keisense.studies.extracted_split --layout dense` for the energy by part at ff_hot
(2026-12-23). The sigma's 95 % interval is in brackets.

| attempt | sizes | sigma at -40 / 27 / 125 C (mV) | mean (mV) | mean -+ 3 sigma at 125 C (mV) | area (um2) |
|---|---|---|---|---|---|
| A, the plan's | run 1 | 7.66 [7.10, 8.33] / 8.36 [7.74, 9.09] / 12.07 [11.17, 13.12] | +3.06 / +3.24 / +4.13 | -32.07 / +40.33 | 296.06 |
| B | run 12 | 6.21 [5.75, 6.75] / 6.54 [6.06, 7.11] / 8.68 [8.03, 9.43] | +1.10 / +1.12 / +1.32 | -24.71 / +27.34 | 293.36 |
| C, chosen (`DENSE`) | run 12 with the SAE inverter and X driver of the kickback table's last line | 6.07 [5.62, 6.60] / 6.34 [5.87, 6.89] / 7.92 [7.33, 8.61] | +1.87 / +1.88 / +2.13 | -21.62 / +25.89 | 293.36 |

C meets the project's 8.5 mV target and +-30 mV at every temperature, the first design to do
so over 300 samples of its extraction. The decision bench at the nine corners (worst sign at
each):

| attempt | row | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_hot | sf_cold | fs_hot | fs_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| A | decision_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| A | resolve_time (ps) | 617.3 | 864.8 | 745.7 | 560.5 | 458.4 | 652.9 | 568.0 | 721.8 | 601.3 |
| A | kickback (mV) | 32.0 | 33.0 | 31.8 | 28.0 | 32.3 | 25.8 | 28.9 | 37.0 | 41.3 |
| A | energy (fJ) | 219.0 | 205.0 | 207.2 | 238.0 | 222.0 | 227.7 | 216.9 | 221.4 | 215.5 |
| B | decision_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| B | resolve_time (ps) | 582.5 | 820.8 | 692.5 | 532.4 | 434.8 | 631.0 | 546.2 | 669.7 | 555.5 |
| B | kickback (mV) | 35.1 | 39.1 | 36.6 | 31.2 | 35.4 | 30.5 | 32.6 | 39.4 | 43.8 |
| B | energy (fJ) | 239.3 | 223.0 | 222.3 | 267.2 | 243.9 | 253.1 | 237.0 | 243.0 | 233.6 |
| C | decision_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| C | resolve_time (ps) | 571.8 | 773.1 | 664.2 | 526.5 | 426.5 | 624.5 | 534.0 | 657.6 | 540.0 |
| C | kickback (mV) | 23.8 | 27.8 | 24.4 | 27.8 | 32.0 | 19.0 | 23.0 | 23.3 | 27.5 |
| C | energy (fJ) | 250.7 | 236.9 | 232.6 | 280.4 | 253.9 | 269.2 | 249.8 | 254.0 | 241.7 |

Energy of the BL-high cycle by part at ff_hot, on the schematic and with the extraction's
capacitors to VSS (fJ):

| part | A | B | C |
|---|---|---|---|
| latch (PMOS tail and cross pair) | 33.4 / 55.6 | 52.9 / 76.3 | 57.0 / 85.4 |
| drivers (SAE inverter and X driver, PMOS halves) | 37.8 / 58.8 | 41.5 / 64.6 | 44.1 / 67.3 |
| precharge and outputs | 61.6 / 94.8 | 67.3 / 99.1 | 67.3 / 99.1 |
| SAE driver of the bench | 8.1 / 27.9 | 8.1 / 29.4 | 8.7 / 29.9 |
| total | 141.0 / 237.2 | 169.8 / 269.4 | 177.0 / 281.6 |
| equaliser (total with it less total without it) | 1.8 / 1.4 | 2.2 / 1.7 | 2.2 / 1.8 |
| extracted capacitors, counted once (fF) | 62.83 | 66.61 | 66.55 |

The equaliser, which draws no supply of its own, is priced by the energy split run again
without it: 2.2 fJ on C's schematic, against the plan's estimate of about 0.8 fJ at half its
gate area and without its share of the precharge of FN and FP.

### Energy in the parts that do not set the offset

Three attempts on C, each with the decision bench at the nine corners and the offset bench
over 300 samples (commands as above):

| attempt | change on C | energy at ff_hot (fJ), signoff / split on the schematic / with wiring | sigma at -40 / 27 / 125 C (mV) | mean -+ 3 sigma at 125 C (mV) |
|---|---|---|---|---|
| D, output buffer | the Q and QB inverters' PMOS at 0.15 um, not 0.4 um | 279.4 / 175.9 / 280.5 | 5.84 [5.40, 6.35] / 6.10 [5.65, 6.63] / 7.72 [7.15, 8.40] | -20.94 / +25.39 |
| E, cancellation driver | the X driver back at 0.15 / 0.3 um | 278.1 / 175.6 / 279.4 | 6.00 [5.56, 6.52] / 6.25 [5.79, 6.80] / 7.84 [7.25, 8.52] | -21.35 / +25.66 |
| F, SAE load | D and E with the SAE inverter's NMOS back at 0.15 um | 266.2 / 168.7 / 268.2 | 6.68 [6.18, 7.26] / 7.03 [6.51, 7.64] / 9.18 [8.50, 9.98] | -25.21 / +29.89 |

| attempt | row | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_hot | sf_cold | fs_hot | fs_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| D | decision_errors | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| D | resolve_time (ps) | 668.9 | 887.8 | 781.8 | 629.0 | 501.7 | 739.0 | 618.4 | 802.9 | 640.6 |
| D | kickback (mV) | 23.8 | 27.8 | 24.3 | 27.9 | 32.0 | 19.0 | 23.1 | 23.3 | 27.5 |
| D | energy (fJ) | 249.8 | 236.5 | 232.1 | 279.4 | 253.0 | 268.3 | 248.9 | 253.2 | 240.8 |
| E | decision_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| E | resolve_time (ps) | 570.0 | 770.1 | 663.3 | 521.6 | 424.9 | 621.1 | 533.1 | 652.8 | 538.4 |
| E | kickback (mV) | 28.4 | 30.5 | 30.1 | 25.3 | 31.2 | 24.4 | 26.0 | 33.2 | 38.2 |
| E | energy (fJ) | 249.5 | 235.5 | 231.5 | 278.1 | 252.9 | 267.6 | 249.1 | 252.0 | 240.5 |
| F | decision_errors | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| F | resolve_time (ps) | - | - | - | - | - | - | - | - | - |
| F | kickback (mV) | 35.1 | 39.0 | 36.7 | 31.2 | 35.4 | 30.5 | 32.6 | 39.4 | 43.8 |
| F | energy (fJ) | 238.4 | 222.5 | 221.7 | 266.2 | 243.0 | 252.2 | 236.1 | 242.2 | 232.7 |

All three are 293.36 um2, as C. F's resolve times are not measured, since signoff voids the row once a decision at ss_hot fails.

None saves more than 14 fJ of the 280 fJ, F also loses the offset target at 125 C, and D and F cost a decision at ss_hot (the
output rises past 90 % too late for the bench's sample point). The energy sits in the latch
and its tail, the precharge of FN and FP (whose coupling-pair gates grew threefold) and the
drivers of X, all set by the offset and the kickback timing, and in the wiring at about
1.5 fJ a femtofarad. The energy row stays in signoff/pending with C's 280.4 fJ.

### The history bench and the equaliser

`python -m keisense.studies.history --corners tt,ss_hot,ss_cold --jobs 1` on C's extraction
(benches/sense_amp/history.sp, 2026-12-23) bisects the offset of a decision made 1 ns after a
decision of 200 mV of each sign, with the equaliser and with a copy of the extraction that
leaves it out. Each decision under test is read 4 ns after SAE rises, once settled.

| corner | equaliser | after BL high (mV) | after BLB high (mV) | shift (mV) |
|---|---|---|---|---|
| tt | with | +2.161 | +2.234 | -0.073 |
| ss_hot | with | -0.549 | +6.189 | -6.738 |
| ss_cold | with | +1.575 | +2.527 | -0.952 |
| tt | without | -1.135 | +5.530 | -6.665 |
| ss_hot | without | -7.214 | +12.634 | -19.849 |
| ss_cold | without | -8.826 | +12.854 | -21.680 |

A negative shift leans the amplifier towards repeating its last decision. The equaliser takes
the shift from 6.7 to 0.07 mV at tt and from about 20 mV to 6.7 and 1.0 mV at the slow
corners, where the 1 ns precharge leaves T and TL short of their levels. The check deck
(benches/sense_amp/history_check.sp) decides for BLB 1 mV below and for BL 1 mV above the
threshold after either first decision at tt. On the same plan at the default's sizes the
threshold at ss_cold sat near +90 mV after either sign, because T and TL had not recovered in
the 1 ns precharge.

### The offset bench's read time

benches/sense_amp/offset.sp reads Q and QB 0.62 ns after SAE rises. The history study, which
reads its decisions settled, showed that near the threshold a slow latch has not resolved by
then: both outputs are still low and differ by coupling, which can point either way. So
benches/sense_amp/offset_settled.sp runs the same bisection and reads each decision once Q and
QB are half the supply apart, at breakpoints on their difference, counting any not that far
apart by 3.02 ns as unresolved and any read after 0.62 ns as extended
(tests/test_offset_settled.py has stand-ins that settle late, lean the wrong way early, which
the 0.62 ns read follows, or stop just short of half the supply). Its rows, offset_sigma_settled and
offset_3sigma_settled, stand in signoff/sense_amp.toml beside the specification's, and run in
`make test`.

On signoff's 40 samples (`signoff sim signoff/sense_amp.toml offset_settled --samples 40`,
2026-12-23) the two reads compare as follows:

| design | read | sigma at -40 / 27 / 125 C (mV) | mean + 3 sigma at 125 C (mV) | per sample, settled less 0.62 ns (mV) |
|---|---|---|---|---|
| default | 0.62 ns (offset.sp) | 8.76 / 8.74 / 9.07 | +29.27 | |
| default | settled | 8.85 / 8.97 / 9.78 | +30.63 | up to 5.27 apart, 2.89 in root mean square, at 125 C |
| dense plan, C | 0.62 ns | 5.87 / 6.21 / 8.01 | +26.72 | |
| dense plan, C | settled | 7.98 at 125 C | +26.64 | up to 0.37 apart |

The settled reads of the table are copies of offset.sp that read every decision at 3.02 ns;
offset_settled.sp, which then read again at 3.02 ns each decision not resolved at 0.62 ns,
gave the default's figures within 0.01 mV, with 6 to 10 of the 13 decisions of a sample read
again. Reading OA and OB instead of Q and QB at 0.62 ns gives the
settled sigma within 0.02 mV on both designs. Read settled, the default misses offset_3sigma at 125 C by 0.63 mV, which
offset.sp meets, so the default's pass of that row rests on a read of unresolved outputs; the
row offset_3sigma_settled stands in signoff/pending with that figure. C resolves by 0.62 ns and
reads the same either way.

### The one signoff run of the chosen design

C was judged once with `signoff run signoff/sense_amp.toml -j 2` on a copy of the project in
which the dense plan is the default and the faults are rewritten for it (input_w_halved keeps
every other A letter of the input pair, poly_spacing moves a gate of row 1's dense row 0.27 um,
outputs_shorted bridges Q and QB in the GDS), with its views written by `make update-views`
(2026-12-23, 2 cores, spec 411 s, faults 631 s). drc, lvs, pex, lef and rebuilt pass, and the
four faults are caught.

| row | limit | value at each corner or temperature | worst | margin | verdict |
|---|---|---|---|---|---|
| offset_sigma | at most 10 mV | -40 C 5.874, 27 C 6.207, 125 C 8.008 | 8.008 at 125 C | +1.992 mV | met |
| offset_3sigma | -30 to 30 mV | -40 C 19.61, 27 C 20.68, 125 C 26.72 | 26.72 at 125 C | +3.283 mV | met |
| decision_errors | at most 0 | tt 0, ss_hot 0, ss_cold 0, ff_hot 0, ff_cold 0, sf_hot 0, sf_cold 0, fs_hot 0, fs_cold 0 | 0 at tt | +0 | met |
| resolve_time | at most 400 ps | tt 571.8, ss_hot 773.1, ss_cold 664.2, ff_hot 526.5, ff_cold 426.5, sf_hot 624.5, sf_cold 534, fs_hot 657.6, fs_cold 540 | 773.1 at ss_hot | -373.1 ps | missed |
| kickback | at most 20 mV | tt 23.78, ss_hot 27.84, ss_cold 24.35, ff_hot 27.84, ff_cold 31.99, sf_hot 19.01, sf_cold 23.05, fs_hot 23.27, fs_cold 27.52 | 31.99 at ff_cold | -11.99 mV | missed |
| energy | at most 80 fJ | tt 250.7, ss_hot 236.9, ss_cold 232.6, ff_hot 280.4, ff_cold 253.9, sf_hot 269.2, sf_cold 249.8, fs_hot 254, fs_cold 241.7 | 280.4 at ff_hot | -200.4 fJ | missed |
| area | at most 60 um2 | layout 293.4 | 293.4 at layout | -233.4 um2 | missed |

Kickback, met on the default at 19.32 mV, is missed at 31.99 mV (ff_cold). That is the finding:
a row once met fails, so the default stays the mirrored plan at its sizes, and the dense plan
draws C (`make views LAYOUT=dense`). No other sizing was tried on signoff's samples. The
offset rows read 5.87 / 6.21 / 8.01 mV, and the 40-sample kickback study at ff_cold
(`python -m keisense.studies.kickback_spread`, seed 7) reads 21.19 to 35.26 mV, every one of the 40 samples over 20 mV (16.34 to 22.27 mV and 9 samples over on the default).

## The shelf plans: three recorded attempts

Each plan was judged with `signoff run signoff/sense_amp.toml --only drc,lvs,pex,spec` on its
own copy of the project after `make views LAYOUT=NAME` (2026-12-22 for first, 2026-12-23 for
the others, 2 cores each), with signoff's 40 samples for the offset rows. drc, lvs and pex pass
on all four. Wiring is the extraction's capacitance with each coupling counted once, the
supplies' coupling to each other left out.

| plan | what changes | area (um2) | wiring (fF) | offset_sigma (mV) | offset_3sigma (mV) | decision_errors | resolve_time (ps) | kickback (mV) | energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| first | rows packed from the left | 226.96 | 68.1 | 17.75 / 20.08 / 24.03 | -71.40 / +72.76 | 0 | 937.3 | 46.8 | 179.6 |
| first_spaced | the input pair's gate tracks 0.54 um from its source straps, not 0.18 | 241.26 | 62.9 | 13.19 / 15.08 / 20.00 | -79.41 / +40.59 | 0 | 917.1 | 26.9 | 175.7 |
| spaced | spaced input pair, and shelves of 640 orders tried | 241.26 | 61.2 | 13.49 / 14.92 / 20.48 | -63.45 / +59.44 | 0 | 905.6 | 23.1 | 172.0 |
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
  extracted; five routed, and the one with the least wiring became the default until the
  mirrored plan: kickback 23.1 mV,
  energy 172.0 fJ, the widest offset spread 63.45 mV. Its routed lengths differ from the
  first layout's by a few per cent only, and OA and OB hold 10.37 and 11.11 fF against 8.88
  and 11.42 fF: no order of these rows shortens OA and OB much.
- merged. The output inverters' halves moved beside the latch pairs whose nodes drive them,
  so that OA, OB, LN and LP each stay within two rows. The block shrinks to 219.39 um2, but the
  router's runs to the rows' ends put 11.98 and 10.29 fF on OA and OB, and at ss_hot one of the
  decision bench's decisions is wrong. It is the worst of the three.

On the spaced plan the swing bench's run at 5 mV finds no output rise within its window at any
corner (resolve times of 893 ps at 10 mV and 654 ps at 50 mV at tt), and signoff voids the
run's other figures with it, so the swing study's stretch rows are not measured; on the first
layout this happened at ss_hot only. The swing study needs a longer window first.

## Kickback against offset on the spaced plan

These variants were drawn on the spaced plan while it was the default. It misses kickback by
3.1 mV. Six variants of it were drawn in scratch copies of the
project, each with the LayoutPlan's input track space or DoubleTailSizes.cancel_w changed, and
judged with `signoff run signoff/sense_amp.toml --only drc,lvs,pex` and `signoff sim
signoff/sense_amp.toml decision` on the extraction (2026-12-23, 2 cores each); where the
offset was run, it is signoff's 40 samples at tt, 125 C.

| track space (um) | cancel_w (um) | kickback (mV) | resolve_time (ps) | energy (fJ) | offset sigma / mean - 3 sigma (mV) | area (um2) |
|---|---|---|---|---|---|---|
| 0.54 (spaced) | 0.6 | 23.1 | 905.6 | 172.0 | 20.48 / -63.45 | 241.26 |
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
kickback and 80.9 fJ, past the energy row. The spaced plan keeps 0.54 um and 0.6 um; the
mirrored default keeps the track space and widens the cancelling devices to 0.775 um (the
section on kickback on the mirrored layout). With a
0.9 um track space the router left one Metal2 space under M2.b at (9.383, 6.192), which drc
reported: a listed miss of the router (signoff/pending); the spaced plan's 0.54 um routes
clean. The router left one such space in one trial of the mirrored plan too (the SAE
inverter, the X driver and the latch's PMOS tail on the spine, at (22.392, -1.193)); the
mirrored default routes clean.

## The spaced layout over 300 samples

`make mc NETLIST=extracted` (`python -m keisense.studies.monte_carlo --samples 300 --netlist
extracted`, samples 1 to 300, 2026-12-23 on 6 cores, 13 min 52 s) on the spaced layout, beside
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
layout's and on the spaced plan's extracted netlists (2026-12-23, 3 cores each):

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

The same copies of the extraction of the mirrored trial m3 (a scratch script over the study's
functions, 2026-12-23, 2 cores each, tt and 125 C, 40 samples), whose rows read 10.08 mV and
a mean of about +9 mV in signoff run: source areas corrected 11.07 / +4.88 mV, and no
capacitor on OA and OB 8.88 / +9.57, on SAE, SAEB and X 10.89 / +7.90, on SAEB alone 10.12 /
+9.86, on FN and FP 18.36 / -43.12, and none at all 8.47 / +0.14 mV. Without any wiring the
mirrored block has no systematic offset; taking out one group of nets on both sides moves the
mean by a few mV either way, which says that the offset comes from the balance of several
wiring couplings, not from one of them.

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

The rule check (keisense/verify/rules.py) once read the block's two-device rows (the halves of
the inverters, the FN and FP precharge devices) as pairs without dummies, and the
preamplifier's tail, which shares the input pair's diffusion, as a missing end dummy: ten
findings on the first layout and eleven on the default. It now reads a matched row only under
the marker that a matched primitive draws, and ends the row at the marker. On every plan of
`LAYOUTS` it reads four matched rows (the input pair, the coupling pair and the two latch
pairs) and finds nothing (`make check-rules-block`, 2026-12-23), so `make test` gates the
block on it as well.

## Faults

Four fault entries of signoff/sense_amp.toml plant the specification's layout faults in a copy
of the project.

| fault | how it is planted | must fail | result on the isolated default |
|---|---|---|---|
| outputs_shorted | after `make views`, tests/layout_edits.py joins Q and QB on Metal5 through a via stack from each net's Metal2, in the built GDS | lvs | caught |
| poly_spacing | tests/faults/poly_spacing.patch moves the second gate of the preamplifier's tail, its poly line, pad and gate contact, 0.27 um towards the first, 0.17 um apart against Gat.b's 0.18 um | drc | caught: Gat.b, and Act.c, Cnt.b, Cnt.d and Cnt.j where the moved line lands on the source-drain contact between the gates |
| input_w_halved | tests/faults/input_w_halved.patch keeps every other A letter of an ABBA pair with split ends (ABBABAAB becomes ABBBAB), so the input pair's BL device is drawn and netlisted with 4 of its 8 fingers | offset_3sigma | caught: mean + 3 sigma 34.51 mV at 125 C against 20.25 mV without the fault |
| input_w_halved_decisions | the same patch | decision_errors | missed: the offset moves by 2.9, 4.1 and 10.2 mV on average at -40, 27 and 125 C, and no decision of the 50 mV bench fails |

The results are those of the signoff run of the isolated default (2026-12-24, 5 cores, 1338 s
for the four faults, most of it the 120 offset runs of input_w_halved on one core). LVS of the
input_w_halved copy passes, since both views hold the 4 fingers. signoff counts a fault only
where it turns a passing item into a failing one. On the mirrored plan (2026-12-23) all four
were caught, input_w_halved at +106.89 mV and input_w_halved_decisions with one wrong decision
at each corner. The isolated gates weaken the fault's systematic offset about six times, so
the second entry is a listed miss in signoff/pending, and the design is not weakened to
restore it.

The poly_spacing patch of the spaced plan moved only a gate pad of row 5, whose neighbour's
pad stood on the same side. On the mirrored plan no device row has two neighbouring pads on
one side, and moving the pad of row 1 left DRC clean (a missed catch in a signoff run of
2026-12-23), so the patch moves the whole gate.

## Where this leaves the rows

The isolated default meets offset_sigma, offset_3sigma, decision_errors and kickback after
extraction over signoff's 40 samples, and the offset rows over 300 samples with margin
(7.60 mV at worst against 10 mV and the project's 8.5 mV target). resolve_time, energy and
area stay missed, each in signoff/pending with its figure. resolve_time is about twice its
limit at ss_hot, energy about four times and area six times. Energy and area were out of reach
on the schematic already, and the input size that the offset needs raised the energy again.
Moving them needs changes of the circuit for its wiring rather than another order of rows:
clock buffers sized for the wire they drive, a latch sized with its OA and OB load known, and
a hand-planned cell without the grid router's channels.

The isolated inputs bring their own misses. The gates droop while SAE is high and come back
only through two switches in series after GC falls. So the threshold one 1 ns precharge after
a 200 mV decision of BL high and the one after BLB high are 56 mV apart at tt, a read whose difference develops just
before SAE meets the latch with half of it at 40 uA, and the lines step by up to 29 mV just
after the kickback window. Each of these needs a faster or earlier gate restore, a single
switch a side or wider switches, with the feedthrough that they add to the kickback weighed
against the 13 mV of margin left.
