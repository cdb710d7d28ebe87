# keisense

keisense draws layout primitives for the IHP SG13G2 1.2 V transistors (sg13_lv_nmos and
sg13_lv_pmos) with gdstk, and the SRAM sense-amplifier blocks we build from them. Every
primitive is a Python function that returns a cell, and each cell writes its GDS and its SPICE
subcircuit from the same device records, so the two views agree on every size.

## Set-up

```
make          # builds every layout and netlist into build/
make test     # pytest, then signoff on every configuration, then prints signoff/pending
```

`make` creates build/venv and installs the Python dependencies there. The project also needs
what the chip machines carry: the ihp-sg13g2 kit under `PDK_ROOT`, KLayout, Magic, netgen,
ngspice, xschem and Icarus Verilog (iverilog and vvp) for the views' checks, and `signoff`,
the sign-off command. `signoff run signoff/NAME.toml` runs the kit's
DRC deck, LVS with Magic and netgen, parasitic extraction and our benches for one
configuration. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in signoff/pending, which CI prints whole.

| Python package | why |
|---|---|
| gdstk | draws and writes the GDS |
| numpy | gdstk's geometry arrays |
| klayout | the comparison against the kit's PCells |
| pytest | the tests |
| matplotlib | the offset histogram of `make mc` |

## Cells

| function | module |
|---|---|
| `mos_array(kind, w, l, nf, m)` | keisense/primitives/mos_array.py |
| `abba_pair(kind, w, l, nf)`, `cross_pair(kind, w, l, nf)`, `ratioed_mirror(kind, w, l, ratio)` | keisense/primitives/matched.py |
| `device_row(kind, l, devices, dummies)`: devices side by side on one diffusion, neighbours sharing a region | keisense/primitives/device_row.py |
| `dense_row(kind, l, devices, rail)`: a dense row, gate contacts on one side, one finger width per device | keisense/primitives/dense_row.py, drawn by keisense/primitives/dense_fingers.py |
| `dense_abba(kind, w, l, nf)`, `cross_quad(kind, w, l)`, `dense_cross(kind, w, l, nf)`: matched pairs in dense rows | keisense/primitives/dense_pairs.py |
| `mos_across(kind, w, l)`: one finger across the line y = 0, its regions mirror images about it, as a switch between mirrored nets | keisense/primitives/mos_across.py |
| `tap_ring(width, height)`, `nwell_ring(width, height)` | keisense/primitives/rings.py |
| `via_stack(bottom, top, width, height)` | keisense/primitives/via_stack.py |
| `ringed_mos(kind, w, l, nf, m, stack)`, `ringed(primitive, kind)` and the primitive grid | keisense/grid.py |
| `sense_amp(sizes)`: the double-tail latch at the sizing study's sizes, or the StrongARM baseline and the isolated StrongARM of the topology study, as schematics | keisense/blocks/sense_amp.py |
| `sense_amp_layout(sizes, layout)`: the double-tail's layout in one ring, by one of the plans of `LAYOUTS` | keisense/blocks/sense_amp_layout.py |
| `mirrored_layout(sizes)` and `mirrored_block(sizes)`: the dense mirrored plan, its pairs on a spine as mirror images, the equaliser across it and every other device in dense rows, and its schematic from the same primitives; at `DENSE_ISOLATED` the default, the double-tail with isolated inputs (`LAYOUT=isolated`), and at `DENSE` the offset-first sizes with cancelling devices (`LAYOUT=dense`) | keisense/blocks/sense_amp_dense_mirrored.py |
| `dense_layout(sizes, width)` and `dense_block(sizes)`: the folded dense plan (`LAYOUT=dense_folded`), dense primitives folded to a width and stacked back to back (keisense/blocks/dense_stack.py) | keisense/blocks/sense_amp_dense.py |
| `floorplan(block)`, an unrouted floorplan of the primitives as drawn, inside one ring | keisense/blocks/floorplan.py |
| `design_floorplan(sizes)`, the double-tail in shared-diffusion rows inside one ring | keisense/blocks/sense_amp_plan.py |

