# Topology study of the sense amplifier

The plain StrongARM of doc/studies/baseline.md meets the decision and resolve rows but misses
kickback by a factor of 4 and offset by a factor of 2.5. Kickback wants a small input pair and
offset a large one, so the study tried circuits that either keep the input pair's channel charge
off the bitlines or return it, and measured every one with the same benches. The double-tail
latch with charge cancellation won. On the schematic it meets offset_sigma, offset_3sigma,
decision_errors, resolve_time, kickback and energy at every locked corner, with thin margins on
energy and offset_3sigma. It is now the default of keisense/blocks/sense_amp.py.

## Candidates

| design | how it keeps kickback down | in the generator |
|---|---|---|
| baseline StrongARM | it does not | `strongarm(BASELINE)` |
| StrongARM with charge cancellation | a device on each bitline whose channel empties as the input channel forms | no, sized in scratch netlists |
| isolated StrongARM with a gate restore | PMOS switches between the bitlines and the input gates, a restore pulse to VDD before they close | no, sized in scratch netlists |
| isolated StrongARM without a restore | the same switches, and the floating gates come back by charge conservation once T, DP and DN are precharged | `isolated(ISOLATED)` |
| double-tail with charge cancellation | a preamplifier integrates onto FN and FP, a second tail fires the latch, and a cancelling device on each bitline returns the input pair's charge | `double_tail(DOUBLE_TAIL)`, the default |

Every design keeps the bitlines at VDD, precharged by PMOS devices that hold a DC operating
point. A lower level would cut the latch's share of the offset, but an NMOS precharge to
VDD - Vth drifts from 0.69 V to 0.99 V over 1 us of idle (second review, case S1), and the
candidates that leaned on 0.8 V failed at the top of that range (see below).

The double-tail works as follows. SAE turns on the preamplifier's tail and the input pair pulls
FN (BL side) and FP down from VDD. SAEB turns on the latch's PMOS tail and lifts OA and OB, each
held low by a coupling device whose gate is FN or FP until that node falls. With BL high, FN
falls first, OA rises first, and LN = not OA falls, so Q = not LN rises. X is SAEB inverted by
a weak inverter, so it rises about as fast as the input channels form. A 0.6 um / 0.6 um NMOS
with its gate on each bitline and its source and drain on X gives back the charge those
channels take.

| group | primitive | w / l (um) | fingers |
|---|---|---|---|
| preamplifier tail | `mos_array` nmos | 0.3 / 0.13 | 1 |
| input pair | `abba_pair` nmos | 3.6 / 0.13 each | 12 each |
| FN, FP precharge | `mos_array` pmos | 0.15 / 0.13 | 1 |
| latch tail | `mos_array` pmos | 1.5 / 0.13 | 1 |
| latch PMOS | `cross_pair` pmos | 0.6 / 0.15 each | 4 each |
| latch NMOS | `cross_pair` nmos | 0.15 / 0.13 each | 1 each |
| coupling pair | `abba_pair` nmos | 1.2 / 0.13 each | 4 each |
| cancelling devices | `mos_array` nmos | 0.6 / 0.6 | 1 |
| SAEB, LN and LP inverters | `mos_array` nmos and pmos | 0.15 and 0.15 / 0.13 | 1 |
| X inverter | `mos_array` nmos and pmos | 0.15 and 0.3 / 0.13 | 1 |
| output inverters | `mos_array` nmos and pmos | 0.15 and 0.4 / 0.13 | 1 |

## How the candidates were measured

`make topology` (keisense/studies/topology.py) runs the three designs of the generator through
the decision bench at all nine locked corners on the schematic, estimates their offset from the
referral gains of every matched pair at tt (-40, 27 and 125 C) and at ss, -40 C, splits their
energy by part at ff_hot (keisense/studies/energy_split.py) and sizes their floorplans
(keisense/blocks/floorplan.py). The referral estimate puts a 10 mV source on the gate of one
device of a pair, reads the offset bench without mismatch and adds the pairs' Pelgrom sigmas
times their gains in root sum square. On the baseline it gave 23.5 mV against 23.6 mV from 40
samples, but on the isolated StrongARM it read low by about 3 mV, and on the double-tail high by
about 1 mV, so the final word on offset is the 40-sample Monte Carlo of `signoff run`.

