# Weight engine

The weight engine (packages coirra::budget and coirra::search, command `tclsh bin/coirra`) computes the error budget of one weight set of a charge-sharing SAR converter with a redundant search, searches the integer weights with the largest margin, maps the switch-over steps that can be met and builds the switch-over rule of the reference paper. It follows section 4.2 of "Non-binary SAR ADC with Digital Compensation for Comparator Offset Effects" for one comparator and section 5 for two, with the late comparator's noise taken out of er(k) and the node parasitic Cp taken into every Csum(k).

## Error budget

Each side of the converter samples the input on Cs. After comparison k the weight Cu(k) is connected to both nodes, so the capacitance of a node before comparison k is

    Csum(1) = Cs + Cp
    Csum(k) = Cs + Cp + Cu(1) + ... + Cu(k-1)

Charges are counted in units x volts and converted into LSB by 2^N / (Cs x VinFS). With Cs = 512 units, VinFS = 2 V and vref = 1 V, one unit at the reference carries one LSB.

Comparisons 1 to s-1 are made by the early comparator (offset Vos1 in its range, noise sigma1), comparisons s to M by the late one (Vos2, sigma2). The error of comparison k is taken against the last comparison:

| comparison | Qer(k) in design mode | Qer(k) in table mode |
|---|---|---|
| early (k < s) | Csum(k) x (Vos1 +- 3 sigma1) - Csum(M) x Vos2 | Csum(k) x Vos1 - Csum(M) x Vos2 |
| late (k >= s) | (Csum(k) - Csum(M)) x Vos2 | (Csum(k) - Csum(M)) x Vos2, plus 3 sigma2 x Csum(k) |

er(k) is the largest magnitude of Qer(k) in LSB over the corners of the offset box, each comparator's offset anywhere in its own range. In design mode the late comparator's noise is not part of er(k). A late decision can flip only when the residue lies inside that noise, so it appears once, as the transition noise Csum(M) x sigma2 in LSB rms, which the noise and SNDR rows of the specification hold. Table mode follows the convention of the reference paper's Tables 5 and 6 and serves only to recompute them (see the Reference tables document).

The tolerance of comparison k is

    q(k) = (Cu(k+1) + ... + Cu(M-1) - Cu(k) + 1) x vref x 2^N / (Cs x VinFS)

and a weight set is accepted when er(k) - q(k) is at most 0.5 LSB at every k and the output provides the levels needed:

| figure | definition |
|---|---|
| qos | Qos(k) = Csum(k) x the larger end of the offset range of the comparator that makes comparison k, in LSB |
| dos | Dos = Csum(M) x the larger end of the late offset range, in LSB |
| levels | (2 (Cu(1) + ... + Cu(M-1)) + 2) x vref x 2^N / (Cs x VinFS) |
| levels_needed | 2^N + 2 Dos + 2 (two spare levels keep the end codes after integer offset subtraction) |
| transition_noise | Csum(M) x sigma2, in LSB rms |
| margin | 0.5 - max(er(k) - q(k)), the share of the 0.5 LSB left to capacitor mismatch, plate parasitics and noise |

## Command

    tclsh bin/coirra budget --weights W1,W2,... [options]

| option | meaning | range | default |
|---|---|---|---|
| --bits | resolution N | 1 to 24 | 10 |
| --steps | comparisons M, at least N | 2 to 64 | 11 |
| --cs | sampling capacitance of one side, in units | 0.001 to 1e9 | 512 |
| --fs | full-scale differential input VinFS, in volts | 0.001 to 100 | 2 |
| --vref | reference, in volts | 0.001 to 100 | 1 |
| --cp | fixed capacitance of each comparator node, in units | 0 to 1e9 | 0 |
| --weights | the M-1 weights Cu(1) to Cu(M-1), integers in units, comma-separated | 1 to 1e9 each | none, required |
| --switch | first comparison of the late comparator (1 means the late comparator throughout) | 1 to M | 1 |
| --vos-early, --vos-late | offset range: a value V for -V to +V, or LO:HI | -10 to 10 at each end | 0 |
| --noise-early, --noise-late | rms input noise, in volts | 0 to 10 | 0 |
| --mode | design or table | | design |

