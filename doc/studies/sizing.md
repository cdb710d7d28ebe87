# Sizing the double-tail against 300 samples, energy with wiring and area

The double-tail latch with charge cancellation of doc/studies/topology.md meets every binding
row of signoff/sense_amp.limits.toml on its schematic with signoff's 40 samples. This study
asked whether sizes, or a change of circuit, also give a 300-sample offset sigma of at most
8.5 mV (the design target that makes a fresh 40-sample set safe, third review case T3), energy
under 80 fJ with a wiring allowance from a real floorplan, and a floorplan under 60 um2. They
do not. The design stays as it is, and the three misses stand in signoff/pending with the
figures below.

Every run here is on the schematic, at tt unless a corner is named, and was made on
2026-12-22 with the command given beside its table.

## Offset over 300 samples

`make mc` (keisense/studies/monte_carlo.py) runs the offset bench through
`signoff sim signoff/sense_amp.toml offset --schematic --samples 300 --seed 0` at the three
temperatures of the offset rows. Sample N draws `.option seed=N`, so samples 1 to 40 are
signoff's own, and sample N has the same mismatch at every temperature. The interval is the
95 % chi-square interval of a sigma with n - 1 degrees of freedom (0.926 to 1.087 times sigma
at n = 300).

| temperature | sigma (mV) | 95 % interval (mV) | mean (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) |
|---|---|---|---|---|---|
| -40 C | 10.12 | 9.37 to 11.01 | +0.45 | -29.93 | +30.82 |
| 27 C | 10.43 | 9.65 to 11.34 | +0.47 | -30.81 | +31.75 |
| 125 C | 11.66 | 10.80 to 12.68 | +0.51 | -34.47 | +35.49 |

Samples 1 to 40 of the same run give 7.97, 8.15 and 8.96 mV, the figures of `signoff run`.
Every sigma misses the 8.5 mV target and the 10 mV limit, and mean + 3 sigma misses 30 mV at
every temperature. No sample ended on the edge of the bisection's bracket.

The histogram that `make mc` writes (build/mc/offset_histogram.png) holds fewer samples within
+-2 mV than a normal distribution of the same sigma would (30, 34 and 29 against 47, 46 and 41
at -40, 27 and 125 C, the same samples at each temperature). A threshold shift of 0.1, 0.3, 0.5,
1 and 2 mV of either sign on the BL input device of the nominal circuit read back within the
bisection's 0.073 mV step (`edit_device` and `offset_mv` of keisense/studies/referral.py), so
the bench does not push small offsets away from zero, and we take the dip as a property of
this draw. It was not looked into further.

## Where the offset comes from

`make referral` (keisense/studies/referral.py) shifts one mismatch parameter of one transistor
at a time by three of the kit's sigmas for that instance, measures the offset with a copy of
the offset bench that bisects 20 times (0.57 uV), and adds each share, the change per sigma,
in root sum square. It covers all 34 transistors, dummies included, and the kit's four
parameters: delvto, factuo, and the absolute dw of 4 nm and dl of 2 nm. A copy of the kit's
MOS subcircuits with every draw made an instance parameter is written under build/ at run
time, and with no shift it reproduces the nominal offset exactly.

| group | delvto | factuo | dw | dl | total -40 C | total 27 C | total 125 C |
|---|---|---|---|---|---|---|---|
| input pair, 3.6 / 0.13, nf 12 | 8.09 | 0.89 | 0.08 | 3.41 | 8.76 | 8.82 | 8.90 |
| coupling pair, 1.2 / 0.13, nf 4 | 3.43 | 0.59 | 0.40 | 1.85 | 3.67 | 3.96 | 5.34 |
| latch PMOS, 0.6 / 0.15, nf 4 | 3.17 | 0.92 | 0.79 | 1.70 | 3.50 | 3.79 | 5.02 |
| latch NMOS, 0.15 / 0.13 | 0.26 | 0.03 | 0.08 | 0.01 | 0.16 | 0.27 | 0.53 |
| FN and FP precharge | 0.01 | 0.01 | 0.19 | 0.06 | 0.21 | 0.20 | 0.21 |
| every device | 9.34 | 1.40 | 0.92 | 4.24 | 10.12 | 10.39 | 11.54 |
| Monte Carlo, 300 samples | | | | | 10.12 | 10.43 | 11.66 |