The two candidates that are not in the generator were sized in scratch netlists built from the
library's primitives and run with the same decision and offset benches through
keisense/verify/bench.py. Their scripts were not kept, and their figures below come from those
runs, on 2026-12-22.

## Results

Worst corner of each design over both signs (`make topology`, 2026-12-22, and the scratch runs
for the two designs marked so). The offset column is the referral estimate at its worst point,
and for the two finalists the Monte Carlo sigma from `signoff run` at tt, 125 C.

| design | resolve (ps) | kickback (mV) | energy (fJ) | errors | offset (mV) | floorplan (um2) |
|---|---|---|---|---|---|---|
| baseline StrongARM | 326.0 | 81.7 | 86.0 | 0 | 24.9 estimate, 25.6 sampled | 150.0 |
| StrongARM with cancellation (scratch) | 389.3 | 14.8 | 78.9 | 0 | 18.5 estimate at tt 27 C | not drawn |
| isolated with a restore (scratch) | 391.6 | 10.5 | 84.9 | 0 | 11.1 estimate | not drawn |
| isolated without a restore | 390.3 | 4.9 | 78.0 | 0 | 10.8 estimate, 14.7 sampled | 185.2 |
| double-tail with cancellation | 327.7 | 14.6 | 79.4 | 0 | 10.2 estimate, 9.0 sampled | 233.9 |
| limit | 400 | 20 | 80 | 0 | 10 | 60 |

The double-tail has the largest worst-case margin. It is 18 % under the resolve limit and 27 %
under the kickback limit, meets both offset rows, and sits 0.6 fJ under the energy limit. The
isolated StrongARM and the StrongARM with cancellation also meet kickback and energy, but the
first resolves only 2.5 % under the limit at ss_hot and samples an offset of 11.6 to 14.7 mV,
and the second has an offset estimate of 15.9 to 18.5 mV.

### The double-tail at every corner

`signoff run signoff/sense_amp.toml`, 2026-12-22, schematic, each cell BL high / BLB high.

| corner | resolve (ps) | kickback (mV) | energy (fJ) | errors |
|---|---|---|---|---|
| tt | 246.9 / 232.9 | 13.8 / 11.0 | 71.5 / 69.6 | 0 |
| ss_hot | 327.7 / 308.4 | 12.4 / 10.1 | 70.7 / 68.8 | 0 |
| ss_cold | 282.6 / 263.7 | 13.6 / 11.7 | 67.3 / 65.2 | 0 |
| ff_hot | 226.3 / 219.2 | 12.6 / 9.9 | 79.4 / 78.1 | 0 |
| ff_cold | 189.5 / 179.5 | 14.6 / 10.6 | 74.3 / 72.4 | 0 |
| sf_hot | 261.1 / 246.0 | 12.4 / 12.6 | 74.5 / 72.2 | 0 |
| sf_cold | 226.5 / 209.7 | 13.9 / 13.7 | 70.6 / 67.8 | 0 |
| fs_hot | 284.8 / 275.4 | 12.6 / 10.8 | 74.6 / 73.5 | 0 |
| fs_cold | 239.6 / 227.3 | 14.5 / 11.4 | 70.8 / 69.1 | 0 |

| temperature (tt) | offset sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) |
|---|---|---|---|
| -40 C | 7.97 | -21.57 | 26.23 |
| 27 C | 8.15 | -22.06 | 26.86 |
| 125 C | 8.96 | -24.33 | 29.41 |

Resolve time against the bitline difference, BL high, in ps (swing bench, same run):