Numbers take the SPICE suffixes t, g, meg, k, m, u, n, p and f in either case (55m, 333.3u). A unit after the suffix (55mV) is not accepted. Integers are read in decimal, so 010 is 10. Inside the ranges every figure stays finite. The command prints one tab-separated row per comparison 1 to M-1 under the header `k cu csum qos er tolerance excess` (csum in units, the other columns in LSB), then the lines `dos`, `levels`, `levels_needed`, `transition_noise` and `margin`. Bad input (a value outside its range, M below N, a weight count other than M-1, a weight that is not an integer, a number that cannot be read, an unknown or repeated option, an option without its value) gives one line on stderr, exit 1 and no table. The line names the option and its value as typed (`coirra: --cp 1e309 is outside 0 to 1e9 units`). A weight set that fails the budget is not an error. Its margin is negative or its levels fall short of those needed.

## Examples

The printed weights of Table 4 of the reference paper with one comparator in +-55 mV. The worst excess is 0.165 LSB at k = 9, so the margin is 0.335 LSB, but the 513 units of weight give 1028 levels against 1138.75 needed, so the set is not accepted. The Reference tables document gives the weights behind the printed errors.

<!-- results budget --weights 237,127,69,37,20,11,6,3,2,1 --vos-late 55m -->
Written by `tclsh tools/results.tcl` from `tclsh bin/coirra budget --weights 237,127,69,37,20,11,6,3,2,1 --vos-late 55m`. Its sources are those of commit e74c50f7e7d0 (2026-12-24).

| k | Cu(k) | Csum(k) | Qos(k) (LSB) | er(k) (LSB) | q(k) (LSB) | er - q (LSB) |
|---|---|---|---|---|---|---|
| 1 | 237 | 512 | 28.1600 | 28.2150 | 40 | -11.7850 |
| 2 | 127 | 749 | 41.1950 | 15.1800 | 23 | -7.8200 |
| 3 | 69 | 876 | 48.1800 | 8.1950 | 12 | -3.8050 |
| 4 | 37 | 945 | 51.9750 | 4.4000 | 7 | -2.6000 |
| 5 | 20 | 982 | 54.0100 | 2.3650 | 4 | -1.6350 |
| 6 | 11 | 1002 | 55.1100 | 1.2650 | 2 | -0.7350 |
| 7 | 6 | 1013 | 55.7150 | 0.6600 | 1 | -0.3400 |
| 8 | 3 | 1019 | 56.0450 | 0.3300 | 1 | -0.6700 |
| 9 | 2 | 1022 | 56.2100 | 0.1650 | 0 | 0.1650 |
| 10 | 1 | 1024 | 56.3200 | 0.0550 | 0 | 0.0550 |

| figure | value |
|---|---|
| Dos (LSB) | 56.3750 |
| levels provided | 1028 |
| levels needed | 1138.7500 |
| transition noise (LSB rms) | 0.0000 |
| margin (LSB) | 0.3350 |

<!-- end results -->

The weights of Table 6 with both comparators independent in the ranges of section 5 (+-8 mV with 1 mV of 3 sigma noise early, +-7 mV late) and 0.4 mV of late noise. The late noise leaves every er(k) as it is and appears as transition noise.

<!-- results budget --weights 256,128,64,32,16,16,8,4,2,1 --switch 6 --vos-early 8m --vos-late 7m --noise-early 333.3333u --noise-late 0.4m -->
Written by `tclsh tools/results.tcl` from `tclsh bin/coirra budget --weights 256,128,64,32,16,16,8,4,2,1 --switch 6 --vos-early 8m --vos-late 7m --noise-early 333.3333u --noise-late 0.4m`. Its sources are those of commit e74c50f7e7d0 (2026-12-24).