`w` is the total width over all `nf` fingers, as in the kit's models, and `m` places that many
copies side by side. The finger width is rounded to the 5 nm grid before either view is
written, and a finger under 0.3 um must be a multiple of 10 nm. `kind` is `nmos` or `pmos`.

doc/primitives.md is the datasheet: parameters, ranges, ports, the area of each grid cell and
the figures of the specification's rows.

`python -m keisense sense_amp --out build` writes the schematic build/spice/sense_amp.spice,
the layout build/gds/sense_amp.gds (keisense/blocks/sense_amp_dense_mirrored.py), the bench
parameters in build/spice/sense_amp_params.inc, and the views a chip team takes: a LEF
abstract build/lef/sense_amp.lef (keisense/views/lef.py), an xschem symbol
build/xschem/sense_amp.sym (keisense/views/symbol.py) and a behavioural Verilog model
build/verilog/sense_amp.v (keisense/views/verilog.py). Committed copies of the LEF, symbol,
model and netlist stand under views/; signoff's lef check judges the LEF against the layout
and its rebuilt check fails a committed view that differs from the one just built, so after a
deliberate change `make update-views` copies the built ones there. `--layout NAME` (`make
views LAYOUT=NAME`) draws another layout plan than the default; the dense plans write their own
schematic beside their layout, and the shelf and mirrored plans that of `sense_amp()`, and `--width UM` (`WIDTH=UM`) folds dense_folded to a width. `make
picture` draws the layout into doc/studies/layout.png (`PICTURE=` another file), and
doc/studies/layout.md gives each plan's figures after extraction. `python -m keisense grid --out build` writes build/gds/NAME.gds and build/spice/NAME.spice for
each cell of the primitive grid. `python -m keisense all` writes every target.

## Own checks

| command | does |
|---|---|
| `make check-rules` | the layout rule check on every built GDS of the primitive grid: dummies at both ends of every matched row that a matched primitive marks, equal pair halves, closed rings |
| `make check-rules-block` | the same check on the sense amplifier's layout |
| `make check-views` | netlists, with xschem, a schematic that places the symbol once and compares the instance's pin order with the subcircuit's ports (keisense/verify/symbol_check.py); runs the Verilog model with Icarus on tests/cases/verilog/sense_amp_tb.v, the decision bench's two cycles and the model's edge cases (keisense/verify/verilog_check.py) |
| `make pcell-compare` | draws every grid device with the kit's SG13_dev PCells, extracts both drawings with the kit's KLayout LVS deck and prints W, L and nf side by side |
| `make estimates` | the hand estimates against the last sign-off run of the primitives |
| `python -m keisense.studies.parasitics` | the offset bench at tt, 125 C over 40 samples on copies of the extracted netlist with corrected source areas and without the wiring of chosen nets (outside `make test`) |
| `python -m keisense.studies.extracted_split --layout dense --extracted-fj FJ` | the energy at ff_hot by part on a dense plan's schematic with and without its extraction's wiring on its nets, and the wiring's cost a femtofarad (outside `make test`) |
| `make mc` | the offset bench over 300 mismatch samples (`SAMPLES`, `SEED`, `NETLIST=extracted`) at tt and the offset rows' temperatures, with each sigma's 95 % interval against the 8.5 mV target and the limits, and a histogram in build/mc (outside `make test`) |
| `make swing` | the swing study (keisense/studies/swing.py): the offset on floating bitlines over 300 samples beside `make mc NETLIST=extracted`'s driven run, the swing for N offset sigmas, the swing bench's resolve times at tt and ss_hot and the SAE timing that follows for a cell current, with a plot in doc/studies/swing.png (outside `make test`) |
| `make crossings` | the decision bench once at each crossing of the specification's ranges that its corner list leaves out (benches/sense_amp/crossings.toml, keisense/studies/crossings.py), on the extracted default (outside `make test`) |
| `make kickback` | the decision bench over 40 mismatch samples at ff_cold (seed 7) against the kickback row, the largest and smallest sample and how many pass 20 mV (keisense/studies/kickback_spread.py, outside `make test`) |
| `make history` | the offset one 1 ns precharge after a 200 mV decision of each sign, with and without the equaliser, at tt, ss_hot and ss_cold, and its check one millivolt either side of a threshold (benches/sense_amp/history.sp, history_check.sp, keisense/studies/history.py; a plan with an equaliser, such as the default, outside `make test`) |
| `make datasheet RUN="..."` | the rows table of doc/sense_amp.md from the last signoff run's values.csv, every row at every corner with its margin (keisense/views/datasheet.py) |