| corner | 5 mV | 10 mV | 20 mV | 100 mV |
|---|---|---|---|---|
| tt | 288 | 273 | 260 | 239 |
| ss_hot | 387 | 365 | 347 | 316 |
| ss_cold | 333 | 312 | 296 | 275 |
| ff_hot | 261 | 250 | 240 | 216 |
| ff_cold | 219 | 209 | 200 | 183 |
| sf_hot | 301 | 288 | 275 | 251 |
| sf_cold | 262 | 248 | 238 | 219 |
| fs_hot | 333 | 317 | 303 | 273 |
| fs_cold | 282 | 266 | 253 | 232 |

### Offset by matched pair

Referral gains of the double-tail (`make topology`). A gain is mV of input offset per mV of
threshold shift on device A of the pair, and the share is that gain times the pair's Pelgrom
sigma.

| pair | tt -40 C | tt 27 C | tt 125 C | ss -40 C |
|---|---|---|---|---|
| input pair (3.6 / 0.13) | +0.996, 8.03 mV | +0.996, 8.03 mV | +0.996, 8.03 mV | +0.996, 8.03 mV |
| latch PMOS (0.6 / 0.15) | +0.278, 2.89 mV | +0.300, 3.11 mV | +0.381, 3.95 mV | +0.271, 2.81 mV |
| latch NMOS (0.15 / 0.13) | -0.007, 0.29 mV | -0.015, 0.58 mV | -0.015, 0.58 mV | -0.007, 0.29 mV |
| coupling pair (1.2 / 0.13) | -0.227, 3.17 mV | -0.249, 3.48 mV | -0.352, 4.91 mV | -0.212, 2.97 mV |
| root sum square | 9.11 mV | 9.31 mV | 10.22 mV | 9.02 mV |

The preamplifier divides every later stage's share, so the latch's pairs matter little and the
input pair sets the floor. The baseline's latch NMOS had a gain of 2.2, the isolated design's
0.75 to 0.84.

With input device A at half width and no mismatch, the offset is -21.1 mV at tt, 27 C,
-19.5 mV at tt, 125 C and -6.9 mV at ss, -40 C (`python -m keisense.studies.referral --design double_tail --halved`), well inside
the ±300 mV bracket (R8). The sign and size differ from the baseline's 194 mV because a halved
device also halves its drain's capacitance on FN, so FN falls almost as fast as before.
The fault input_w_halved of signoff/sense_amp.toml first planted exactly this in a copy, on the
schematic only, and offset_3sigma caught it at -52.7 mV at tt, -40 C in its 40 samples
(`signoff run signoff/sense_amp.toml --only faults`, 2026-12-22). Its patch now halves the
drawn fingers of device A, so the layout changes too (review case T1); its catch on the
extracted layout is in doc/studies/layout.md.

### Energy by part at ff_hot

BL-high cycle, `make topology`, fJ:

| part | baseline | isolated | double-tail |
|---|---|---|---|
| core, preamplifier and latch | 14.3 | 8.4 | 24.9 preamplifier, 16.8 latch |
| precharge | 41.3 | 35.2 | in the preamplifier |
| control and cancellation | none | 4.3 | 6.0 control, 13.3 cancellation |
| outputs | 15.2 | 10.7 | 10.7 |
| SAE driver of the bench | 15.2 | 19.3 | 7.7 |
| total | 86.0 | 78.0 | 79.4 |

The double-tail's 0.6 fJ of margin holds no wiring allowance. The extracted wiring of the
layout will add to every part, and the layout must be drawn for the least capacitance on FN,
FP, X and SAE, or the energy row will fail after extraction. This is the largest risk that the
study leaves to the layout.

### Floorplans

`floorplan()` packs each design's primitive cells, as drawn, in an NMOS and a PMOS region with
0.5 um between cells, an n-well with an n+ tap strip and one p+ ring around all, without
routing. The baseline needs 150 um2, the isolated design 185 um2 and the double-tail 234 um2,
against the area row's 60 um2. The cells' own bounding boxes already add up to more than the
row, because each `mos_array` of one small device carries its own straps and end regions and
the double-tail has 22 instances. The layout must merge devices that share a net into common
diffusions (the precharge devices, the inverters, the input pair with the devices on FN and FP),
so the area row stays open with this figure.

