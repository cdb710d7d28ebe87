# Crossings of the corner list

The specification's corner list pairs slow devices with the kit's worst-case passives and fast
devices with its best-case ones, and it judges typical devices at 27 C only. We run the
decision bench, the block's shortest, once at each crossing that the ranges allow and the list
leaves out: typical devices at -40 and 125 C, and slow or fast devices with the opposite
passive corner, hot and cold (benches/sense_amp/crossings.toml). `make crossings`
(keisense/studies/crossings.py, tests/test_crossings.py) runs them on the extraction of the
default layout and prints the worse sign of each figure.

Run of 2026-12-23 on the default with its 0.775 um cancelling devices (`signoff sim
benches/sense_amp/crossings.toml decision --corner NAME` for each crossing, 6 cores), against
the limits of the decision rows:

| corner | errors | resolve_time (ps) | kickback (mV) | energy (fJ) |
|---|---|---|---|---|
| tt_cold | 0 | 546.6 | 18.91 | 171.0 |
| tt_hot | 0 | 641.4 | 16.55 | 179.2 |
| ss_bcs_hot | 0 | 799.1 | 16.75 | 170.4 |
| ss_bcs_cold | 0 | 685.8 | 19.10 | 166.2 |
| ff_wcs_hot | 0 | 523.7 | 15.60 | 186.3 |
| ff_wcs_cold | 0 | 436.3 | 19.32 | 174.8 |
| limit | 0 | 400 | 20 | 80 |

The block decides right at every crossing, kickback stays within its limit, and no figure is
worse than the worst of the listed corners (799.1 ps at ss_hot, 19.32 mV at ff_cold and
186.3 fJ at ff_hot in the signoff run of doc/sense_amp.md). The passive corners change
nothing: each crossing with bcs or wcs reads exactly what the listed corner of the same
devices and temperature reads, because the block holds no resistor or capacitor of the kit,
and its wiring reads the same at each (one extraction, as the equal figures show). The misses
are those of the listed corners (signoff/pending), so no crossing adds a row. An earlier run
with the schematic's 0.6 um cancelling devices gave the same picture, with kickback of 24.7
to 27.1 mV at the crossings as at the listed corners.
