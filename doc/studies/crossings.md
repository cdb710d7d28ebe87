# Crossings of the corner list

The specification's corner list pairs slow devices with the kit's worst-case passives and fast
devices with its best-case ones, and it judges typical devices at 27 C only. We run the
decision bench, the block's shortest, once at each crossing that the ranges allow and the list
leaves out: typical devices at -40 and 125 C, and slow or fast devices with the opposite
passive corner, hot and cold (benches/sense_amp/crossings.toml). `make crossings`
(keisense/studies/crossings.py, tests/test_crossings.py) runs them on the extraction of the
default layout and prints the worse sign of each figure.

Run of 2026-12-23 (`signoff sim benches/sense_amp/crossings.toml decision --corner NAME` for
each crossing, 6 cores), against the limits of the decision rows:

| corner | errors | resolve_time (ps) | kickback (mV) | energy (fJ) |
|---|---|---|---|---|
| tt_cold | 0 | 547.2 | 27.11 | 168.0 |
| tt_hot | 0 | 641.5 | 25.19 | 176.0 |
| ss_bcs_hot | 0 | 799.5 | 24.77 | 167.7 |
| ss_bcs_cold | 0 | 686.7 | 26.70 | 163.5 |
| ff_wcs_hot | 0 | 523.4 | 24.68 | 183.0 |
| ff_wcs_cold | 0 | 436.5 | 26.69 | 171.7 |
| limit | 0 | 400 | 20 | 80 |

The block decides right at every crossing, and no figure is worse than the worst of the listed
corners (799.5 ps at ss_hot, 27.29 mV at fs_cold, 183.0 fJ at ff_hot in the CI run of the same
layout, doc/sense_amp.md). The passive corners change nothing: each crossing with bcs or wcs
reads exactly what the listed corner of the same devices and temperature reads, because the
block holds no resistor or capacitor of the kit, and its wiring reads the same at each (one
extraction, as the equal figures show). The
misses are those of the listed corners (signoff/pending), so no crossing adds a row.
