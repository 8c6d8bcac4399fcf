# Reference tables

Tables 3 to 6 of "Non-binary SAR ADC with Digital Compensation for Comparator Offset Effects" give the weights of four charge-sharing searches with their er(k) and, for Tables 4 to 6, their tolerances. The weight engine recomputes every printed er and tolerance from the printed weights and the conditions of the paper, and the unit tests (tests/paper.test) compare them at printed precision. Only the values that the engine reproduces are gated. Each other value is a test listed in tests/misses, and the engine is not changed to meet a table.

The printed tables are held in tests/fixtures/reference_tables.tsv, written from the copy of the paper by tools/reference_tables.tcl. Tables 1 and 2 are held there too but are not recomputed, because they count offsets in LSB of a converter without charge sharing.

## Conditions

Every table is recomputed in table mode (doc/weight_engine.md), with N = 10, Cs = 512 units, a 2 V full scale, vref = 1 V and no node parasitic.

| table | comparisons | comparators | conditions |
|---|---|---|---|
| 3 | 10 | one | offset 55 mV |
| 4 | 11 | one | offset 55 mV |
| 5 | 11 | early for 1 to 9, late for 10 and 11 | early +8 mV with 1 mV of 3 sigma noise, late -7 mV with 0.2 mV of 3 sigma noise |
| 6 | 11 | early for 1 to 5, late for 6 to 11 | as Table 5 |

The paper prints the magnitude of er(k). A printed value matches when the recomputed value lies within half a unit of its last printed digit.

## Values

<!-- results reference tests/fixtures/reference_tables.tsv -->
<!-- end results -->

Tables 3, 5 and 6 are reproduced in full. In Table 4 the errors of comparisons 5 to 10 and the tolerances of comparisons 6 to 10 are reproduced, and the errors of comparisons 1 to 4 and the tolerances of comparisons 1 to 5 are not.

## Analysis of the misses in Table 4

With one comparator, er(k) is the weight still to be connected at comparison k times the offset, and the tolerance is the weight remaining after k less Cu(k), plus one. Each printed er(k) therefore bounds the remaining weight to one or two integers, and each printed tolerance ties two neighbouring remaining weights together. tools/results.tcl searches every combination, and exactly one integer weight set gives all twenty printed values.

<!-- results implied tests/fixtures/reference_tables.tsv 4 -->
<!-- end results -->

The implied set differs from the printed weights in Cu(1) to Cu(5) only. Its total of 571 units also matches the paper's statement that the search has levels from -60 to 1083 (2 x 571 + 2 = 1144 levels), while the printed weights total 513 units and give 1028 levels. The printed er and tolerance columns were therefore computed from the 571-unit set, and the printed Cu(1) to Cu(5) belong to another set. The engine's figures for the implied set follow.

<!-- results budget --weights 270,142,75,40,21,11,6,3,2,1 --vos-late 55m --mode table -->
<!-- end results -->

Its margin is 0.335 LSB, as with the printed weights, since both sets end in 6, 3, 2, 1. It provides 1144 levels against the 1145.13 needed with the two spare levels of the design budget (1143.13 without them), so the engine does not accept it at 55 mV.
