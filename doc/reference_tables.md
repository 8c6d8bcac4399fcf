# Reference tables

Tables 3 to 6 of "Non-binary SAR ADC with Digital Compensation for Comparator Offset Effects" give the weights of four charge-sharing searches with their er(k) and, for Tables 4 to 6, their tolerances. The weight engine recomputes every printed er and tolerance from the printed weights and the conditions of the paper, and the unit tests (tests/paper.test) compare them at printed precision. Only the values that the engine reproduces are gated. Each other value is a test listed in tests/misses, and the engine is not changed to meet a table.

The printed tables are held in tests/fixtures/reference_tables.tsv, written from the copy of the paper by tools/reference_tables.tcl. Tables 1 and 2 are held there too but are not recomputed, because they count offsets in LSB of a converter without charge sharing.

## Conditions

Every table is recomputed in table mode (Weight engine, Error budget), with N = 10, Cs = 512 units, a 2 V full scale, vref = 1 V and no node parasitic.

| table | comparisons | comparators | conditions |
|---|---|---|---|
| 3 | 10 | one | offset 55 mV |
| 4 | 11 | one | offset 55 mV |
| 5 | 11 | early for 1 to 9, late for 10 and 11 | early +8 mV with 1 mV of 3 sigma noise, late -7 mV with 0.2 mV of 3 sigma noise |
| 6 | 11 | early for 1 to 5, late for 6 to 11 | as Table 5 |

The paper prints the magnitude of er(k). A printed value matches when the recomputed value lies within half a unit of its last printed digit.

## Values

<!-- results reference tests/fixtures/reference_tables.tsv -->
Written by `tclsh tools/results.tcl` from reference_tables.tsv and the weight engine (table mode). Its sources are those of commit e74c50f7e7d0 (2026-12-24).

| table | k | column | printed | recomputed | match |
|---|---|---|---|---|---|
| 3 | 1 | er | 28.1 | 28.1050 | yes |
| 3 | 2 | er | 14.0 | 14.0250 | yes |
| 3 | 3 | er | 7.0 | 6.9850 | yes |
| 3 | 4 | er | 3.5 | 3.4650 | yes |
| 3 | 5 | er | 1.7 | 1.7050 | yes |
| 3 | 6 | er | 0.8 | 0.8250 | yes |
| 3 | 7 | er | 0.4 | 0.3850 | yes |
| 3 | 8 | er | 0.2 | 0.1650 | yes |
| 3 | 9 | er | 0.1 | 0.0550 | yes |
| 4 | 1 | er | 31.4 | 28.2150 | no |
| 4 | 1 | tolerance | 32 | 40 | no |
| 4 | 2 | er | 16.6 | 15.1800 | no |
| 4 | 2 | tolerance | 18 | 23 | no |
| 4 | 3 | er | 8.7 | 8.1950 | no |
| 4 | 3 | tolerance | 10 | 12 | no |
| 4 | 4 | er | 4.6 | 4.4000 | no |
| 4 | 4 | tolerance | 5 | 7 | no |
| 4 | 5 | er | 2.4 | 2.3650 | yes |
| 4 | 5 | tolerance | 3 | 4 | no |
| 4 | 6 | er | 1.3 | 1.2650 | yes |
| 4 | 6 | tolerance | 2 | 2 | yes |
| 4 | 7 | er | 0.7 | 0.6600 | yes |
| 4 | 7 | tolerance | 1 | 1 | yes |
| 4 | 8 | er | 0.3 | 0.3300 | yes |
| 4 | 8 | tolerance | 1 | 1 | yes |
| 4 | 9 | er | 0.2 | 0.1650 | yes |
| 4 | 9 | tolerance | 0 | 0 | yes |
| 4 | 10 | er | 0.1 | 0.0550 | yes |
| 4 | 10 | tolerance | 0 | 0 | yes |
| 5 | 1 | er | 11.3 | 11.2640 | yes |
| 5 | 1 | tolerance | 1 | 1 | yes |
| 5 | 2 | er | 13.3 | 13.3120 | yes |
| 5 | 2 | tolerance | 1 | 1 | yes |
| 5 | 3 | er | 14.3 | 14.3360 | yes |
| 5 | 3 | tolerance | 1 | 1 | yes |
| 5 | 4 | er | 14.8 | 14.8480 | yes |
| 5 | 4 | tolerance | 1 | 1 | yes |
| 5 | 5 | er | 15.1 | 15.1040 | yes |
| 5 | 5 | tolerance | 1 | 1 | yes |
| 5 | 6 | er | 15.2 | 15.2320 | yes |
| 5 | 6 | tolerance | 1 | 1 | yes |
| 5 | 7 | er | 15.3 | 15.2960 | yes |
| 5 | 7 | tolerance | 1 | 1 | yes |
| 5 | 8 | er | 15.3 | 15.3280 | yes |
| 5 | 8 | tolerance | 1 | 1 | yes |
| 5 | 9 | er | 15.3 | 15.3440 | yes |
| 5 | 9 | tolerance | 1 | 1 | yes |
| 5 | 10 | er | 0.2 | 0.2116 | yes |
| 5 | 10 | tolerance | 0 | 0 | yes |
| 6 | 1 | er | 11.4 | 11.3690 | yes |
| 6 | 1 | tolerance | 16 | 16 | yes |
| 6 | 2 | er | 13.4 | 13.4170 | yes |
| 6 | 2 | tolerance | 16 | 16 | yes |
| 6 | 3 | er | 14.4 | 14.4410 | yes |
| 6 | 3 | tolerance | 16 | 16 | yes |
| 6 | 4 | er | 15.0 | 14.9530 | yes |
| 6 | 4 | tolerance | 16 | 16 | yes |
| 6 | 5 | er | 15.2 | 15.2090 | yes |
| 6 | 5 | tolerance | 16 | 16 | yes |
| 6 | 6 | er | 0.4 | 0.4186 | yes |
| 6 | 6 | tolerance | 0 | 0 | yes |
| 6 | 7 | er | 0.3 | 0.3098 | yes |
| 6 | 7 | tolerance | 0 | 0 | yes |
| 6 | 8 | er | 0.3 | 0.2554 | yes |
| 6 | 8 | tolerance | 0 | 0 | yes |
| 6 | 9 | er | 0.2 | 0.2282 | yes |
| 6 | 9 | tolerance | 0 | 0 | yes |
| 6 | 10 | er | 0.2 | 0.2146 | yes |
| 6 | 10 | tolerance | 0 | 0 | yes |