| k | Cu(k) | Csum(k) | Qos(k) (LSB) | er(k) (LSB) | q(k) (LSB) | er - q (LSB) |
|---|---|---|---|---|---|---|
| 1 | 256 | 512 | 4.0960 | 11.8810 | 16 | -4.1190 |
| 2 | 128 | 768 | 6.1440 | 14.1850 | 16 | -1.8150 |
| 3 | 64 | 896 | 7.1680 | 15.3370 | 16 | -0.6630 |
| 4 | 32 | 960 | 7.6800 | 15.9130 | 16 | -0.0870 |
| 5 | 16 | 992 | 7.9360 | 16.2010 | 16 | 0.2010 |
| 6 | 16 | 1008 | 7.0560 | 0.2170 | 0 | 0.2170 |
| 7 | 8 | 1024 | 7.1680 | 0.1050 | 0 | 0.1050 |
| 8 | 4 | 1032 | 7.2240 | 0.0490 | 0 | 0.0490 |
| 9 | 2 | 1036 | 7.2520 | 0.0210 | 0 | 0.0210 |
| 10 | 1 | 1038 | 7.2660 | 0.0070 | 0 | 0.0070 |

| figure | value |
|---|---|
| Dos (LSB) | 7.2730 |
| levels provided | 1056 |
| levels needed | 1040.5460 |
| transition noise (LSB rms) | 0.4156 |
| margin (LSB) | 0.2830 |

<!-- end results -->

The same set in table mode puts 3 x 0.4 mV x Csum(k) into every late er(k), which fails at every late comparison. This is the case that keeps the late noise out of the design budget.

<!-- results budget --weights 256,128,64,32,16,16,8,4,2,1 --switch 6 --vos-early 8m --vos-late 7m --noise-early 333.3333u --noise-late 0.4m --mode table -->
Written by `tclsh tools/results.tcl` from `tclsh bin/coirra budget --weights 256,128,64,32,16,16,8,4,2,1 --switch 6 --vos-early 8m --vos-late 7m --noise-early 333.3333u --noise-late 0.4m --mode table`. Its sources are those of commit e74c50f7e7d0 (2026-12-24).

| k | Cu(k) | Csum(k) | Qos(k) (LSB) | er(k) (LSB) | q(k) (LSB) | er - q (LSB) |
|---|---|---|---|---|---|---|
| 1 | 256 | 512 | 4.0960 | 11.3690 | 16 | -4.6310 |
| 2 | 128 | 768 | 6.1440 | 13.4170 | 16 | -2.5830 |
| 3 | 64 | 896 | 7.1680 | 14.4410 | 16 | -1.5590 |
| 4 | 32 | 960 | 7.6800 | 14.9530 | 16 | -1.0470 |
| 5 | 16 | 992 | 7.9360 | 15.2090 | 16 | -0.7910 |
| 6 | 16 | 1008 | 7.0560 | 1.4266 | 0 | 1.4266 |
| 7 | 8 | 1024 | 7.1680 | 1.3338 | 0 | 1.3338 |
| 8 | 4 | 1032 | 7.2240 | 1.2874 | 0 | 1.2874 |
| 9 | 2 | 1036 | 7.2520 | 1.2642 | 0 | 1.2642 |
| 10 | 1 | 1038 | 7.2660 | 1.2526 | 0 | 1.2526 |

| figure | value |
|---|---|
| Dos (LSB) | 7.2730 |
| levels provided | 1056 |
| levels needed | 1040.5460 |
| transition noise (LSB rms) | 0.4156 |
| margin (LSB) | -0.9266 |

<!-- end results -->

## Search

    tclsh bin/coirra search [options]

