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
| kickback cancelling capacitors | 0.6 / 0.6 um | device_row |
| SAE inverter, X driver | 0.15 / 0.13 um NMOS; 0.15 and 0.3 / 0.13 um PMOS | device_row |
| output inverters | 0.15 / 0.13 um NMOS, 0.4 / 0.13 um PMOS at Q and QB, 0.15 / 0.13 um inside | device_row |

The sizes are those of doc/studies/sizing.md (DoubleTailSizes in
keisense/blocks/sense_amp.py); doc/studies/topology.md says why the double-tail was chosen.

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
From the clean-clone CI run of 5382b79 (`bash .ci/run` under `taskset -c 0,1`, 2026-12-23), which ran `signoff run signoff/sense_amp.toml` on the extracted default layout in 1169 s.

| row | limit | value at each corner or temperature | worst | margin | verdict |
|---|---|---|---|---|---|
| offset_sigma | at most 10 mV | -40 C 8.648, 27 C 9.157, 125 C 8.967 | 9.157 at 27 C | +0.8433 mV | met |
| offset_3sigma | -30 to 30 mV | -40 C 30.66, 27 C 32.01, 125 C 31.93 | 32.01 at 27 C | -2.011 mV | missed |
| decision_errors | at most 0 | tt 0, ss_hot 0, ss_cold 0, ff_hot 0, ff_cold 0, sf_hot 0, sf_cold 0, fs_hot 0, fs_cold 0 | 0 at tt | +0 | met |
| resolve_time | at most 400 ps | tt 583.3, ss_hot 799.5, ss_cold 686.7, ff_hot 523.4, ff_cold 436.5, sf_hot 633.8, sf_cold 548.5, fs_hot 663.7, fs_cold 555.8 | 799.5 at ss_hot | -399.5 ps | missed |
| kickback | at most 20 mV | tt 26.81, ss_hot 24.77, ss_cold 26.7, ff_hot 24.68, ff_cold 26.69, sf_hot 24.93, sf_cold 26.7, fs_hot 25.29, fs_cold 27.29 | 27.29 at fs_cold | -7.286 mV | missed |
| energy | at most 80 fJ | tt 170.1, ss_hot 167.7, ss_cold 163.5, ff_hot 183, ff_cold 171.7, sf_hot 178.9, sf_cold 170.1, fs_hot 173.8, fs_cold 166 | 183 at ff_hot | -103 fJ | missed |
| area | at most 60 um2 | layout 377.8 | 377.8 at layout | -317.8 um2 | missed |
<!-- end of rows -->

The offset rows are at tt over signoff's 40 mismatch samples; the others are the worst sign
at each of the nine corners of signoff/sense_amp.limits.toml. The margin is the distance to
the nearer bound, negative where the row is missed. offset_sigma is met over these 40 samples
and missed over 300 (next section); the 40 samples read low (third review, case T7).

## Offset over 300 samples

`make mc NETLIST=extracted` (keisense/studies/monte_carlo.py, samples 1 to 300 at tt) on the
extraction of the default layout (2026-12-23, 6 cores):

| temperature | sigma (mV) | 95 % interval (mV) | mean (mV) | mean - 3 sigma / + 3 sigma (mV) |
|---|---|---|---|---|
| -40 C | 11.12 | 10.29 to 12.09 | +5.33 | -28.02 / +38.69 |
| 27 C | 11.63 | 10.76 to 12.64 | +5.26 | -29.62 / +40.14 |
| 125 C | 12.78 | 11.83 to 13.89 | +5.25 | -33.09 / +43.59 |

![Offset histogram, 300 samples, extracted default layout](sense_amp_offset.png)

The histogram is written by that run (build/mc/offset_histogram.png) and committed here. The
mean of +5.3 mV is a systematic offset of the wiring: without any extracted capacitance a
copy of the extraction of a mirrored trial read +0.14 mV (doc/studies/layout.md, "What sets
the offset after extraction"). The schematic reads 10.12, 10.43 and 11.66 mV over the same
samples (doc/studies/sizing.md).

## Resolve time against the bitline difference

The swing bench (BL high, 100 fF floating bitlines, SAE from the benches' driver) from SAE at
VDD/2 to Q at 90 % of VDD, on the extracted default layout (`signoff sim
signoff/sense_amp.toml swing --corner tt` and `--corner ss_hot`, 2026-12-23):

| difference (mV) | 5 | 10 | 20 | 50 | 100 |
|---|---|---|---|---|---|
| tt (ps) | 901.7 | 709.1 | 639.5 | 583.3 | 559.9 |
| ss_hot (ps) | 1245.0 | 984.6 | 882.2 | 799.5 | 765.1 |

For 6 offset sigmas and the systematic offset a read needs 81.9 mV at SAE, where the latch
resolves in 568 ps at tt and 778 ps at ss_hot; a 20 uA cell develops it on 100 fF in 410 ps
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

## What stands open

From signoff/pending, with the reasons there: offset_3sigma, resolve_time, kickback, energy
and area are missed after extraction, each after the recorded attempts of
doc/studies/sizing.md and doc/studies/layout.md; the 300-sample offset target (8.5 mV) is
out of reach; the input_w_halved fault cannot be counted while offset_3sigma fails without it
(input_w_halved_decisions catches the same patch); and the project's rule check misreads the
block's two-device rows. At the crossings of the corner list the block decides right and no
figure is worse than at the listed corners (doc/studies/crossings.md). Release 2 is therefore
not cut, and `signoff run signoff/sense_amp.toml --release` has not been run.