<!-- end results -->

Tables 3, 5 and 6 are reproduced in full. In Table 4 the errors of comparisons 5 to 10 and the tolerances of comparisons 6 to 10 are reproduced, and the errors of comparisons 1 to 4 and the tolerances of comparisons 1 to 5 are not.

## Analysis of the misses in Table 4

With one comparator, er(k) is the weight still to be connected at comparison k times the offset, and the tolerance is the weight remaining after k less Cu(k), plus one. Each printed er(k) therefore bounds the remaining weight to one or two integers, and each printed tolerance ties two neighbouring remaining weights together. A search of every combination (package coirra::paper) finds exactly one integer weight set that gives all twenty printed values.

<!-- results implied tests/fixtures/reference_tables.tsv 4 -->
Written by `tclsh tools/results.tcl` from reference_tables.tsv: every integer weight set that gives the printed er and tolerance of table 4 (1 found). Its sources are those of commit e74c50f7e7d0 (2026-12-24).

| weights | Cu(1) | Cu(2) | Cu(3) | Cu(4) | Cu(5) | Cu(6) | Cu(7) | Cu(8) | Cu(9) | Cu(10) | total |
|---|---|---|---|---|---|---|---|---|---|---|---|
| printed | 237 | 127 | 69 | 37 | 20 | 11 | 6 | 3 | 2 | 1 | 513 |
| implied | 270 | 142 | 75 | 40 | 21 | 11 | 6 | 3 | 2 | 1 | 571 |

<!-- end results -->

The implied set differs from the printed weights in Cu(1) to Cu(5) only. Its total of 571 units also matches the paper's statement that the search has levels from -60 to 1083 (2 x 571 + 2 = 1144 levels), while the printed weights total 513 units and give 1028 levels. The printed er and tolerance columns are therefore consistent with the 571-unit set and with no other integer set, and the printed Cu(1) to Cu(5) do not belong to it. The engine's figures for the implied set follow.

<!-- results budget --weights 270,142,75,40,21,11,6,3,2,1 --vos-late 55m --mode table -->
Written by `tclsh tools/results.tcl` from `tclsh bin/coirra budget --weights 270,142,75,40,21,11,6,3,2,1 --vos-late 55m --mode table`. Its sources are those of commit e74c50f7e7d0 (2026-12-24).

| k | Cu(k) | Csum(k) | Qos(k) (LSB) | er(k) (LSB) | q(k) (LSB) | er - q (LSB) |
|---|---|---|---|---|---|---|
| 1 | 270 | 512 | 28.1600 | 31.4050 | 32 | -0.5950 |
| 2 | 142 | 782 | 43.0100 | 16.5550 | 18 | -1.4450 |
| 3 | 75 | 924 | 50.8200 | 8.7450 | 10 | -1.2550 |
| 4 | 40 | 999 | 54.9450 | 4.6200 | 5 | -0.3800 |
| 5 | 21 | 1039 | 57.1450 | 2.4200 | 3 | -0.5800 |
| 6 | 11 | 1060 | 58.3000 | 1.2650 | 2 | -0.7350 |
| 7 | 6 | 1071 | 58.9050 | 0.6600 | 1 | -0.3400 |
| 8 | 3 | 1077 | 59.2350 | 0.3300 | 1 | -0.6700 |
| 9 | 2 | 1080 | 59.4000 | 0.1650 | 0 | 0.1650 |
| 10 | 1 | 1082 | 59.5100 | 0.0550 | 0 | 0.0550 |

| figure | value |
|---|---|
| Dos (LSB) | 59.5650 |
| levels provided | 1144 |
| levels needed | 1145.1300 |
| transition noise (LSB rms) | 0.0000 |
| margin (LSB) | 0.3350 |

<!-- end results -->

Its margin is 0.335 LSB, as with the printed weights, since both sets end in 6, 3, 2, 1. It provides 1144 levels against the 1145.13 needed with the two spare levels of the design budget (1143.13 without them), so the engine does not accept it at 55 mV.