The search takes the options of `coirra budget` except --weights and --mode, and works in design mode. It finds the integer weights with the largest margin (the least worst excess er(k) - q(k)) among the sets whose levels suffice and whose every excess is at most 0.5 LSB. It prints a line `weights` with the weights, comma-separated, followed by the table and summary lines of `coirra budget` for that set.

The search is exact. With R(k) = Cu(k) + ... + Cu(M-1), the weight still to come at comparison k, the tolerance is q(k) = 2 R(k+1) - R(k) + 1 units, and er(k) depends only on R(k) and on the total R(1). Going from the last comparison backwards, the search keeps for every suffix sum the least worst excess of the comparisons after it, so every feasible suffix sum is weighed for every candidate total. The excess of comparison k falls as R(k+1) grows, which lets each comparison pick its best R(k+1) by bisection among the suffix sums whose later worst excess is lower than that of every larger one. A late er(k) does not depend on the total, so the late comparisons are searched once for all totals. An early er(k) does, so for a switch at comparison 3 or later the early comparisons are searched again for every candidate total, over the suffix sums that the comparisons before them can still use (a comparison at R(k) needs R(k+1) of at least (R(k) - 1 - 0.5 LSB / unit) / 2). The candidates run from the least total that provides the levels to the largest at which every excess can still be within 0.5 LSB (each comparison can at most take R(k) to 2 R(k+1) + 1 + 0.5 LSB / unit). The search weighs at most 1,048,576 suffix sums or totals at one comparison and refuses a larger search with one line on stderr, as for 30 comparisons at 10 bits. The search forms er(k), q(k) and Dos in the order of the budget's own sums, so that a set exactly at 0.5 LSB is judged alike by both wherever Cs + Cp is a whole number of units; where it is not, the early er(k) of the two can differ in the last bits, because the budget adds the weights to Cs + Cp one by one. tests/search_exhaustive.test compares the search with an enumeration of every weight set, each judged by the budget itself and chosen in the same order of preference, in 34 small cases, and the least worst excess of an infeasible budget in 6 more.

Of sets whose margins are equal to within 1e-12 LSB, the search takes one whose weights never rise from one comparison to the next (Cu(k+1) at most Cu(k) at every k), even where a set that rises has a smaller total. Among those, or among all sets of that margin where every one of them rises, it takes the least total, and then at each comparison from the first the smallest weight. Without offsets, for example, 1, 256, 128, 64, 32, 16, 8, 4, 2, 1 and 129, 128, 128, 64, 32, 16, 8, 4, 2, 1 both keep every excess at 0 or below, and the search gives the second. This choice is exact as well. After the search, a second backward pass over the sets whose every excess stays within the worst excess found keeps, for every comparison and suffix sum, the least first weight of the later weights that do not rise, and the weights are read from it. A weight R(k) - R(k+1) can precede those later weights when it is at least that first weight.

Where no set meets the budget, the command prints one line on stderr and exits 1. The line gives the least worst excess of any set whose levels suffice, over the same candidate totals (or at the least total that provides the levels, where that lies above them), and the weights that reach it, chosen in the same order. A larger total cannot meet the budget, but its worst excess is not searched.

One comparator in +-55 mV. The worst excess is 0.165 LSB at k = 9, as in the printed Table 4 set, and 572 units give the levels that 2 Dos needs.

<!-- results search --vos-late 55m -->
Written by `tclsh tools/results.tcl` from `tclsh bin/coirra search --vos-late 55m`. The weights are 268, 144, 76, 40, 21, 11, 6, 3, 2, 1 (a total of 572 units). Its sources are those of commit e74c50f7e7d0 (2026-12-24).