`make test` runs the first five; the studies, `make mc`, `make swing`, `make crossings` and
`make datasheet` run outside it. doc/sense_amp.md is the sense amplifier's datasheet.

## Benches

The benches under benches/ are plain ngspice decks. signoff runs them on the extracted
netlists at every corner of the specification, and `signoff sim signoff/primitives.toml pair`
runs one while designing. After the sign-off runs, `make test` compares the pair's offset sigma
with the Pelgrom estimate from the kit's mismatch constants and the mirror's ratio with its
unit count (`make estimates`).

| bench | prints |
|---|---|
| benches/primitives/pair.sp | vos_mv, the input offset of the reference ABBA pair at a 20 uA tail |
| benches/primitives/mirror.sp | ratio_error_pct, iout_ua and vgs_mv of the reference 1:4 mirror at 10 uA |
| benches/sense_amp/offset.sp | vos_mv by bisection over +-300 mV to 0.073 mV, and bracket_edge |
| benches/sense_amp/offset_settled.sp | the same bisection with every decision read once Q and QB are half the supply apart: vos_mv, bracket_edge, extended (read after 0.62 ns) and unresolved (not apart by 3.02 ns) |
| benches/sense_amp/history.sp, history_check.sp | vos_after_bl_mv, vos_after_blb_mv and history_mv one precharge after a 200 mV decision of each sign; the check's decided_bl at one difference |
| benches/sense_amp/decision.sp | resolve_ps, latch_ps, kickback_mv and energy_fj for each sign of a 50 mV input, and errors |
| benches/sense_amp/swing.sp | resolve time at bitline differences of 5 to 100 mV |
| benches/sense_amp/floating_offset.sp | vos_mv by bisection of the precharged difference on floating 100 fF bitlines, and bracket_edge (the swing study) |
| benches/sense_amp/reconnect.sp | reclose_ps, when the isolated default's gate switches close after SAE falls, and reconnect_mv, how far the floating bitlines then stand off their level, for two cycles |
| benches/sense_amp/tracking.sp | tracking, G - GB over BL - BLB at SAE when a current sink develops 70 mV on BL while SAE is low |
| benches/sense_amp/edge.sp | reclose_ps, settle_mv and gate_above_mv of the isolated StrongARM after SAE falls |

`make referral` refers the offset of the double-tail at the sizing study's sizes to every mismatch parameter of the kit
(delvto, factuo, dw and dl) of every transistor, at tt and -40, 27 and 125 C. Each run shifts one
parameter of one device by 3 sigma, through a copy of the kit's MOS subcircuits written under
build/studies/referral, and the offset bench, here with 20 bisection steps, measures the change.
It prints the root sum square of each device group and parameter, and compares the total with a
Monte Carlo sigma given as `make referral MC_SIGMA=-40=10.12,27=10.43,125=11.66`.
`make topology` runs every design of the generator with the decision bench at the nine
corners, estimates their offsets, splits their energy at ff_hot and sizes their floorplans.
`make floorplan` draws that design in shared-diffusion rows inside one ring, prints
every net's length and capacitance, and runs the decision bench at the nine corners on a study
netlist that carries that wiring allowance, and draws the floorplan into
doc/studies/sizing_floorplan.png with keisense/views/picture.py. `make sizing` runs the sizing attempts on the
double-tail, and `make netlist-form` compares the pair offset of the extracted grid pair with
both schematic netlist forms over 1000 samples. doc/studies/baseline.md,
doc/studies/topology.md and doc/studies/sizing.md give the figures.

## Layout of the repository

| path | holds |
|---|---|
| keisense/ | the generators; tech.py holds layers and rule values, cell.py the writers |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest; tests/cases holds inputs we wrote, tests/fixtures files from elsewhere, tests/faults deliberate-bug patches |
| doc/ | the design review table and studies |
| benches/ | ngspice benches |
| views/ | committed LEF, symbol and Verilog views |
