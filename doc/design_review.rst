Design review
=============

The plan was reviewed once before any design work. Three reviewers who had no part in it each
looked for one kind of failure: normal operation, limits and mode changes, and the budgets.
They worked cases by hand and with changed copies of the feasibility decks (schematic only),
and reported only faults they could show. A second review of the plan later added three cases
(S1 to S3), found by reading alone. The plan was changed for every finding and no limit was
eased.

The table keeps each finding with the test or run that covers it. A row whose test belongs to
a later part names that part and stays open, and the pending list carries it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - finding and failing case
     - severity
     - change to the design
     - covered by
   * - R1
     - An ABBA pair with one finger a letter gives device A both end drains and both dummies.
       In the StrongARM that imbalance alone made 22 to 33 mV of systematic offset at tt,
       ss_hot and ff_cold, so offset_3sigma fails on a clean design and the W-halved fault
       cannot turn a pass into a fail.
     - serious
     - Each letter is a source-drain-source pair (A A B B B B A A, nf a multiple of 4) with
       sources at both ends and shorted dummies. The rule check compares drain area,
       perimeter and gate-edge count of the two halves. The reference pair has four fingers
       a side.
     - Done. ``abba_pair`` draws A A B B B B A A with sources at both ends and shorted
       dummies (tests/test_matched.py). In the extracted reference pair every drain finger
       has ad = 0.095 um2 and pd = 0.88 um, and the systematic offset is under 1e-5 mV at
       tt, ss_hot and ff_cold (``signoff run signoff/primitives.toml``, 2026-12-22). The
       rule check (``make check-rules``) compares drain area, perimeter and gate edges of
       the two halves; tests/test_rules.py draws the refused one-finger A B B A and gets
       0.38 against 0.19 um2 and 4 against 2 gate edges, in both orders. The extracted sense
       amplifier on the mirrored layout, its pairs' nets routed as mirror images and its
       cancelling devices at 0.775 um, meets offset_3sigma over signoff's 40 samples
       (-25.17 / +29.27 mV at 125 C, doc/studies/layout.md), and input_w_halved is caught
       there.
   * - R2
     - The offset budget left out the latch NMOS. A 10 mV shift of it referred as 21 mV at
       the input, because the input pair integrates with a gain near 0.5 at VDD. Monte Carlo
       runs gave 15 to 33 mV from that pair against 5 to 8 mV from the input pair.
     - serious
     - The budget carries every device group times its measured referral gain. The study
       raises the integration gain and sizes the latch NMOS, with per-group runs at tt and a
       cold corner. A lower bitline level is one lever (5.5 mV instead of 21.2 mV at 0.8 V).
     - Partly. ``make referral`` measures the referral gains of the baseline (1.0, 2.19 and
       0.46 at tt), whose root sum square matches its Monte Carlo (doc/studies/baseline.md).
       ``make topology`` gives every design's gains at tt (-40, 27, 125 C) and ss, -40 C;
       in the chosen double-tail the latch pairs refer with 0.01 to 0.38, and offset_sigma
       and offset_3sigma hold on the schematic (sigma 8.0 to 9.0 mV,
       doc/studies/topology.md). Still open: both rows after extraction.
   * - R3
     - The isolated candidate misses 400 ps. Measured to Q as the row defines it, it took
       329 to 392 ps at tt and 418 to 500 ps at ss_cold, a corner the study had left out.
     - serious
     - Every candidate runs at all nine locked corners and is ranked by its worst.
     - Partly. ``make topology`` runs every design of the generator at all nine corners and
       ranks by the worst (doc/studies/topology.md). The chosen double-tail resolves in
       328 ps at worst (ss_hot) on the schematic. Still open: resolve_time after extraction.
   * - R4
     - On the SAE falling edge the isolation switches closed while the gates sat at 0.51 to
       0.56 V, and the bitlines fell 38 to 41 mV, twice the kickback limit. A restore device
       left on through precharge also leaked the bitline difference away.
     - serious
     - A restore pulse from the SAE falling edge ends before the switches close. The
       switches run on the OR of SAE and a signal delayed past the pulse, and a bench checks
       the order of the edges.
     - Partly. benches/sense_amp/edge.sp checks the isolated candidate at every corner
       (switches closed 87 to 161 ps and bitlines within 1 mV 200 ps after SAE falls,
       tests/test_edge_bench.py). The chosen double-tail has no isolation switches; its
       kickback row, whose window runs to 200 ps after SAE falls, holds at 14.6 mV on the
       schematic. Still open: kickback after extraction.
   * - R5
     - Eight rows make about 5 fF of bitline. A sense amplifier that meets 20 mV at 100 fF
       kicks a 5 fF line by about 0.3 V, and 6 sigma develops in about 10 ps, so the margin
       row says nothing.
     - serious
     - Every column bench loads each bitline to 100 fF with lumped bench capacitors and
       times SAE against that load.
     - Open. Column pattern and read benches.
   * - R6
     - Snapping a finger to the 5 nm grid made the GDS width differ from the SPICE width by
       1.5 % (w 0.65, nf 4), past the LVS tolerance, and 0.165 um fingers cannot be drawn by
       the kit's PCells.
     - serious
     - The device record rounds the finger first and writes w = nf times the finger to both
       views. A finger under 0.3 um must be a multiple of 10 nm, and any other is refused.
     - tests/test_views.py (an off-grid width read back from the drawn gates and from the
       SPICE), tests/test_parameters.py (w 0.652 in four fingers and w 0.33 in two are
       refused), LVS of the primitive grid in ``signoff run signoff/primitives.toml``, and
       ``make pcell-compare`` (keisense/verify/pcell.py, tests/test_pcell.py), which draws
       every device of the grid with the kit's SG13_dev PCells, extracts both drawings with
       the kit's KLayout LVS deck and finds all 53 devices of the 22 cells equal in W, L and
       nf (run of 2026-12-22).
   * - R7
     - Sixteen cycles cannot hold 64 accesses, and reading each bit right after its write
       misses the disturb of a half-selected neighbour by a later write.
     - minor
     - All writes of a pattern come before all reads, checkerboard and then inverse, 64
       cycles.
     - Open. Column pattern bench. See also S3.
   * - R8
     - The W-halved fault moves the offset to about 179 mV, out of a bracket sized for
       10 mV, and a bisection that leaves its bracket voids the run, which is no catch.
     - minor
     - The bisection spans plus and minus 300 mV, and a flag figure fails its row at the
       bracket's edge.
     - Done on the schematic. With one input device at half width the offset is 193.9 mV
       for the baseline and -21.1 mV for the double-tail at tt, inside the bracket
       (``make referral``, doc/studies/topology.md); tests/test_offset_bench.py checks the
       flag just inside and just past 300 mV; the input_w_halved fault is caught by
       offset_3sigma at -52.7 mV.
   * - R9
     - Energy is over budget before wiring. The direct circuit with a two-inverter SAE
       buffer, output inverters on 5 fF and the bench's SAE inverter took 84 fJ at tt and
       91 fJ at ff_hot.
     - serious
     - Each part of the block gets an energy budget at ff_hot with a wiring allowance, and
       the SAE buffer is a study result.
     - Partly. ``make topology`` splits every design's energy by part at ff_hot
       (keisense/studies/energy_split.py). The chosen double-tail takes 79.4 fJ on the
       schematic, with no room left for wiring, which the layout must keep small. Still
       open: energy after extraction.
   * - R10
     - The rings and their clearances leave about 29 um2 of a 60 um2 square for devices and
       wiring, and the feasibility devices alone take about 31 um2.
     - serious
     - One p+ ring around the block with an n-well tap strip, each input device stacked with
       its latch NMOS on the shared drain, and the floorplan drawn in the study.
     - Partly. keisense/blocks/floorplan.py packs each design's primitives inside one p+
       ring with an n-well tap strip: 150, 185 and 234 um2 for the baseline, isolated and
       double-tail designs, far over 60 um2 with the primitives as drawn. The layouts of
       doc/studies/layout.md draw the double-tail in shared-diffusion rows inside one ring
       with n-well tap strips: 377.82 um2 for the mirrored default, 241.26 um2 for the
       spaced shelf plan and 219.39 um2 at the least. Still open: the area row.
   * - R11
     - The offset Monte Carlo fills the CI stage: 120 runs, again for the W-halved fault, of
       14 full 2 ns decisions each, take about 18 minutes on 2 cores.
     - serious
     - Decisions start from precharged initial conditions with 0.6 ns windows, 13 decisions
       reach 0.1 mV, and the stage budget comes from a timed run with every fault on 2 cores.
     - Partly. With the double-tail's offset, decision and swing benches and the
       input_w_halved fault, ``signoff run signoff/sense_amp.toml`` took 412 s (225 s of
       rows, 186 s of the fault) in a clean-clone CI run under ``taskset -c 0,1``
       (2026-12-22), within the stage's 20 minutes, and the whole CI run 8 min 54 s with
       66 s of pytest. That run judged the schematic. On the spaced layout, with its
       extraction and the four faults, the stage took 1123 s (723 s of faults) and the whole
       CI run 21 min 3 s with 72 s of pytest, in a clean-clone run under ``taskset -c 0,1``
       (2026-12-23). On the mirrored default the stage took 1184 s (734 s of faults) and the
       whole CI run 22 min 16 s with 81 s of pytest (clean clone of 6da7170, ``taskset -c
       0,1``, 2026-12-23).
   * - N1
     - A locked lock folder without a pending file was said to force an empty pending list.
     - not a fault
     - None needed. signoff compares the pending list only where one is locked, and ignores
       rows of a configuration that does not exist yet, which CI still prints.
     - The CI runs of the primitive grid, which printed the unbuilt blocks' rows and passed.
   * - S1
     - A bitline precharged to VDD - Vth by an NMOS keeps charging while the chip idles in
       precharge, because the device never fully cuts off. With 1 um / 0.13 um and 100 fF it
       rose from 0.69 V at 1 ns to 0.99 V after 1 us at tt and 125 C, and to 1.04 V at ff
       (doc/studies/precharge_idle.sh). The latch NMOS refers several times more strongly
       at 1.0 V than at 0.8 V, so the first read after idle has a larger offset than a bench
       with ideal 0.8 V sources sees.
     - serious
     - The offset, decision and column benches run at the lowest and the highest bitline
       level that the real precharge circuit reaches at each corner, long idle included, or
       the level is held by a circuit with a defined DC level.
     - Partly. Every sense amplifier design of the study keeps the bitlines at VDD from a
       PMOS precharge, which holds a DC level, and the benches precharge to VDD
       (doc/studies/topology.md). Still open: the column must precharge the same way or run
       its benches at both ends of its level.
   * - S2
     - If the isolation switches close only after the kickback window (200 ps after SAE
       falls), gates restored to 1.2 V and reconnected to 0.8 V bitlines lift them by about
       0.4 x 5.7 / 105.7 = 22 mV, which the row never sees. An NMOS precharge cannot pull the
       lines back down, so repeated reads pump them up. This follows from the plan's own
       figures and was not simulated, as the isolated circuit does not exist yet.
     - serious
     - The gates are restored to the bitline precharge level, not to VDD. The edge-order
       bench fails unless the switches have closed and the floating bitlines have settled
       within 200 ps of SAE falling, at every corner.
     - Done for the isolated candidate, which needs no restore: its gates come back below
       the bitline level (gate_above_mv of -24 mV at ss_hot), and benches/sense_amp/edge.sp
       finds the switches closed and the bitlines settled within 200 ps at every corner
       (tests/test_edge_bench.py). The isolated double-tail, the default since 2026-12-24,
       misses it: its switches close 288 to 521 ps after SAE falls (signoff/pending).
   * - S3
     - The pattern test writes each row in address order in both passes, so a control fault
       that also writes column 1 whenever column 0 is written is repaired by the next write
       every time, and pattern_errors stays 0. A half-selected cell of column 1 flipped by a
       column 0 write hides in the same way. This holds by reasoning alone.
     - serious
     - The inverse pass runs in reverse address order, so that each column is once the
       neighbour written earlier. The test keeps 64 cycles and the row's definition.
     - Open. Column pattern bench.

