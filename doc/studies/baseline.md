# Baseline sense amplifier

The baseline is the plain StrongARM latch of the plan with output inverters, drawn only from
library primitives by keisense/blocks/sense_amp.py (`sense_amp(BASELINE)`). It
is the reference that every candidate of the topology study is measured against, with the same
benches. SAE low precharges the latch nodes LN and LP and the input drains DP and DN to VDD and
equalises LN with LP. The rising SAE edge turns the tail on, the input pair integrates the
bitline difference onto DP and DN, and the two cross-coupled pairs regenerate it. BL above BLB
pulls DP and then LN down, so Q (the inverse of LN) goes high.

| group | primitive | w / l (um) | fingers |
|---|---|---|---|
| tail | `mos_array` nmos | 2 / 0.13 | 2 |
| input pair | `abba_pair` nmos | 2 / 0.4 each | 4 each |
| latch NMOS | `cross_pair` nmos, split sources (on DP and DN) | 1 / 0.3 each | 2 each |
| latch PMOS | `cross_pair` pmos | 0.6 / 0.13 each | 1 each |
| precharge (LN, LP, DP, DN) and equaliser | `mos_array` pmos | 0.3 / 0.13 | 1 |
| output inverters | `mos_array` nmos and pmos | 0.5 and 1 / 0.13 | 1 |

The bitlines are precharged to VDD (bitline_level = 1.2 V). SAE drives the tail and the
precharge gates directly, with no internal buffer.

## Figures at the nine corners

All figures come from `signoff run signoff/sense_amp.toml` on 2026-12-22, judged on the
schematic because the block has no layout yet. The decision bench puts 50 mV across 100 fF
floating bitlines, first with BL high and then with BLB high, and each cell of the table gives
both signs in that order.

| corner | resolve (ps) | kickback (mV) | energy (fJ) | errors |
|---|---|---|---|---|
| tt | 239.5 / 236.7 | 74.0 / 72.1 | 74.0 / 73.8 | 0 |
| ss_hot | 326.0 / 322.0 | 70.0 / 68.1 | 74.1 / 73.9 | 0 |
| ss_cold | 278.9 / 274.5 | 67.3 / 64.9 | 68.3 / 68.1 | 0 |
| ff_hot | 225.7 / 224.3 | 81.7 / 80.6 | 86.0 / 85.9 | 0 |
| ff_cold | 182.3 / 180.4 | 79.5 / 77.7 | 76.2 / 76.0 | 0 |
| sf_hot | 265.4 / 262.7 | 72.5 / 70.9 | 78.3 / 78.1 | 0 |
| sf_cold | 223.1 / 219.9 | 69.9 / 67.7 | 70.8 / 70.5 | 0 |
| fs_hot | 271.6 / 269.4 | 79.0 / 77.8 | 80.5 / 80.3 | 0 |
| fs_cold | 224.5 / 221.7 | 76.6 / 74.6 | 72.9 / 72.7 | 0 |
| limit | 400 | 20 | 80 | 0 |

The offset bench ran 40 mismatch samples at tt for each temperature of the rows.

| temperature | offset sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) |
|---|---|---|---|
| -40 C | 22.3 | -65.8 | 67.9 |
| 27 C | 23.6 | -70.2 | 71.4 |
| 125 C | 25.6 | -76.9 | 76.4 |
| limit | 10 | -30 | 30 |

Decisions and resolve time hold everywhere. Kickback misses at every corner by a factor of 3
to 4, offset by a factor of 2.3 to 2.6, and energy at ff_hot (86.0 fJ) and fs_hot (80.5 fJ).
The 200 ps resolve stretch at tt is missed at 239 ps. These misses stand in signoff/pending,
and they are the topology study's starting point. No bisection ended on its bracket's edge.

## Offset referred from each device group

These figures shift only the threshold. `make referral` now refers every mismatch parameter
of the default design (doc/studies/sizing.md).