| k | Cu(k) | Csum(k) | Qos(k) (LSB) | er(k) (LSB) | q(k) (LSB) | er - q (LSB) |
|---|---|---|---|---|---|---|
| 1 | 268 | 512 | 28.1600 | 31.4600 | 37 | -5.5400 |
| 2 | 144 | 780 | 42.9000 | 16.7200 | 17 | -0.2800 |
| 3 | 76 | 924 | 50.8200 | 8.8000 | 9 | -0.2000 |
| 4 | 40 | 1000 | 55.0000 | 4.6200 | 5 | -0.3800 |
| 5 | 21 | 1040 | 57.2000 | 2.4200 | 3 | -0.5800 |
| 6 | 11 | 1061 | 58.3550 | 1.2650 | 2 | -0.7350 |
| 7 | 6 | 1072 | 58.9600 | 0.6600 | 1 | -0.3400 |
| 8 | 3 | 1078 | 59.2900 | 0.3300 | 1 | -0.6700 |
| 9 | 2 | 1081 | 59.4550 | 0.1650 | 0 | 0.1650 |
| 10 | 1 | 1083 | 59.5650 | 0.0550 | 0 | 0.0550 |

| figure | value |
|---|---|
| Dos (LSB) | 59.6200 |
| levels provided | 1146 |
| levels needed | 1145.2400 |
| transition noise (LSB rms) | 0.0000 |
| margin (LSB) | 0.3350 |

<!-- end results -->

With Cp = 30 units the margin stays 0.335 LSB and the total rises to 574 units (tests/search.test, review-r4-search). Late noise leaves the weights as they are and shows only as transition noise (late-noise-search).

## Switch-over map

`coirra search --switch all` prints the map of switch-over steps instead of one set: a header line `s margin total weights` and one line for each s from 1 to M with the best margin, its total and its weights, or `none` where no set meets the budget. With both comparators independent in +-55 mV the early comparator can take at most the first decision.

<!-- results map --vos-early 55m --vos-late 55m -->
Written by `tclsh tools/results.tcl` from `tclsh bin/coirra search --vos-early 55m --vos-late 55m --switch all`. Its sources are those of commit e74c50f7e7d0 (2026-12-24).

| s | margin (LSB) | total (units) | weights |
|---|---|---|---|
| 1 | 0.3350 | 572 | 268, 144, 76, 40, 21, 11, 6, 3, 2, 1 |
| 2 | 0.1150 | 572 | 215, 169, 89, 47, 25, 13, 7, 4, 2, 1 |
| 3 | none |  |  |
| 4 | none |  |  |
| 5 | none |  |  |
| 6 | none |  |  |
| 7 | none |  |  |
| 8 | none |  |  |
| 9 | none |  |  |
| 10 | none |  |  |
| 11 | none |  |  |

<!-- end results -->

At the conditions of section 5 of the reference paper (early +8 mV with 1 mV of 3 sigma noise, late -7 mV with 0.2 mV of 3 sigma noise) the early comparator can take up to five decisions. The margin falls from s = 6, where the early error must be absorbed by a weight repeated in the middle of the array.

<!-- results map --vos-early 8m:8m --vos-late -7m:-7m --noise-early 333.3333u --noise-late 66.6667u -->
Written by `tclsh tools/results.tcl` from `tclsh bin/coirra search --vos-early 8m:8m --vos-late -7m:-7m --noise-early 333.3333u --noise-late 66.6667u --switch all`. Its sources are those of commit e74c50f7e7d0 (2026-12-24).

| s | margin (LSB) | total (units) | weights |
|---|---|---|---|
| 1 | 0.4790 | 520 | 165, 164, 95, 48, 24, 12, 6, 3, 2, 1 |
| 2 | 0.4790 | 520 | 165, 164, 95, 48, 24, 12, 6, 3, 2, 1 |
| 3 | 0.4790 | 520 | 165, 164, 95, 48, 24, 12, 6, 3, 2, 1 |
| 4 | 0.4790 | 520 | 177, 165, 82, 48, 24, 12, 6, 3, 2, 1 |
| 5 | 0.4790 | 520 | 239, 134, 66, 33, 24, 12, 6, 3, 2, 1 |
| 6 | 0.2830 | 520 | 245, 131, 65, 32, 16, 16, 8, 4, 2, 1 |
| 7 | none |  |  |
| 8 | none |  |  |
| 9 | none |  |  |
| 10 | none |  |  |
| 11 | none |  |  |

