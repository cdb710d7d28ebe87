# sense_amp: datasheet

A clocked double-tail latch sense amplifier for SRAM bitlines precharged to VDD, on the IHP
SG13G2 1.2 V devices, drawn whole from the library's primitives inside one p+ ring. Every
figure below is of the extracted default layout unless it says otherwise, and names the run
that made it. Release 2 is not cut: rows of the sense amplifier stand open in signoff/pending
(the last section).

## What it does

While SAE is low the block precharges: FN and FP, the preamplifier's outputs, are pulled to
VDD, so the coupling pair holds the latch nodes OA and OB low, and Q and QB are low. When SAE
rises, the preamplifier's tail turns on and the input pair discharges FN and FP at rates set
by BL and BLB. The side whose bitline is higher discharges its node faster, releases its half
of the coupling pair first, and the cross-coupled PMOS pair on the latch tail TL (switched by
SAEB, SAE inverted inside the block) regenerates OA and OB, with a cross-coupled NMOS pair, to
full swing. Two inverters on each side buffer OA to Q and OB to QB. So Q rises when BL is
above BLB at the rising SAE, QB when BLB is above BL, and the decision holds while SAE stays
high. Two MOS capacitors, gate on BL and on BLB, source and drain on X (SAEB inverted, so a
delayed SAE), give back to each bitline part of the charge that the input pair's channel
takes from it when SAE rises (kickback cancellation).

| device group | size (W / L, fingers) | primitive |
|---|---|---|
| input pair | 3.6 / 0.13 um, 12 fingers each | abba_pair, with end dummies |
| preamplifier tail | 0.3 / 0.13 um | device_row |
| FN and FP precharge | 0.15 / 0.13 um PMOS | device_row |
| coupling pair | 1.2 / 0.13 um, 4 fingers each | abba_pair |
| latch PMOS pair | 0.6 / 0.15 um, 4 fingers each | cross_pair |
| latch NMOS pair | 0.15 / 0.13 um | cross_pair |
| latch tail | 1.5 / 0.13 um PMOS | device_row |
| kickback cancelling capacitors | 0.775 / 0.6 um | device_row |
| SAE inverter, X driver | 0.15 / 0.13 um NMOS; 0.15 and 0.3 / 0.13 um PMOS | device_row |
| output inverters | 0.15 / 0.13 um NMOS, 0.4 / 0.13 um PMOS at Q and QB, 0.15 / 0.13 um inside | device_row |

The sizes are those of doc/studies/sizing.md (DoubleTailSizes in
keisense/blocks/sense_amp.py), except the cancelling capacitors, widened from 0.6 to 0.775 um
for the extracted layout's kickback (doc/studies/layout.md, "Kickback on the mirrored
layout"); doc/studies/topology.md says why the double-tail was chosen.

## Ports

| port | direction | what |
|---|---|---|
| BL | input | bitline, precharged to VDD (the bitline level of the benches, 1.2 V) |
| BLB | input | the complementary bitline |
| SAE | input | sense enable, active high: precharge while low, decide on the rising edge |
| Q | output | high after SAE rises when BL was above BLB; low while SAE is low |
| QB | output | high after SAE rises when BLB was above BL; low while SAE is low |
| VDD | supply | 1.2 V; the n-well taps |
| VSS | ground | the p+ ring |

Every port is labelled on metal in the top cell (Metal1 for BL, BLB, SAE, VDD and VSS, Metal2
for Q and QB). The benches load each output with 5 fF and drive SAE through an inverter of
2 / 0.13 um PMOS and 1 / 0.13 um NMOS.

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
From `signoff run signoff/sense_amp.toml` on a copy of the project at the default layout with cancel_w 0.775 um (2026-12-23, 2 cores; the spec rows took 435 s).

| row | limit | value at each corner or temperature | worst | margin | verdict |
|---|---|---|---|---|---|
| offset_sigma | at most 10 mV | -40 C 8.756, 27 C 8.745, 125 C 9.073 | 9.073 at 125 C | +0.927 mV | met |
| offset_3sigma | -30 to 30 mV | -40 C 27.02, 27 C 26.98, 125 C 29.27 | 29.27 at 125 C | +0.7283 mV | met |
| decision_errors | at most 0 | tt 0, ss_hot 0, ss_cold 0, ff_hot 0, ff_cold 0, sf_hot 0, sf_cold 0, fs_hot 0, fs_cold 0 | 0 at tt | +0 | met |
| resolve_time | at most 400 ps | tt 582.9, ss_hot 799.1, ss_cold 685.8, ff_hot 523.7, ff_cold 436.3, sf_hot 634.3, sf_cold 548.5, fs_hot 662.9, fs_cold 554.4 | 799.1 at ss_hot | -399.1 ps | missed |
| kickback | at most 20 mV | tt 18.49, ss_hot 16.75, ss_cold 19.1, ff_hot 15.6, ff_cold 19.32, sf_hot 16.57, sf_cold 18.79, fs_hot 16.36, fs_cold 18.8 | 19.32 at ff_cold | +0.68 mV | met |
| energy | at most 80 fJ | tt 173.1, ss_hot 170.4, ss_cold 166.2, ff_hot 186.3, ff_cold 174.8, sf_hot 182, sf_cold 173.1, fs_hot 176.9, fs_cold 169 | 186.3 at ff_hot | -106.3 fJ | missed |
| area | at most 60 um2 | layout 377.8 | 377.8 at layout | -317.8 um2 | missed |
<!-- end of rows -->

