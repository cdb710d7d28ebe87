# sense_amp: datasheet

A clocked double-tail latch sense amplifier for SRAM bitlines precharged to VDD, on the IHP
SG13G2 1.2 V devices, drawn whole from the library's primitives inside one p+ ring. Its input
gates sit behind switches, so the input pair's charge stays off the bitlines. Every figure
below is of the extracted default layout unless it says otherwise, and names the run that
made it. Release 2 is not cut: rows of the sense amplifier stand open in signoff/pending (the
last section).

## What it does

While SAE is low the block precharges. FN and FP, the preamplifier's outputs, are pulled to VDD
and equalised, so the coupling pair pulls the latch nodes OA and OB low and Q and QB return
low. The input gates G and GB follow BL and BLB through two PMOS switches a side, one gated by
SAE and one by GC, a copy of SAE delayed by two inverters. When SAE rises the preamplifier's
tail turns on and the bitline switches open, and the gate switches follow once GC has risen.
The input pair discharges FN and FP at rates set by the levels that G and GB sampled, and its
channel charge and the Miller charge of FN and FP fall on the gates, each held by an NMOS
capacitor, not on the bitlines. The side whose bitline was higher discharges its node faster
and releases its half of the coupling pair first, and the cross-coupled PMOS pair on the latch
tail TL (switched by SAEB, SAE inverted inside the block) regenerates OA and OB, with a
cross-coupled NMOS pair, to full swing. Two inverters on each side buffer OA to Q and OB to QB.
So Q rises when BL is above BLB at the rising SAE, QB when BLB is above BL, and the decision
holds while SAE stays high. When SAE falls the bitline switches close at once and the gate
switches once GC has fallen, 288 to 521 ps later on the extraction.