## How offset_3sigma was closed

The first double-tail sizing (latch PMOS 0.6 / 0.13) gave a sigma of 9.44 mV at tt, 125 C with a
sample mean of +2.1 mV, which is sampling noise (the nominal offset is 0.04 mV, and the standard
error of a 40-sample mean is 1.5 mV). Mean + 3 sigma was 30.43 mV against 30 mV. The input pair
gives 8.0 of the 10.2 mV of the estimate, but each 0.1 um2 more of it costs 1.5 to 2 fJ at
ff_hot through its channel charge and the larger cancelling devices it needs, so the attempts
on the input pair and the cancelling devices failed energy or kickback:

| attempt | worst resolve (ps) | worst kickback (mV) | energy at ff_hot (fJ) |
|---|---|---|---|
| input 3.6 / 0.14 | 320.0 | 17.4 | 81.1 |
| input 3.84 / 0.13 | 322.9 | 17.7 | 81.4 |
| input 3.6 / 0.14, output PMOS 0.35 | 334.6 | 17.4 | 80.8 |
| coupling pair 1.36, output PMOS 0.35 | 340.4 | 14.6 | 81.6 |
| input 3.6 / 0.14, cancelling devices 0.5 / 0.6 | 320.0 | 23.0 | 79.0 |
| input 3.6 / 0.14, cancelling devices 0.6 / 0.5 | 320.0 | 22.7 | 79.2 |
| cancelling devices 0.5 / 0.6 | 319.2 | 20.2 | 77.7 |

Each of them fails energy or kickback, so their offsets were not sampled. A latch tail of 1.3
with the input at 3.6 / 0.135 kept every decision row but gave 30.56 mV. What closed the row
was a longer latch PMOS, 0.6 / 0.15: it cut that pair's share at tt, 125 C from 4.24 to
3.95 mV, and its smaller gate drive lowered the energy at ff_hot from 79.7 to 79.4 fJ, at a
cost of 8 ps of resolve time. The 40 samples then gave 8.96 mV and mean + 3 sigma of
29.41 mV. The sizing runs
behind the rest of this document (about 75 of the double-tail and about 145 of the two isolated
designs, in scratch netlists that were not kept) all traded one of these rows against another.
Their main trends follow.

## Attempts on the other candidates

- StrongARM with cancellation: the cancelling node X as SAE itself, as the inverted tail node,
  as SAE through two inverters and as SAEB through a weak inverter. Only the last kept the
  spike on the SAE edge under 20 mV. Its offset stays at 15.9 to 18.5 mV, because the latch
  NMOS refers with a gain of 1.2 to 2.35 whenever the input gates sit at VDD.
- Isolated StrongARM with a restore: NAND-driven switches opened after the tail had turned on,
  and series switches with a restore pulse left the gates 0.1 to 0.3 V below the level when
  they closed, so the bitlines had not settled 200 ps after SAE fell (207 to 227 ps at six
  corners). Energy 84.9 fJ at ff_hot.
- Isolated StrongARM without a restore: meets every decision row and the edge order (switches
  closed 87 to 161 ps and bitlines within 1 mV 200 ps after SAE falls, benches/sense_amp/edge.sp),
  but a larger latch NMOS that would bring its sampled offset under 10 mV (1.5 / 0.4 gave
  10.9 mV at 27 C) costs 9 fJ and 55 ps, which it does not have.
- Double-tail and StrongARM with cancellation at a 0.8 V bitline level: both reach 8 to 9 mV,
  but at 0.99 V, the top of the NMOS precharge's drift, the double-tail needs 83 fJ and the
  cancelling StrongARM 22 to 27 mV of kickback.

## What the layout must keep

- Bitlines at VDD from a PMOS precharge; the column must use the same (second review, case S1).
- Least capacitance on FN, FP, X and SAE, because the energy margin is 0.6 fJ before wiring.
- The input pair and the coupling pair as ABBA pairs with their dummies, the rule check's pairs.
