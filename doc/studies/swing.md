# Bitline swing against offset

A read is safe when the bitline difference at the rising SAE is larger than the sense
amplifier's offset by enough sigmas for the array's bit count. The column's bitline_margin row
asks for 6 sigmas of the sense amplifier's largest offset sigma, so we size the swing for 6 and
give the others for comparison. The swing then sets how long SAE must wait after the wordline
for a given cell current, and the latch's resolve time at that swing is added to it.

We use the offset of the extracted default layout over 300 samples, not signoff's 40, which
read low (third review, case T7), and we take it from two benches on the same samples:

- the offset rows' bench (benches/sense_amp/offset.sp), which drives the bitlines from ideal
  sources, run by `make mc NETLIST=extracted`;
- benches/sense_amp/floating_offset.sp, which precharges 100 fF bitlines through ideal bench
  switches that open 200 ps before SAE rises, with SAE from the decision bench's driver, so
  that the decision sees the bitlines float and take the kickback as a read does.

Each temperature takes the larger of the two sigmas. keisense/studies/swing.py (`make swing`,
outside CI, tests/test_swing.py) reads both runs and the swing bench's resolve times, and
writes the tables below and the plot.

## Offset on driven and floating bitlines

Samples 1 to 300 at tt, on the extraction of the default layout (cancelling devices 0.775 um).
The driven run is `make mc NETLIST=extracted` (2026-12-23, 2 cores) at -40, 27 and 125 C; the
floating run is `signoff sim signoff/sense_amp.toml floating_offset --corner tt --samples 300
--at temp=125` (2026-12-23, 4 cores), at 125 C only, the temperature of the widest offset in
every run of both benches, for the run's time (about 15 s a sample).

| temperature | driven sigma / mean (mV) | floating sigma / mean (mV) | larger sigma (mV) |
|---|---|---|---|
| -40 C | 11.00 / +2.01 | not run | 11.00 (driven) |
| 27 C | 11.35 / +2.07 | not run | 11.35 (driven) |
| 125 C | 12.38 / +2.49 | 12.07 / +1.96 | 12.38 (driven) |

The same layout with the schematic's cancelling width (0.6 um, the trial y2 of
doc/studies/layout.md) was run at all three temperatures (same commands, 6 cores):

| temperature | driven sigma / mean (mV) | floating sigma / mean (mV) |
|---|---|---|
| -40 C | 11.12 / +5.33 | 10.94 / +4.79 |
| 27 C | 11.63 / +5.26 | 11.14 / +4.74 |
| 125 C | 12.78 / +5.25 | 12.07 / +4.90 |

On the layout the floating bitlines read 2 to 6 % less spread than the driven ones, where a
run on the schematic, recorded in the plan (architecture, section "The sense amplifier"), read
4 to 6 % more (11.09 and 12.18 mV against 10.43 and 11.66 mV at 27 and 125 C, with ideal
switches opened 200 ps before SAE). We read it as the extracted kickback path: the bitlines
now couple to T and X through the wiring as well as through the devices, and what a floating
bitline takes back partly follows the input pair's own mismatch. No run has split the two.
With mismatch off, the floating bench read +4.58 mV at 27 C and the driven one +3.11 mV on
the 0.6 um layout (`signoff sim ... --samples 0` on the same extraction), the same sign and
size as the 300-sample means. The two benches are our own second simulation of each other at
this point, and they agree within 6 % in sigma and 0.6 mV in mean.

## Swing for N sigmas

| sigmas | N sigma (mV) | abs(mean) + N sigma (mV) |
|---|---|---|
| 3 | 37.1 | 39.6 |
| 4 | 49.5 | 52.0 |
| 5 | 61.9 | 64.4 |
| 6 | 74.3 | 76.7 |
| 7 | 86.6 | 89.1 |

All at 125 C. The column's margin row counts N sigma alone; a read also has to overcome the
systematic offset of about +2.5 mV, so we plan with the right-hand column: 76.7 mV at
6 sigmas. With the 0.6 um cancelling devices it was 81.9 mV.

## Resolve time against the difference

The swing bench (benches/sense_amp/swing.sp: BL high, 100 fF floating bitlines, SAE from the
decision bench's driver, 5 fF on each output) prints SAE at VDD/2 to Q at 90 % of VDD. Its
window now runs 2.5 ns past SAE, because at the slow corners the smallest differences resolve
later than 1 ns and the shorter window voided those runs. `signoff sim signoff/sense_amp.toml
swing --corner tt` and `--corner ss_hot` on the extraction of the default layout
(2026-12-23):

| difference (mV) | 5 | 10 | 20 | 50 | 100 |
|---|---|---|---|---|---|
| tt (ps) | 748.6 | 682.0 | 631.4 | 582.9 | 561.0 |
| ss_hot (ps) | 1045.3 | 946.0 | 870.6 | 799.1 | 766.8 |

The time grows as the difference shrinks because the latch starts its regeneration from a
smaller imbalance: from 50 to 5 mV it adds 166 ps at tt and 246 ps at ss_hot. With the 0.6 um
cancelling devices, whose systematic offset of +5 mV ate most of a 5 mV difference, the same
bench read 901.7 and 1245.0 ps at 5 mV. ss_hot is the slowest corner at every difference in
the signoff run of the default (values.csv of `signoff run`, 2026-12-23, which measures the
swing bench's stretch rows at every corner). At 76.7 mV the study reads 571 ps at tt and
782 ps at ss_hot, between the bench's points.

![Swing needed against sigmas, and resolve time against the difference](swing.png)

The plot is written by keisense/studies/swing.py from the runs above.

## SAE timing

A cell current I pulls one bitline of 100 fF down by the swing in C dV / I (for example,
100 fF x 76.7 mV / 20 uA = 384 ps), and the latch then needs its resolve time:

| cell current (uA) | develop (ps) | develop and resolve at tt (ps) | develop and resolve at ss_hot (ps) |
|---|---|---|---|
| 10 | 767 | 1339 | 1549 |
| 20 | 384 | 955 | 1166 |
| 40 | 192 | 763 | 974 |

The column will set its SAE delay from its own cell's read current at the slow corner, and
its margin row divides the differential it measures at SAE by the largest 40-sample sigma of
the sense amplifier's signoff report, which reads lower than the 300-sample sigma used here.
The cell currents above are examples, not the bitcell's, which is not built yet.