A 1 ns precharge is too short. The next decision's offset depends on the last one, mostly
because the input gates have not come back to their bitlines (-55.74 mV at tt and -72.22 mV at
ss_cold after a 200 mV decision, section "Precharge time and history"). At ss_hot and ss_cold
the output that was high is also still high when SAE rises again (at ss_hot it falls under
10 % of VDD 1.24 ns after SAE falls, 0.87 ns at tt, on the decision bench's deck). A
precharge of at least 2 ns keeps that shift within 5 mV at tt and ss_cold, and ss_hot needs
more.

| device group | size (W / L, fingers) | primitive |
|---|---|---|
| input pair | 7.2 / 0.13 um, 8 fingers each, ends split (ABBABAAB) | abba_pair, with end dummies |
| preamplifier tail | 0.3 / 0.13 um, 2 fingers | dense_row |
| FN and FP precharge | 0.15 / 0.13 um PMOS | dense_row |
| equaliser, FN to FP | 0.15 / 0.13 um PMOS, gate SAE | mos_across |
| coupling pair | 3.6 / 0.13 um, 4 fingers each | abba_pair |
| latch PMOS pair | 1.8 / 0.15 um, 4 fingers each | cross_pair |
| latch NMOS pair | 0.6 / 0.13 um | cross_pair |
| latch tail | 3.0 / 0.13 um PMOS, in two halves | dense_row |
| bitline switches (gate SAE) and gate switches (gate GC, GCB) | 0.6 / 0.13 um PMOS | dense_row |
| switch dummies, source and drain on the bitline, gate SAEB | 0.15 / 0.13 um PMOS | dense_row |
| gate capacitors, G and GB to VSS | 2.0 / 0.6 um NMOS | dense_row |
| SAE inverter | 0.9 / 0.13 um NMOS, 0.3 / 0.13 um PMOS, in two halves | dense_row |
| GC and GCB inverters | 0.3 / 0.13 um NMOS, 0.6 / 0.13 um PMOS | dense_row |
| output inverters | 0.3 / 0.13 um NMOS; 0.15 / 0.13 um PMOS inside, 0.8 / 0.13 um at Q and QB | dense_row |

The sizes are `DENSE_ISOLATED` (IsolatedDoubleTailSizes in keisense/blocks/sense_amp.py):
the offset-first sizes of the dense plan with isolated inputs in place of its cancelling
devices (doc/studies/layout.md, "Isolated inputs, the default"); doc/studies/topology.md says
why the double-tail was chosen.

## Ports

| port | direction | what |
|---|---|---|
| BL | input | bitline, precharged to VDD (the bitline level of the benches, 1.2 V) |
| BLB | input | the complementary bitline |
| SAE | input | sense enable, active high: precharge while low, decide on the rising edge |
| Q | output | high after SAE rises when BL was above BLB; returns low during precharge |
| QB | output | high after SAE rises when BLB was above BL; returns low during precharge |
| VDD | supply | 1.2 V; the n-well taps |
| VSS | ground | the p+ ring |

Every port is labelled on Metal2 in the top cell. The benches load each output with 5 fF and
drive SAE through an inverter of 2 / 0.13 um PMOS and 1 / 0.13 um NMOS.

## Views

| view | file | written by | checked by |
|---|---|---|---|
| schematic netlist | build/spice/sense_amp.spice, views/sense_amp.spice | `make` (python -m keisense sense_amp) | lvs against the layout; signoff's rebuilt check against the committed copy |
| layout | build/gds/sense_amp.gds (not committed) | `make` | drc, lvs, pex |
| LEF abstract | build/lef/sense_amp.lef, views/sense_amp.lef | keisense/views/lef.py | signoff's lef check (size, pins on their nets, all metal covered); rebuilt |
| xschem symbol | build/xschem/sense_amp.sym, views/sense_amp.sym | keisense/views/symbol.py | `make check-views`: a placed instance netlisted by xschem lists the subcircuit's port order; rebuilt |
| Verilog model | build/verilog/sense_amp.v, views/sense_amp.v | keisense/views/verilog.py | `make check-views`: Icarus runs tests/cases/verilog/sense_amp_tb.v, the decision bench's two cycles and the model's edge cases; rebuilt |

The Verilog model knows the bitlines as logic levels, the higher one 1: Q takes BL and QB takes
BLB at a rising SAE when the two differ and are known, both outputs are low while SAE is low,
and equal or unknown bitlines, an unknown SAE or unpowered supplies give x. It models no delay.

## The rows after extraction

<!-- rows: written by python -m keisense.views.datasheet; do not edit by hand -->
`signoff run signoff/sense_amp.toml` on the isolated default (2026-12-24, 5 cores; the spec rows took 1126 s)

| row | limit | value at each corner or temperature | worst | margin | verdict |
|---|---|---|---|---|---|
| offset_sigma | at most 10 mV | -40 C 6.843, 27 C 6.182, 125 C 6.144 | 6.843 at -40 C | +3.157 mV | met |
| offset_3sigma | -30 to 30 mV | -40 C 21.58, 27 C 19.47, 125 C 20.25 | 21.58 at -40 C | +8.417 mV | met |
| decision_errors | at most 0 | tt 0, ss_hot 0, ss_cold 0, ff_hot 0, ff_cold 0, sf_hot 0, sf_cold 0, fs_hot 0, fs_cold 0 | 0 at tt | +0 | met |
| resolve_time | at most 400 ps | tt 591.2, ss_hot 793.7, ss_cold 695.1, ff_hot 516.9, ff_cold 443.1, sf_hot 644.6, sf_cold 566.3, fs_hot 640.1, fs_cold 555.2 | 793.7 at ss_hot | -393.7 ps | missed |
| kickback | at most 20 mV | tt 6.179, ss_hot 5.282, ss_cold 5.468, ff_hot 6.787, ff_cold 5.737, sf_hot 6.764, sf_cold 5.805, fs_hot 6.82, fs_cold 6.016 | 6.82 at fs_hot | +13.18 mV | met |
| energy | at most 80 fJ | tt 289.9, ss_hot 276.6, ss_cold 274.1, ff_hot 313.1, ff_cold 292.1, sf_hot 313.5, sf_cold 298, fs_hot 283.5, fs_cold 276.1 | 313.5 at sf_hot | -233.5 fJ | missed |
| area | at most 60 um2 | layout 372.8 | 372.8 at layout | -312.8 um2 | missed |
<!-- end of rows -->

The offset rows are at tt over signoff's 40 mismatch samples; the others are the worst sign
at each of the nine corners of signoff/sense_amp.limits.toml. The margin is the distance to
the nearer bound, negative where the row is missed. The offset rows pass over these 40
samples, and over the 300 samples of the next section as well. Kickback is read on bitlines
of exactly 100 fF, which the decision bench opens and closes with ideal switches. The same
run's fault entries caught outputs_shorted, poly_spacing and input_w_halved, and missed
input_w_halved_decisions (doc/studies/layout.md, "Faults").

Read on settled outputs (benches/sense_amp/offset_settled.sp, the project's rows
offset_sigma_settled and offset_3sigma_settled) the same 40 samples give 6.15 mV and a mean
+ 3 sigma of 20.31 mV at worst, so both reads meet the rows.

## Offset over 300 samples

`make mc NETLIST=extracted` (keisense/studies/monte_carlo.py, samples 1 to 300 at tt, seed 0)
on the extraction of the signoff run above (2026-12-24, 6 cores):

| temperature | sigma (mV) | 95 % interval (mV) | mean (mV) | mean - 3 sigma / + 3 sigma (mV) |
|---|---|---|---|---|
| -40 C | 7.39 | 6.85 to 8.04 | +0.86 | -21.32 / +23.05 |
| 27 C | 7.32 | 6.77 to 7.95 | +0.71 | -21.24 / +22.66 |
| 125 C | 7.60 | 7.03 to 8.26 | +1.19 | -21.59 / +23.98 |

![Offset histogram, 300 samples, extracted default layout](sense_amp_offset.png)

The histogram is written by that run (build/mc/offset_histogram.png) and committed here. Over
300 samples the offset meets offset_sigma and offset_3sigma at every temperature, and the
project's 8.5 mV target with every interval under it. The mirrored plan with cancelling devices
read 11.00, 11.35 and 12.38 mV over the same samples of its extraction.

## Precharge time and history

The isolated gates droop while SAE is high and come back to their bitlines only after the gate
switches close, with a time constant of about 200 ps at tt and 280 ps at ss_hot. The history
study (`python -m keisense.studies.history` on the extraction of the signoff run, 2026-12-24)
bisects the offset of a decision made one precharge after a 200 mV decision of each sign. The
shift is the difference of the two thresholds, and a negative one leans the block towards
repeating its last decision. The 1.5 and 2 ns figures are copies of its deck with SAE low for
that long.

| corner | 1 ns precharge (mV) | 1.5 ns (mV) | 2 ns (mV) | 1 ns without the equaliser (mV) |
|---|---|---|---|---|
| tt | -55.74 | -11.94 | -3.08 | -105.98 |
| ss_hot | -144.07 | -33.84 | -9.59 | -221.12 |
| ss_cold | -72.22 | -16.19 | -4.17 | -139.75 |

The gates also follow a difference that develops while SAE is low only partly. With 70 mV
taken off BL by a current sink that ends as SAE rises (benches/sense_amp/tracking.sp), G - GB
is 0.72 to 0.82 of BL - BLB at 10 uA and 0.31 to 0.40 at 80 uA over the nine corners, so the
column's SAE timing must count the difference at the gates. And the gates, back on their
bitlines after the kickback row's window, move floating bitlines by up to 29 mV
(benches/sense_amp/reconnect.sp), so the column must hold its bitline precharge on until the
gate switches have closed. doc/studies/layout.md, "The plan's conditions for isolated
inputs", gives the figures at every corner.

## Resolve time against the bitline difference

The swing bench (BL high, 100 fF floating bitlines, SAE from the benches' driver) from SAE at
VDD/2 to Q at 90 % of VDD, from the signoff run above (its swing rows); the 50 mV column is the
resolve_time row, the worse of both signs:

| difference (mV) | 5 | 10 | 20 | 50 | 100 |
|---|---|---|---|---|---|
| tt (ps) | 741.4 | 682.5 | 636.0 | 591.2 | 567.5 |
| ss_hot (ps) | 974.0 | 904.4 | 848.5 | 793.7 | 762.3 |

The swing study (doc/studies/swing.md), with the floating-bitline offset and the SAE timing
for each cell current, was run on the mirrored plan and not on this design.

## Layout and area

![The default layout](studies/layout.png)

30.51 x 12.22 um, 372.83 um2 with the ring, on the dense mirrored plan: the input pair,
coupling pair, latch pairs and equaliser on one spine, every other row above it with its
mirror image below, the PMOS rows at the right in one n-well. FN and FP, OA and OB, G and GB,
MG and MGB, GC and GCB, BL and BLB, LN and LP and Q and QB are routed as mirror images, and SAE,
SAEB, T, VSS and VDD symmetric about the spine (doc/studies/layout.md). The picture is drawn
from the built GDS by `make picture` (keisense/views/picture.py).

## Other plans

`make views LAYOUT=NAME` draws the block on another plan. The mirrored plan (`LAYOUT=mirrored`)
with cancelling devices was the default until 2026-12-24. Over 300 samples of its extraction
the offset sigma is 11.00, 11.35 and 12.38 mV at -40, 27 and 125 C, and on bitlines of exactly
100 fF it kicks 20.65 mV at ff_cold, so it misses offset_sigma and kickback. The dense plan at
offset-first sizes with cancelling devices (`LAYOUT=dense`) reads 6.07, 6.34 and 7.92 mV over
300 samples but kicks 31.99 mV at ff_cold. doc/studies/layout.md gives every plan's figures.

## What stands open

From signoff/pending, with the reasons there: resolve_time, energy and area are missed after
extraction, each after the recorded attempts of doc/studies/sizing.md and
doc/studies/layout.md, and input_w_halved_decisions no longer catches its fault on isolated
inputs. The plan's conditions for isolated inputs are missed: the history shift, the gates'
tracking of a developing difference and the order of the switches' closing against the
kickback window. The project's router can leave a Metal2 space under M2.b on other plans (a
listed miss), and signoff's extraction gives some devices their net's Metal1 area as source
area (a tool row). The dense plans' routing layers, their folding and their wiring stand
open (doc/studies/layout.md, "The dense style"). Rows that are not out of reach by recorded
attempts stand open, so Release 2 is not cut and `signoff run signoff/sense_amp.toml
--release` has not been run.