Third review
------------

After the topology study chose the double-tail, a 300-sample run of its offset bench missed
both offset rows, and the plan gained the sections on the chosen circuit's offset over many
samples and on the layout. One reviewer read them against the drafted work, with small
ngspice and numpy runs, and a probe at the same time added P1. The figures in the last column
come from the runs named in doc/studies/sizing.md.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - finding and failing case
     - severity
     - change to the design
     - covered by
   * - T1
     - The input_w_halved patch changes the device record after the ABBA pair is drawn, so the
       GDS is unchanged and only the SPICE halves. Once the layout exists the extracted
       netlist keeps the full pair and the offset does not move.
     - serious
     - The patch halves the drawn fingers of input device A, so both views and the extraction
       change and LVS passes. Its catch is measured again on the extracted netlist.
     - Done. tests/faults/input_w_halved.patch keeps 6 of the 12 fingers of the input
       pair's BL device in both views; LVS of the patched copy passes and mean + 3 sigma
       rises from 72.76 to 126.03 mV on the extracted first layout (doc/studies/layout.md).
       On the default, which meets offset_3sigma, the fault reads +106.89 mV against
       +29.27 mV without it, and signoff counts the catch (``signoff run
       signoff/sense_amp.toml`` on a copy, 2026-12-23); input_w_halved_decisions catches
       the same patch through decision_errors.
   * - T2
     - A longer, narrower input pair buys no offset, because the current terms of the kit's
       mismatch (factuo, dw, dl) refer through the pair's gm/I and not through its area alone.
     - serious
     - The L lever is dropped, the referral covers every mismatch parameter at the real
       operating point, and energy is found first in the parts that do not set the offset.
     - ``make referral`` refers delvto, factuo, dw and dl of all 34 transistors at tt, and
       its totals (10.12, 10.39 and 11.54 mV at -40, 27 and 125 C) lie within 1 % of the
       300-sample sigmas. The input pair's dl share is 3.4 mV and its factuo share 0.9 mV.
       The attempt with the input pair at l 0.18 um gave 11.07 mV against 10.89 mV on the
       same 100 samples. The energy split at ff_hot with a budget for each part is in
       doc/studies/sizing.md.
   * - T3
     - Sizing to 9 mV over 300 samples leaves the 40-sample rows to luck. At a true sigma of
       9 mV a fresh set of 40 misses offset_sigma 15 % and offset_3sigma 26 % of the time.
     - serious
     - The design target is a 300-sample sigma of at most 8.5 mV at every temperature of the
       rows. The limit stays 10 mV.
     - ``make mc`` (keisense/studies/monte_carlo.py, tests/test_monte_carlo.py) prints each
       sigma with its 95 % interval against the target. Open: the double-tail gives 10.12,
       10.43 and 11.66 mV, and the three attempts of doc/studies/sizing.md did not reach the
       target within the energy row. signoff/pending carries the miss.
   * - T4
     - The input pair as drawn does not fit the area row: 31.3 um2 at nf 12 against about
       29 um2 inside the ring for every device.
     - serious
     - The finger count is chosen for area and offset together, and the floorplan of the
       drawn primitives must be under 60 um2 before the layout starts.
     - ``make floorplan`` draws the block in shared-diffusion rows (keisense/blocks/
       sense_amp_plan.py, tests/test_floorplan.py): 216.7 um2 at input nf 12, 199.9 at nf 8
       and 190.7 at nf 4, and the rows alone take 110 um2. Open: the area row.
   * - T5
     - The Makefile's sorted wildcard runs column before sense_amp, so the column's margin
       row would read a missing or stale sense amplifier report.
     - serious
     - Configurations run in a fixed order (primitives, sense_amp, column), and make mc
       writes under its own folder.
     - The Makefile lists the order and stops on a configuration missing from it; make mc
       writes build/mc. The column's CI run will show the margin row reading the report of
       the same run.
   * - T6
     - A per-finger result of 11.03 mV against 11.66 mV compared two independent 300-sample
       draws, whose difference has a standard error of about 0.66 mV.
     - minor
     - The netlist form is chosen by a comparison on 1000 samples against an extracted
       primitive.
     - ``make netlist-form`` (keisense/studies/netlist_form.py, tests/test_netlist_form.py)
       compares both forms with the extracted pair over samples 1 to 1000. Both forms lie
       within one standard error of the extraction on both pairs, so the ng form stays.
       The finger form, which lists the instances that Magic extracts, is written by
       keisense/cell.py and passes LVS on the grid.
   * - T7
     - The margin row divides by the 40-sample sigma (8.96 mV at 125 C) while 300 samples
       give 11.66 mV, so a reported margin of 6 is 4.6 of the larger sigma.
     - minor
     - The column's SAE timing and the swing study are set against the 300-sample sigma.
       The locked row is printed unchanged.
     - Partly. The swing study (doc/studies/swing.md, keisense/studies/swing.py) sets the
       swing against the larger 300-sample sigma of the extracted default layout, 12.38 mV
       at 125 C against 9.07 mV over signoff's 40 samples: 76.7 mV for 6 sigmas with the
       systematic offset. Still open: the column read bench.
   * - P1
     - The offset rows drive the bitlines from sources, but a read fires on floating lines.
       On floating 100 fF lines the same 300 samples gave 11.09 and 12.18 mV at tt, 27 and
       125 C, against 10.43 and 11.66 mV driven.
     - serious
     - The swing study and the column's SAE timing use the floating-line offset, and the
       rows keep their definition.
     - Partly. benches/sense_amp/floating_offset.sp runs the same 300 samples on floating
       100 fF lines; on the extracted default layout it reads 12.07 mV at 125 C against
       12.38 mV driven, and on the layout with 0.6 um cancelling devices 10.94, 11.14 and
       12.07 mV at -40, 27 and 125 C against 11.12, 11.63 and 12.78 mV, so the swing study
       takes the driven sigma (doc/studies/swing.md). Still open: the column read bench.