The threshold referral of keisense/studies/referral.py (`estimate()`, which `make topology`
also uses) puts a 10 mV source in series with the gate of
the BL-side device of one group, which raises that device's threshold magnitude by 10 mV, and
runs the offset bench without mismatch. The nominal offset is 0.04 mV, within the
bisection's resolution of 0.073 mV.

| group | tt, 27 C | ss, -40 C | ff, 125 C |
|---|---|---|---|
| input pair | +9.96 | +9.96 | +9.96 |
| latch NMOS | +21.90 | +19.19 | +23.66 |
| latch PMOS | -4.61 | -2.12 | -9.89 |

The values are mV of input offset for the 10 mV shift, so the referral gains at tt are 1.0,
2.2 and 0.46. The latch NMOS dominates, as the plan's review found (R2), because the input pair
integrates with a gain near 0.5 when its gates sit at VDD.

These gains predict the Monte Carlo. Each group adds sqrt(2) x A_VT / sqrt(W L) times its gain,
with A_VT = 3.9 mV um (nmos) and 2.2 mV um (pmos) from the kit's mismatch library:

| group | W L (um2) | sigma alone (mV) | gain | at the input (mV) |
|---|---|---|---|---|
| input pair | 0.8 | 6.17 | 1.00 | 6.2 |
| latch NMOS | 0.3 | 10.07 | 2.19 | 22.1 |
| latch PMOS | 0.078 | 11.14 | 0.46 | 5.1 |
| root sum square | | | | 23.5 |

The estimate of 23.5 mV matches the 23.6 mV of the 40 samples at tt, 27 C.

With the BL-side input device at half width and no mismatch, the offset is 193.9 mV at tt and
181.2 mV at ss, -40 C (`python -m keisense.studies.referral --design baseline --halved`). The ±300 mV bracket holds it, so a W-halved fault
reads as a large offset and not as a void run (R8).

## Cross-checks of the benches

Each kind of figure was compared once, at tt on the schematic, with a hand calculation or a
second measurement (keisense/verify/sense_amp_estimates.py, tests/test_sense_amp_benches.py
and tests/test_offset_bench.py).

| figure | check | result |
|---|---|---|
| offset sign | 10 mV on the BL input device's gate | +10.0 mV (must be +10, not -10) |
| offset bisection | an ideal comparator of known threshold (tests/cases/sense_standin.spice) | within 0.073 mV at +-10, 0.05 and -123.4 mV; flag set past +-300 mV, clear inside |
| kickback | Q_channel / (100 fF + C_gate), with Cox from the kit's oxide thickness and the model's own Vth of 0.30 V | 98.6 mV estimated, 74.0 mV measured (0.75, within 35 %) |
| energy | C_switched x VDD^2 from the netlist's gate areas and the 5 fF load, plus the input pair's channel charge times VDD | 67.3 fJ estimated, 74.0 fJ measured (1.10, within 30 %) |
| resolve time | the falling latch node at VDD/2, measured in the same run | Q at 90 % comes 139 ps after LN at VDD/2, within the 25 to 250 ps window |

The energy estimate leaves out junction and overlap capacitance and crowbar current, and the
kickback estimate the drain coupling, which is why neither lands closer. Both would show a
wrong load, a swapped edge or a factor of 2.

## Swing

The swing bench (BL high) gives the resolve time against the bitline difference. Every value
is in ps.

| corner | 5 mV | 10 mV | 20 mV | 100 mV |
|---|---|---|---|---|
| tt | 332 | 304 | 277 | 212 |
| ss_hot | 448 | 412 | 375 | 289 |
| ss_cold | 426 | 382 | 337 | 238 |
| ff_hot | 300 | 278 | 256 | 203 |
| ff_cold | 250 | 230 | 210 | 162 |
| sf_hot | 356 | 329 | 302 | 238 |
| sf_cold | 320 | 291 | 262 | 195 |
| fs_hot | 364 | 337 | 309 | 244 |
| fs_cold | 321 | 292 | 263 | 197 |