The parameter columns are at 27 C and in mV. The totals lie within 1 % of the 300-sample
sigmas (0.0, -0.4 and -1.0 %), well inside the 4 % standard error of a 300-sample sigma, so no
gap needs explaining. The tails, the control and cancelling devices and the output inverters
share nothing, because they act in common mode and the driven bitlines hide the cancelling
devices' kickback.

Two things differ from the plan. The input pair's current terms are small (factuo 0.89 mV),
because at the decision its gm/I is about 12 /V, not the 1.9 /V of one finger at Vgs = 1.2 V:
the 0.3 um preamplifier tail holds the common source near 0.6 V. And dl, not factuo, is the
second term (4.2 mV in all), since the threshold of a 0.13 um device rolls off steeply with
length. A +10 mV threshold shift on the BL input device moved the offset by +10.03 mV, which
checks the sense of the study.

The same picture comes from sampling one group at a time, with mismatch switched off
(`mm_ok=0`) on every other device, over samples 1 to 100 at tt, 125 C
(`make sizing`, the rows "alone"): input pair 8.63 mV, coupling pair 5.45 mV, latch PMOS
4.63 mV, latch NMOS 0.68 mV and every single device together 0.29 mV, against 10.89 mV with
every device. The root sum square of the groups is 11.23 mV.

The latch side (coupling pair, latch PMOS and NMOS) refers with gains near 0.35 because the
preamplifier's differential is only about three times the input when the latch fires. FN and
FP fall from VDD, the input pair leaves saturation once they come within a saturation voltage
of the common source (about 0.6 V), and the coupling devices release the latch only below
about 0.5 V. In strong inversion that bounds the gain near 2 Vth / Vov, about 3 at the pair's
0.25 V of overdrive, and a larger gain needs a lower overdrive, which means a wider pair or
less current, and so more capacitance on FN and FP or a slower decision.

## Netlist form

Magic extracts every finger as a device of its own, so the extracted netlist draws dw, dl,
delvto and factuo once a finger, while the schematic draws them once an instance of ng
fingers. keisense/cell.py now writes either form: `ng` (the default) or `finger`, one kit
instance a finger with the drawn ad, as, pd and ps, which lists the instances Magic extracts.
`make netlist-form` (keisense/studies/netlist_form.py) compares the pair offset over samples 1
to 1000 of the extracted grid pair with both schematic forms. The three sets draw the same
seeds over different instance lists, so they are independent.