Fourth review
-------------

The plan gained a dense layout style, an equaliser with a history bench, and offset-first sizes
to be chosen on 300-sample runs of the extraction. One reviewer read the plan with the
requirements alone, with no simulation. The figures in the last column come from the runs
named in doc/studies/layout.md.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - finding and failing case
     - severity
     - change to the design
     - covered by
   * - U1
     - Any change of the instance list deals signoff's 40 samples again. At a true sigma of
       12 mV a fresh set passes offset_sigma about 7.5 % of the time, so a dense layout or an
       equaliser on today's sizes fails a row once met with about 95 % probability.
     - serious
     - The dense layout is measured beside the default and becomes the default only with
       sizes that buy offset first, chosen on 300-sample runs of the extraction and judged
       once by signoff.
     - Done. The dense plan at offset-first sizes read 6.07, 6.34 and 7.92 mV over 300
       samples but kicked 31.99 mV. With isolated inputs it reads 7.39, 7.32 and 7.60 mV and
       kicks 6.82 mV, and is the default since its one signoff run of 2026-12-24
       (doc/studies/layout.md, "Isolated inputs").
   * - U2
     - The column margin divided by the driven 40-sample sigma, while a read fires on
       floating lines, so a column with 55 mV at SAE printed 6.06 sigma and has 4.4.
     - serious
     - The margin report also divides by signoff's sigma times 1.23 times the floating-to-
       driven ratio, and SAE is timed so that this margin is at least 6 too.
     - Open. Column margin report.
   * - U3
     - The planted mux fault drove both columns on every write, so it failed the natural-order
       pass too and never tested the reverse order.
     - serious
     - The fault is one-directional, and a test checks that every column is written once
       before and once after its neighbour.
     - Open. Column fault entry and address-order test.
   * - U4
     - An ABBA pair of 2 fingers a side in one row gives FN both end drains and both dummy
       overlaps, about 2.3 fF more than FP.
     - minor
     - 4 fingers a side in one row, or 2 a side as a two-row cross-quad.
     - Done. ``dense_abba`` refuses nf = 2 and names ``cross_quad``, which the grid holds and
       the rule check reads as two matched rows (tests/test_dense.py). The rule check reports
       a dense pair with a drain region moved out beside a dummy. On the extraction of dense
       FN and FP carry 6.35 and 6.32 fF, and on dense_folded 5.88 and 6.05 fF.
   * - U5
     - The wiring energy rate was taken as 1.4 fJ a femtofarad, but the first style paid 1.73.
     - minor
     - 1.73 fJ a femtofarad until the dense layout has its own energy split.
     - Done. keisense/studies/extracted_split.py splits the energy at ff_hot by part with the
       dense extraction's 58.18 fF on its nets: signoff's 189.7 fJ on that extraction is
       1.89 fJ a femtofarad over the plan's 79.8 fJ schematic, and the copy with the wiring
       lumped to VSS gives 1.66.
   * - U6
     - With X on Metal1 the extraction's false source area on the cancelling devices grows
       with X's Metal1.
     - minor
     - X is routed for its real capacitance, the tool row stands, and the parasitics study's
       corrected copy gives the true figure for the dense layout too.
     - Done. ``python -m keisense.studies.parasitics`` on the dense extraction gives the
       cancelling devices on X 1.9954 um2 of source area, corrected to 0.2635 um2 in its copy,
       and the figures of doc/studies/layout.md.
   * - U7
     - The equaliser costs about 0.8 fJ a cycle, and a rule that keeps it unless it breaks a
       row can never reject it on energy.
     - minor
     - The equaliser stays because the specification asks for it, with a line of its own in
       the energy split and the history bench's figure with and without it.
     - Partly. The dense plan draws the equaliser, the energy split prices it at 2.2 fJ
       (the total without it), and the history study gives its shift with and without it
       at tt, ss_hot and ss_cold (doc/studies/layout.md). The isolated default draws it too,
       but its gates carry the last decision into the next (signoff/pending).
   * - P2
     - Kickback is judged on nominal runs only. Over 40 mismatch samples at ff_cold the
       extracted default kicks 16.3 to 22.3 mV, 9 of 40 samples over 20 mV, while the
       nominal row reads 19.32 mV.
     - serious
     - Kickback is judged over 40 samples at the worst corner as a row of the project's own.
     - Done. ``make kickback`` (keisense/studies/kickback_spread.py, seed 7) reads 5.20 to
       6.09 mV on the isolated default, none of 40 over (2026-12-24), against 16.34 to
       22.27 mV on the mirrored plan and 21.19 to 35.26 mV on the dense plan with cancelling
       devices.

Findings after the fourth review
--------------------------------

These were found in the project's own runs after the fourth review. The figures in the last
column come from the runs named in doc/studies/layout.md.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - finding and failing case
     - severity
     - change to the design
     - covered by
   * - F1
     - Over 300 extracted samples the default's offset sigma is 11.00 to 12.38 mV.
     - serious
     - Isolated inputs at offset-first sizes.
     - Done. 7.32 to 7.60 mV (``make mc``).
   * - F2
     - The decision bench's switches added 6 to 7 fF to each bitline, hiding 20.65 mV of
       kickback.
     - minor
     - Ideal bench switches.
     - Done. 6.82 mV on the isolated default.
   * - F3
     - The datasheet called the offset and kickback rows met and the outputs low while SAE
       is low, and gave no shortest precharge.
     - minor
     - New words, a shortest precharge.
     - Done. doc/sense_amp.md.
   * - F4
     - The datasheet let a 1 ns precharge serve at tt and ss_cold; it shifts the next decision
       there too (-55.74 and -72.22 mV).
     - minor
     - New words.
     - Done. doc/sense_amp.md.