<!-- end results -->

## Switch-over rule

    tclsh bin/coirra rule [options]

The rule is the second generator, after section 3.2 of the reference paper. It starts from the binary weights 2^(N-2) to 1, repeats the weight equal to the tolerance needed, and switches to the late comparator at the comparison after the first of the two equal weights, so that every early comparison has that tolerance. It takes M = N + 1 and the options of `coirra search` except --switch. The repeated weight is the least power of two for which the budget check of `coirra budget` accepts the set. The command prints the lines `weights` and `switch`, then the table and summary lines. Where no repeated weight meets the budget, one line on stderr names the set with the largest margin, its margin and its levels, and the command exits 1.

The conditions of section 5 give the weights of Table 6 and the switch at comparison 6. A repeated 8 leaves an excess of 8.29 LSB at k = 6 (tests/search.test, hand-rule-tolerance), and a repeated 32 also meets the budget (rule-least-repeat).

<!-- results rule --vos-early 8m:8m --vos-late -7m:-7m --noise-early 333.3333u --noise-late 66.6667u -->
Written by `tclsh tools/results.tcl` from `tclsh bin/coirra rule --vos-early 8m:8m --vos-late -7m:-7m --noise-early 333.3333u --noise-late 66.6667u`. The weights are 256, 128, 64, 32, 16, 16, 8, 4, 2, 1 with the switch at comparison 6. Its sources are those of commit e74c50f7e7d0 (2026-12-24).

| k | Cu(k) | Csum(k) | Qos(k) (LSB) | er(k) (LSB) | q(k) (LSB) | er - q (LSB) |
|---|---|---|---|---|---|---|
| 1 | 256 | 512 | 4.0960 | 11.8810 | 16 | -4.1190 |
| 2 | 128 | 768 | 6.1440 | 14.1850 | 16 | -1.8150 |
| 3 | 64 | 896 | 7.1680 | 15.3370 | 16 | -0.6630 |
| 4 | 32 | 960 | 7.6800 | 15.9130 | 16 | -0.0870 |
| 5 | 16 | 992 | 7.9360 | 16.2010 | 16 | 0.2010 |
| 6 | 16 | 1008 | 7.0560 | 0.2170 | 0 | 0.2170 |
| 7 | 8 | 1024 | 7.1680 | 0.1050 | 0 | 0.1050 |
| 8 | 4 | 1032 | 7.2240 | 0.0490 | 0 | 0.0490 |
| 9 | 2 | 1036 | 7.2520 | 0.0210 | 0 | 0.0210 |
| 10 | 1 | 1038 | 7.2660 | 0.0070 | 0 | 0.0070 |

| figure | value |
|---|---|
| Dos (LSB) | 7.2730 |
| levels provided | 1056 |
| levels needed | 1040.5460 |
| transition noise (LSB rms) | 0.0693 |
| margin (LSB) | 0.2830 |

<!-- end results -->

Where the first comparison has tolerance to spare, sets of equal margin differ in how the first weights share it. At s = 1 to 3 in the second map the smallest first weight would give 140, 189, 95, ... and 151, 178, 95, ..., which rise from Cu(1) to Cu(2) at the same margin, so the search gives 165, 164, 95, ... instead. Where every set of the best margin rises, the least total and the smallest weights decide, as with an early range of -30 to -10 mV, a late range of -10 to +5 mV and the switch at 5, where the search gives 248, 124, 60, 29, 31, 16, 8, 4, 2, 1 (tests/search.test, rising-kept). In the second map, the search at the same conditions with the switch at 6 reaches the margin of the rule, 0.283 LSB, with 520 units of weight against the 527 of the rule's set, and with the switch at 5 or earlier it reaches 0.479 LSB.