| pair | netlist | sigma (mV) | 95 % interval (mV) | ratio to extracted | difference and its standard error (mV) |
|---|---|---|---|---|---|
| 2 / 0.5, nf 4 (the row's pair) | extracted | 5.425 | 5.197 to 5.673 | 1 | |
| | ng | 5.471 | 5.241 to 5.721 | 1.008 | +0.046 +- 0.172 |
| | finger | 5.581 | 5.346 to 5.837 | 1.029 | +0.156 +- 0.174 |
| 1.2 / 0.13, nf 8 | extracted | 14.423 | 13.817 to 15.085 | 1 | |
| | ng | 14.121 | 13.529 to 14.769 | 0.979 | -0.302 +- 0.452 |
| | finger | 14.554 | 13.943 to 15.222 | 1.009 | +0.131 +- 0.458 |

Both forms lie within one standard error of the extraction on both pairs, so 1000 samples do
not choose a form, and the schematic keeps the ng form. The forms differ only in their dw and
dl terms, which the study measured on the nominal netlists: they predict ratios of 0.997 and
1.008 for the ng form, far under what 1000 samples resolve. LVS of the whole grid passes with
schematics in the finger form (`signoff run` with `--only lvs` on a copy). On the sense
amplifier the two forms differ more, because its narrow fingers trade dl for dw:
the same offset bench over samples 1 to 300 on the block's netlist in the finger form
(`signoff sim` with a study configuration whose schematic is `sense_amp().spice(form="finger")`)
gave the following, beside the ng form's figures from `make mc`.

| temperature | ng form, sigma (mV) | finger form, sigma (mV) | finger form, 95 % interval (mV) | finger form, mean +- 3 sigma (mV) | finger form, samples 1 to 40 (mV) |
|---|---|---|---|---|---|
| -40 C | 10.12 | 10.05 | 9.30 to 10.92 | -30.35 / +29.94 | 10.99 |
| 27 C | 10.43 | 10.28 | 9.52 to 11.18 | -31.09 / +30.61 | 11.19 |
| 125 C | 11.66 | 11.30 | 10.46 to 12.28 | -34.11 / +33.66 | 12.12 |

Over 300 samples the two forms agree within the standard error of their difference (about
0.65 mV), since the finger form averages the input pair's dl over twelve fingers but draws dw
on every 0.15 and 0.3 um finger. Their first 40 samples differ by far more, 8.96 against
12.12 mV at 125 C, because a new instance list deals new draws. That is the risk of the third
review's case T3 in practice: the extracted netlist of the layout, which draws per finger like
the finger form, will deal signoff's 40 samples again, and at a true sigma near 11 mV the
offset_sigma row will more likely be missed than met.

## Energy by part at ff_hot

The energy row counts the block and the bench's SAE driver over one 2 ns cycle. Each part of
the block gets a budget at ff_hot, the corner of the most energy, and the budgets add up to
the 80 fJ limit with the wiring included. keisense/studies/energy_split.py splits the
BL-high cycle by part, and `make floorplan` repeats it on the study netlist with the wiring
allowance of the next section.

| part | budget (fJ) | schematic (fJ) | with the wiring allowance (fJ) | over budget (fJ) |
|---|---|---|---|---|
| preamplifier (input pair, tail, FN and FP precharge) | 24 | 24.9 | 36.6 | 12.6 |
| latch (tail, PMOS and NMOS pairs, coupling pair) | 15 | 16.8 | 27.1 | 12.1 |
| cancellation (X inverter and cancelling devices) | 12 | 13.3 | 15.8 | 3.8 |
| control (SAEB inverter) | 6 | 6.0 | 10.0 | 4.0 |
| outputs (LN, LP and output inverters, 5 fF loads) | 14 | 10.7 | 16.2 | 2.2 |
| SAE driver of the bench | 9 | 7.7 | 11.6 | 2.6 |
| total | 80 | 79.4 | 117.4 | 37.4 |

The outputs' budget is the largest fixed share, since Q or QB charges its 5 fF load to VDD
every cycle (7.2 fJ). With the allowance every part is over its budget, and the wiring alone
adds 38 fJ. As a hand check, C x VDD^2 on the nets that swing fully (FN, FP, X, SAE, SAEB, OA,
OB, LN and Q) gives 32.5 fJ of the 38.1 fJ rise (a ratio of 1.17, inside the 0.75 to 1.35 set
before the run, since T and TL swing partly and OB counts as a full swing).

## Floorplan and wiring allowance

keisense/blocks/sense_amp_plan.py draws the block as the layout will: devices of one kind that
share a source or drain net in shared-diffusion rows drawn with the library's own row drawer,
the input and coupling pairs and the cross pairs whole with their dummies, an NMOS and a PMOS
region, one n-well with an n+ tap strip and one p+ ring around all. `make floorplan`
(keisense/studies/wiring.py) gives seven rows, 18 diffusions and three breaks.

![Floorplan of the double-tail in shared-diffusion rows](sizing_floorplan.png)

The picture is written by `make floorplan` (keisense/views/picture.py draws the floorplan's GDS
with the kit's layer colours); it shows the rows without the routing between them.

| input pair nf per device | floorplan with ring (um) | area (um2) |
|---|---|---|
| 4 | 11.27 x 16.92 | 190.7 |
| 8 | 11.96 x 16.71 | 199.9 |
| 12 (the design's) | 18.96 x 11.43 | 216.7 |

The rows' own bounding boxes already take 110.2 um2, nearly twice the area row's 60 um2, so
no finger count fits. The kit's DRC deck later showed that two abutted pieces of different
finger widths bring their contact columns 0.14 um apart, so the layout breaks the diffusion
there instead (doc/studies/layout.md), and these areas read slightly low. The input pair at nf 4 saves 26 um2 of floorplan and keeps the sigma
(10.83 mV against 10.89 mV over the same 100 samples), but its wider drains cost 2.2 fJ at
ff_hot (81.6 fJ, see the attempts below), so the design keeps nf 12 while energy is the row
closest to its limit on the schematic. The library's rows are about 2.3 um tall for 0.15 to 0.3 um fingers,
because every row carries source straps and a gate track on both sides, and the 1.5 um
single-finger latch tail makes its row 3.4 um tall.

Each net's length is half the perimeter of the metal drawn inside the rows plus a rectilinear
minimum spanning tree between its rows (horizontal Metal1, vertical Metal2), which is never
shorter than the shortest joining tree. Its capacitance uses the kit's Metal1 and Metal2 area
and fringe capacitance to substrate (84.8 and 73.2 aF/um at minimum width, from the nominal
parasitic values of the kit's Magic extraction rules; the SG13G2 Process Specification, section
2.17, gives 37 aF/um2 for Metal1) and about 21 aF a contact and 17 aF a via, estimated from the
oxide thicknesses of its section 2.16. The allowance is 34.4 fF on the signal nets, of which
18.3 fF is metal inside the rows, 12.0 fF routing and 4.1 fF cuts. The largest are T (3.9 fF,
the input pair's two 13.5 um source straps), OB, OA, FP, SAEB and FN (2.6 to 3.3 fF each).
FN and FP differ by 0.15 fF and OA and OB by 0.19 fF. The allowance goes into a study netlist
under build/studies/wiring as one capacitor from each net to VSS around the block, never into
the block.

With it, resolve time rises from 328 to 529 ps at ss_hot and misses 400 ps at five corners,
energy rises from 79.4 to 117.4 fJ at ff_hot and misses at every corner, kickback stays under
17 mV and no decision fails. The allowance leaves out poly, coupling between wires,
corner-dependent capacitance and the routes to the block's pins, so it is no upper bound.

## Attempts

`make sizing` (keisense/studies/sizing.py) runs each variant through the decision bench at all
nine corners and the offset bench over samples 1 to 100 at tt, 125 C. Every variant draws the
same samples over the same instance list, so two sigmas differ by the design much more than
their intervals suggest. Kickback, energy and resolve time are the worst over corners and
signs, on the schematic without the wiring allowance.

| variant | worst resolve (ps) | worst kickback (mV) | worst energy (fJ) | sigma, 100 samples (mV) |
|---|---|---|---|---|
| present design | 327.7 | 14.6 | 79.4 | 10.89 |
| input pair 4.8 um | 346.3 | 29.8 | 87.4 | 10.05 |
| input pair nf 4 | 336.7 | 15.9 | 81.6 | 10.83 |
| input pair l 0.18 um | 334.0 | 29.7 | 86.5 | 11.07 |
| input pair l 0.18, cancelling devices 0.8 um | 333.9 | 19.0 | 90.7 | 11.07 |
| coupling pair 0.8 um | 312.3 | 16.3 | 74.9 | 11.55 |
| coupling pair 1.6 um | 345.0 | 14.5 | 84.5 | 10.67 |
| coupling pair l 0.2 um | 353.9 | 14.6 | 86.3 | 11.21 |
| latch PMOS l 0.25 um | 369.8 | 14.6 | 79.4 | 10.99 |
| preamplifier tail 0.2 um | 358.6 | 14.5 | 83.5 | 10.63 |
| latch tail 0.8 um | 344.0 | 14.6 | 76.4 | 11.44 |
| latch tail 0.8, input 4.2, cancelling 0.7 um | 353.9 | 16.6 | 82.3 | 11.04 |
| latch tail 0.8, input 4.8, cancelling 0.8 um | 363.9 | 18.7 | 88.2 | 10.76 |
| preamplifier tail stopped by LN and LP | 416.0 | 29.4 | 104.8 | not run |
| latch tail on FN and FP | no decision at ss_cold | 14.5 | 73.2 | not run |
| cross-coupled PMOS load on FN and FP | 330.4 | 24.1 | 147.3 | not run |
| cross-coupled load, tail stopped by LN and LP | 420.7 | 33.5 | 186.0 | not run |
| NMOS cascode (1.2 um, gate at VDD) between input pair and FN, FP | 386.8 | 15.5 | 90.6 | not run |
| the same cascode, cancelling devices 0.3 um | 386.7 | 29.5 | 84.3 | not run |
| limit | 400 | 20 | 80 | 8.5 target over 300 |

The variants fall into three attempts. The last six fail a binding row by far, so their
offset was not sampled.

1. Resizing the groups that set the offset. A larger input pair, coupling pair or longer latch
   PMOS takes 0.2 to 0.8 mV off the sigma and costs 4 to 9 fJ, or 20 to 40 ps, or kickback past
   20 mV until the cancelling devices grow with it. A longer input pair or coupling pair is
   worse than the present one, because its gm falls and the preamplifier's gain with it.
2. Energy first, in parts that do not set the offset. A 0.8 um latch tail saves 3 fJ but the
   weaker latch fires later, with less preamplifier gain behind it, and the sigma rises to
   11.44 mV. A 0.8 um coupling pair saves 4.5 fJ for 0.66 mV more sigma. Stopping the
   preamplifier's tail once LN or LP falls leaves FN and FP part way, so the coupling devices
   stay on against the latch and energy rises to 104.8 fJ. A latch tail switched by FN and FP,
   with no SAEB, saves 6 fJ but no longer decides at ss_cold.
3. A change of circuit that raises the preamplifier's gain. Cross-coupled PMOS on FN and FP
   regenerate the difference before the latch fires and keep the resolve time, but the losing
   node is then held at VDD through its input device for the rest of the cycle (147 fJ), and
   stopping the tail on the latch's decision to cut that current makes it 186 fJ and 421 ps. A
   cascode between the input pair and FN and FP was meant to hold the common source lower in
   precharge and so shrink the input channels' charge and the cancellation it needs, but the
   kickback hardly changed (15.5 mV), its cancelling devices could not shrink (29.5 mV at
   0.3 um), and its own capacitance cost 11 fJ and 59 ps.

## Why the three rows are out of reach together

Over the resizing attempts the sigma falls by about 0.1 mV for each femtojoule spent, so
bringing the 300-sample sigma from 11.66 to 8.5 mV at 125 C would take about 30 fJ more on the
schematic, against a row that the schematic meets with 0.6 fJ to spare and the wiring of the
drawn rows already overruns by 37 fJ. The floorplan's rows alone take nearly twice the area
row, and a larger input pair makes them larger. Each of the three rows is missed by a wide
margin, and each lever for one moves another the wrong way. With inputs at VDD the
preamplifier's gain stays near 3 whatever its sizes, so the latch side keeps about 7 mV of the
offset.

What would change this is outside the sizes of this circuit: a bitline level held below VDD
by a circuit with a defined DC level, which lowers the input pair's overdrive and raises the
preamplifier's gain (the topology study measured 8 to 9 mV at 0.8 V, but 83 fJ at the 0.99 V
top of an NMOS precharge's drift); offset cancellation, as in the auto-zeroed block that the
plan schedules after the column; and denser rows than the library draws today, which would
shorten every net. Until one of them is planned, the double-tail stays the default, the
signoff rows stay met on its schematic with 40 samples, and signoff/pending carries the
300-sample miss, the energy with the wiring allowance and the area.