The offset rows are at tt over signoff's 40 mismatch samples; the others are the worst sign
at each of the nine corners of signoff/sense_amp.limits.toml. The margin is the distance to
the nearer bound, negative where the row is missed. The offset rows are met over these 40
samples; the 300-sample run of the next section reads wider, since 40 samples read low
(third review, case T7). The same run's fault entries caught all four planted faults
(outputs_shorted, poly_spacing, input_w_halved and input_w_halved_decisions).

The offset bench reads each decision 0.62 ns after SAE, when a decision near the threshold has
not resolved on this layout. Read on settled outputs (benches/sense_amp/offset_settled.sp, the
project's rows offset_sigma_settled and offset_3sigma_settled) the same 40 samples give 8.85,
8.97 and 9.78 mV and mean + 3 sigma of 30.63 mV at 125 C, so offset_3sigma is met here only on
the early read; the settled row stands in signoff/pending (doc/studies/layout.md, "The offset
bench's read time").

## Offset over 300 samples

`make mc NETLIST=extracted` (keisense/studies/monte_carlo.py, samples 1 to 300 at tt) on the
extraction of the default layout (2026-12-23, 2 cores):

| temperature | sigma (mV) | 95 % interval (mV) | mean (mV) | mean - 3 sigma / + 3 sigma (mV) |
|---|---|---|---|---|
| -40 C | 11.00 | 10.18 to 11.96 | +2.01 | -30.99 / +35.01 |
| 27 C | 11.35 | 10.51 to 12.34 | +2.07 | -31.99 / +36.13 |
| 125 C | 12.38 | 11.46 to 13.45 | +2.49 | -34.64 / +39.62 |

![Offset histogram, 300 samples, extracted default layout](sense_amp_offset.png)

The histogram is written by that run (build/mc/offset_histogram.png) and committed here. Over
300 samples the offset misses offset_sigma at 125 C and offset_3sigma at every temperature,
which signoff's 40 samples meet, and the project's 8.5 mV target (signoff/pending). The
schematic reads 10.12, 10.43 and 11.66 mV over the same samples (doc/studies/sizing.md). The
mean of about +2 mV is a systematic offset of the wiring: without any extracted capacitance a
copy of the extraction of a mirrored trial read +0.14 mV (doc/studies/layout.md, "What sets
the offset after extraction").

## Resolve time against the bitline difference

The swing bench (BL high, 100 fF floating bitlines, SAE from the benches' driver) from SAE at
VDD/2 to Q at 90 % of VDD, on the extracted default layout (`signoff sim
signoff/sense_amp.toml swing --corner tt` and `--corner ss_hot`, 2026-12-23):

| difference (mV) | 5 | 10 | 20 | 50 | 100 |
|---|---|---|---|---|---|
| tt (ps) | 748.6 | 682.0 | 631.4 | 582.9 | 561.0 |
| ss_hot (ps) | 1045.3 | 946.0 | 870.6 | 799.1 | 766.8 |

For 6 offset sigmas and the systematic offset a read needs 76.7 mV at SAE, where the latch
resolves in 571 ps at tt and 782 ps at ss_hot; a 20 uA cell develops it on 100 fF in 384 ps
(doc/studies/swing.md, with the floating-bitline offset and the SAE timing for other cell
currents).

## Layout and area

![The default layout](studies/layout.png)

32.155 x 11.75 um, 377.82 um2 with the ring, on the mirrored plan: the four matched pairs on
one line, each pair's A side above it and B side below, the other rows mirrored about it, the
PMOS rows at the right in one n-well with n+ tap strips along its top and bottom. FN and FP,
OA and OB, BL and BLB, LN and LP and Q and QB are routed as mirror images, and SAE and SAEB
mirror-symmetric about the line (doc/studies/layout.md). The picture is drawn from the built
GDS by `make picture` (keisense/views/picture.py).

## The dense plan at offset-first sizes

`make views LAYOUT=dense` draws the block in dense rows about one spine at sizes chosen for
offset first (`DENSE` in keisense/blocks/sense_amp.py: the input pair 7.2 / 0.13 um, the
coupling pair 3.6 um, the latch PMOS 1.8 um, a faster latch), with an equaliser, a
0.15 / 0.13 um PMOS from FN to FP that SAE low turns on. It is 293.36 um2. It is not the
default, because its one signoff run missed kickback (below). doc/studies/layout.md, "Offset-first
sizes on the dense plan", has the attempts that chose it.

`make mc NETLIST=extracted` on its extraction (samples 1 to 300 at tt, 2026-12-23, 2 cores):

| temperature | sigma (mV) | 95 % interval (mV) | mean (mV) | mean - 3 sigma / + 3 sigma (mV) |
|---|---|---|---|---|
| -40 C | 6.07 | 5.62 to 6.60 | +1.87 | -16.36 / +20.09 |
| 27 C | 6.34 | 5.87 to 6.89 | +1.88 | -17.13 / +20.89 |
| 125 C | 7.92 | 7.33 to 8.61 | +2.13 | -21.62 / +25.89 |

It meets the project's 8.5 mV target and +-30 mV at every temperature.

`make history LAYOUT=dense` (keisense/studies/history.py, 2026-12-23) gives the offset of a
decision made one 1 ns precharge after a 200 mV decision of each sign, on the extraction and on
a copy of it without the equaliser. A negative shift leans the block towards repeating its
last decision.

| corner | with the equaliser: after BL high / after BLB high (mV) | shift (mV) | without it (mV) | shift (mV) |
|---|---|---|---|---|
| tt | +2.161 / +2.234 | -0.073 | -1.135 / +5.530 | -6.665 |
| ss_hot | -0.549 / +6.189 | -6.738 | -7.214 / +12.634 | -19.849 |
| ss_cold | +1.575 / +2.527 | -0.952 | -8.826 / +12.854 | -21.680 |

At tt a transient 1 mV either side of each threshold decides each way after either sign
(benches/sense_amp/history_check.sp). The equaliser costs 2.2 fJ a cycle at ff_hot, the
energy split's total with it less the total without it.

Its one `signoff run signoff/sense_amp.toml` as the default (a copy of the project, the faults
rewritten for it, 2026-12-23): drc, lvs, pex, lef and rebuilt pass and the four faults are
caught.

| row | limit | value at each corner or temperature | worst | margin | verdict |
|---|---|---|---|---|---|
| offset_sigma | at most 10 mV | -40 C 5.874, 27 C 6.207, 125 C 8.008 | 8.008 at 125 C | +1.992 mV | met |
| offset_3sigma | -30 to 30 mV | -40 C 19.61, 27 C 20.68, 125 C 26.72 | 26.72 at 125 C | +3.283 mV | met |
| decision_errors | at most 0 | tt 0, ss_hot 0, ss_cold 0, ff_hot 0, ff_cold 0, sf_hot 0, sf_cold 0, fs_hot 0, fs_cold 0 | 0 at tt | +0 | met |
| resolve_time | at most 400 ps | tt 571.8, ss_hot 773.1, ss_cold 664.2, ff_hot 526.5, ff_cold 426.5, sf_hot 624.5, sf_cold 534, fs_hot 657.6, fs_cold 540 | 773.1 at ss_hot | -373.1 ps | missed |
| kickback | at most 20 mV | tt 23.78, ss_hot 27.84, ss_cold 24.35, ff_hot 27.84, ff_cold 31.99, sf_hot 19.01, sf_cold 23.05, fs_hot 23.27, fs_cold 27.52 | 31.99 at ff_cold | -11.99 mV | missed |
| energy | at most 80 fJ | tt 250.7, ss_hot 236.9, ss_cold 232.6, ff_hot 280.4, ff_cold 253.9, sf_hot 269.2, sf_cold 249.8, fs_hot 254, fs_cold 241.7 | 280.4 at ff_hot | -200.4 fJ | missed |
| area | at most 60 um2 | layout 293.4 | 293.4 at layout | -233.4 um2 | missed |

Kickback misses by 12 mV, and over 40 mismatch samples at ff_cold (`make kickback`) it reads
21.19 to 35.26 mV, every sample over 20 mV, against 16.34 to 22.27 mV and 9 samples over on the
default.

## What stands open

From signoff/pending, with the reasons there: resolve_time, energy and area are missed after
extraction, each after the recorded attempts of doc/studies/sizing.md and
doc/studies/layout.md; the 300-sample offset target (8.5 mV) is out of reach; the project's
router can leave a Metal2 space under M2.b on other plans (a listed miss); and signoff's
extraction gives some devices their net's Metal1 area as source area (a tool row). The dense
plan at offset-first sizes meets the 300-sample target but misses kickback, so it is not the
default, and the default has no equaliser; kickback over 40 mismatch samples is missed on both.
The dense plans' routing layers, their folding and their wiring stand open
(doc/studies/layout.md, "The dense style"). At the crossings of the corner list the block
decides right and no figure is worse than at the listed corners (doc/studies/crossings.md).
Rows that are not out of reach by recorded attempts stand open, so Release 2 is not cut and
`signoff run signoff/sense_amp.toml --release` has not been run.
