# Performance

The figures below are benchmarks of the tool's own code, written by make targets on the machine named with each table. They are not timed tests, and CI does not run them.

## Weight search

The plan asks that the search of N = 10 and M = 11 finish within two seconds in tclsh on one core, and the aim is under one second. The second case is a converter of 12 bits with 14 comparisons whose Cs of 2048 units keeps one unit at one LSB.

<!-- bench search -->
Written by `make bench-search` (tclsh tools/bench_search.tcl) on 2026-12-24, on AMD EPYC, 8 cores, tclsh 8.6.16, pinned to one core by `taskset -c 0`. Each command ran 5 times, and the times are of the whole command, the start of tclsh included.

| case | command | least (s) | median (s) | most (s) | result |
|---|---|---|---|---|---|
| N = 10, M = 11, one comparator at 55 mV | `tclsh bin/coirra search --vos-late 55m` | 0.054 | 0.064 | 0.089 | margin 0.3350 LSB |
| N = 12, M = 14, Cs = 2048 units, one comparator at 55 mV | `tclsh bin/coirra search --bits 12 --steps 14 --cs 2048 --vos-late 55m` | 0.161 | 0.171 | 0.185 | margin 0.4450 LSB |
| N = 10, M = 11, both comparators in +-55 mV, switch at 2 | `tclsh bin/coirra search --vos-early 55m --vos-late 55m --switch 2` | 0.066 | 0.067 | 0.079 | margin 0.1150 LSB |
| map, both comparators in +-55 mV | `tclsh bin/coirra search --vos-early 55m --vos-late 55m --switch all` | 1.043 | 1.101 | 1.190 | a set at s = 1, 2 |
| map, conditions of section 5 of the reference paper | `tclsh bin/coirra search --vos-early 8m:8m --vos-late -7m:-7m --noise-early 333.3333u --noise-late 66.6667u --switch all` | 3.381 | 3.482 | 3.589 | a set at s = 1, 2, 3, 4, 5, 6 |
<!-- end bench -->

## Linearity

One run of `coirra linearity` places every change of the output of a 10-bit converter by bisection and gives the DNL and INL of one pair of comparator offsets. The weights are those that the search finds for one comparator at 55 mV.

<!-- bench linearity -->
Written by `make bench-linearity` (tclsh tools/bench_linearity.tcl) on 2026-12-24, on AMD EPYC, 8 cores, tclsh 8.6.16, pinned to one core by `taskset -c 0`. The command ran 5 times, and the times are of the whole command, the start of tclsh included.

| case | command | least (s) | median (s) | most (s) | result |
|---|---|---|---|---|---|
| N = 10, M = 11, weights of the search at 55 mV, late comparator at 55 mV | `tclsh bin/coirra linearity --weights 268,144,76,40,21,11,6,3,2,1 --vos-late 55m` | 0.581 | 0.604 | 0.630 | DNL 0.1650 to -0.1650 LSB, INL 0.0550 to -0.1100 LSB, 0 missing codes |
<!-- end bench -->
