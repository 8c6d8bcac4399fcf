# Behavioural converter and weight study

The behavioural converter of lib/coirra/convert.tcl converts a differential input with given analog capacitors, early and late comparator offsets, optional comparator noise and a switch-over step, in the way the charge-sharing array does. It is the reference against which the weight engine's budget is checked, and the study below uses it to fix the converter's switch-over step, unit capacitor and weights before the array is drawn.

## Conversion loop

Each side of the array is modelled by its node charge Q and capacitance C against vss. After sampling, the top plates float at Cs x (vdd - vin of the side) / (Cs + Cp), so the loop starts with Q = Cs x (vdd - vin) and C = Cs + Cp on each side, where Cs and Cp may differ between the sides. The comparison k sees vn - vp = Qn / Cn - Qp / Cp against the offset of the comparator that makes it (the early one for k below the switch-over step s, the late one from s on), with a gaussian noise sample of that comparator where noise is given. A decision of 1 connects the vref capacitor of weight k to the p side and its vss capacitor to the n side, and a decision of 0 the other way round, so that each side gains one capacitor at every step.

Digital correction sums the decisions with the nominal integer weights, raw = 2 (Cu(1) d(1) + ... + Cu(M-1) d(M-1)) + d(M), which has 2 S + 2 levels for a weight total S. The code is raw - S + 2^(N-1) - 1, which puts mid-scale at zero input. The converter offset is estimated once, as the input at which the code first reaches 2^(N-1), found by bisection with noise off (48 halvings of the full scale). The rounded estimate is added to every code, and the result is clipped to 0 to 2^N - 1. A single code at zero input is not used, because zero input lies on a code edge when the offset is small.

| command | gives |
|---|---|
| `coirra convert --weights W --vin V` | the node voltages, offset and decision of every comparison, the raw code, the code, the offset estimate and the output |
| `coirra linearity --weights W` | DNL, INL and the figures beside them, for every offset case, and their worst |
| `coirra ramp --weights W --count N --seed S` | the largest difference from an ideal converter over N inputs spread over the full scale, with the comparators' noise |

All three take the options of `coirra budget` except --mode, and linearity takes no noise options, since it finds its edges with noise off. An offset option gives one offset (`--vos-late 55m`) or, for linearity, both ends of a range (`--vos-late -55m:55m`, run as two cases). `--analog FILE` reads the capacitors in units (lines `cs P N`, `cp P N` and `weight K REF VSS` for each weight, REF precharged to vref and VSS to vss). `--mismatch SIGMA --seed N` draws every capacitor from the nominal ones, each unit varying by SIGMA (relative), so that a capacitor of n units varies by SIGMA x sqrt(n) units. Cp is not varied. Noise and mismatch are drawn from a seeded splitmix64 generator, so a seed gives the same figures on every machine.

## Linearity

Code edges are found by bisection on the input with noise off. Every interval between two inputs of different output codes is halved until it is 2^-30 of the full scale wide (about 1e-6 LSB at 10 bits), and the edge of each code is the first input at which the output reaches it. DNL is taken over the codes whose both edges lie inside +-fs/2, as each code's width over the mean width of those codes, less one. A code of zero width is missing and has a DNL of -1. INL is the running sum of DNL, so it ends at zero (end-point line).

| figure | meaning |
|---|---|
| dnl_max_lsb, dnl_min_lsb | largest and smallest DNL |
| inl_max_lsb, inl_min_lsb | largest and smallest INL |
| missing_codes | codes of zero width among those with both edges inside +-fs/2 |
| end_codes_reached | how many of the codes 0 and 2^N - 1 an input inside +-fs/2 reaches |
| gain_error_lsb | 2^N over the mean code width, less 2^N |
| codes_spanned | the codes between the edges nearest -fs/2 and +fs/2, 2^N - 2 for an ideal converter |

With several offset cases, each figure takes its worst: the largest maximum, the smallest minimum, the most missing codes, the fewest end codes, the gain error of largest magnitude and the fewest codes spanned. DNL and INL are normalised to the mean code width and cannot see a gain error, so codes_spanned and gain_error_lsb are reported beside them.

## Binary against redundant weights at 55 mV

With one comparator at +-55 mV, the binary weights of Table 3 of the reference paper (ten comparisons) lose codes at the ends and inside, and their DNL is far outside 0.5 LSB.

<!-- results linearity --weights 256,128,64,32,16,8,4,2,1 --steps 10 --vos-late -55m:55m -->
Written by `tclsh tools/results.tcl` from `tclsh bin/coirra linearity --weights 256,128,64,32,16,8,4,2,1 --steps 10 --vos-late -55m:55m`. Its sources are those of commit 9b72a4a77d5b (2026-12-23).

| early offset (V) | late offset (V) | offset (LSB) | DNL max | DNL min | INL max | INL min | missing codes | end codes | gain error (LSB) | codes spanned |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0 | -0.055 | -28.1600 | 28.1166 | -1.0000 | 27.9127 | -0.3848 | 116 | 0 | 0.4079 | 967 |
| 0.0 | 0.055 | 28.1600 | 28.1166 | -1.0000 | 0.3848 | -27.9127 | 116 | 0 | 0.4079 | 967 |


| figure | value |
|---|---|
| dnl_max_lsb | 28.1166 |
| dnl_min_lsb | -1.0000 |
| inl_max_lsb | 27.9127 |
| inl_min_lsb | -27.9127 |
| missing_codes | 116 |
| end_codes_reached | 0 |
| gain_error_lsb | 0.4079 |
| codes_spanned | 967 |

<!-- end results -->

The redundant set that `coirra search --vos-late 55m` finds holds DNL and INL inside their rows at both signs, with every code and both end codes. Its largest DNL is the offset share of the budget, 0.5 LSB less the margin that the weight engine document gives for the same set.

<!-- results linearity --weights 268,144,76,40,21,11,6,3,2,1 --vos-late -55m:55m -->
Written by `tclsh tools/results.tcl` from `tclsh bin/coirra linearity --weights 268,144,76,40,21,11,6,3,2,1 --vos-late -55m:55m`. Its sources are those of commit 9b72a4a77d5b (2026-12-23).

| early offset (V) | late offset (V) | offset (LSB) | DNL max | DNL min | INL max | INL min | missing codes | end codes | gain error (LSB) | codes spanned |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0 | -0.055 | -59.6200 | 0.1650 | -0.1650 | 0.1100 | -0.0550 | 0 | 2 | 0.0000 | 1022 |
| 0.0 | 0.055 | 59.6200 | 0.1650 | -0.1650 | 0.0550 | -0.1100 | 0 | 2 | 0.0000 | 1022 |


| figure | value |
|---|---|
| dnl_max_lsb | 0.1650 |
| dnl_min_lsb | -0.1650 |
| inl_max_lsb | 0.1100 |
| inl_min_lsb | -0.1100 |
| missing_codes | 0 |
| end_codes_reached | 2 |
| gain_error_lsb | 0.0000 |
| codes_spanned | 1022 |

<!-- end results -->

## Switch-over map against the offset box

For offset ranges of +-a on the early and +-b on the late comparator, the table gives the latest switch-over step for which the search finds a set, the offset share of the budget at that step (0.5 LSB less the margin), and the largest |DNL| of the behavioural loop with that set, over the four corners of the box. A later switch-over gives more of the comparisons to the early comparator. With both comparators at +-55 mV, the early comparator can make only the first comparison.

<!-- results switchmap 5m,10m,20m,40m,55m 5m,10m,20m,40m,55m -->
Written by `tclsh tools/results.tcl` from `::coirra::search::map` and `::coirra::convert::linearity` at offsets of +-a on the early and +-b on the late comparator. Its sources are those of commit 9b72a4a77d5b (2026-12-23).

| a (V) | b (V) | latest s | offset share (LSB) | largest abs DNL of the loop (LSB) | weights |
|---|---|---|---|---|---|
| 5m | 5m | 6 | 0.0350 | 0.0350 | 212, 149, 74, 37, 18, 14, 7, 4, 2, 1 |
| 5m | 10m | 6 | 0.2950 | 0.2950 | 252, 129, 64, 32, 16, 15, 8, 4, 2, 1 |
| 5m | 20m | 5 | 0.3000 | 0.3000 | 225, 142, 71, 35, 30, 15, 8, 4, 2, 1 |
| 5m | 40m | 3 | 0.1200 | 0.1200 | 249, 130, 85, 44, 23, 12, 6, 3, 2, 1 |
| 5m | 55m | 3 | 0.5000 | 0.5002 | 254, 128, 90, 48, 25, 13, 7, 4, 2, 1 |
| 10m | 5m | 6 | 0.0750 | 0.0750 | 244, 131, 65, 32, 16, 15, 8, 4, 2, 1 |
| 10m | 10m | 5 | 0.0700 | 0.0700 | 204, 151, 75, 37, 28, 14, 7, 4, 2, 1 |
| 10m | 20m | 4 | 0.0600 | 0.0600 | 239, 133, 66, 47, 24, 12, 6, 3, 2, 1 |
| 10m | 40m | 3 | 0.1200 | 0.1200 | 253, 126, 85, 44, 23, 12, 6, 3, 2, 1 |
| 10m | 55m | 2 | 0.3200 | 0.3200 | 253, 151, 80, 42, 22, 12, 6, 3, 2, 1 |
| 20m | 5m | 5 | 0.0350 | 0.0350 | 225, 137, 67, 33, 28, 14, 7, 4, 2, 1 |
| 20m | 10m | 5 | 0.1500 | 0.1500 | 238, 130, 64, 31, 30, 15, 8, 4, 2, 1 |
| 20m | 20m | 4 | 0.1400 | 0.1400 | 202, 148, 73, 54, 28, 14, 7, 4, 2, 1 |
| 20m | 40m | 3 | 0.2800 | 0.2800 | 197, 151, 100, 52, 27, 14, 7, 4, 2, 1 |
| 20m | 55m | 2 | 0.3850 | 0.3850 | 215, 169, 89, 47, 25, 13, 7, 4, 2, 1 |
| 40m | 5m | 4 | 0.0350 | 0.0350 | 178, 154, 74, 56, 28, 14, 7, 4, 2, 1 |
| 40m | 10m | 4 | 0.0700 | 0.0700 | 205, 140, 67, 55, 28, 14, 7, 4, 2, 1 |
| 40m | 20m | 4 | 0.3000 | 0.3000 | 220, 132, 63, 58, 30, 15, 8, 4, 2, 1 |
| 40m | 40m | 3 | 0.2800 | 0.2800 | 212, 136, 100, 52, 27, 14, 7, 4, 2, 1 |
| 40m | 55m | 2 | 0.3850 | 0.3850 | 215, 169, 89, 47, 25, 13, 7, 4, 2, 1 |
| 55m | 5m | 4 | 0.0350 | 0.0350 | 219, 127, 60, 56, 28, 14, 7, 4, 2, 1 |
| 55m | 10m | 4 | 0.1200 | 0.1200 | 240, 116, 55, 56, 28, 14, 7, 4, 2, 1 |
| 55m | 20m | 3 | 0.0600 | 0.0600 | 220, 126, 92, 47, 24, 12, 6, 3, 2, 1 |
| 55m | 40m | 3 | 0.2800 | 0.2800 | 223, 125, 100, 52, 27, 14, 7, 4, 2, 1 |
| 55m | 55m | 2 | 0.3850 | 0.3850 | 215, 169, 89, 47, 25, 13, 7, 4, 2, 1 |

<!-- end results -->

The loop and the budget agree where the margin is positive. Where the margin is 0 (a = 5 mV, b = 55 mV), the widest code is exactly 1.5 LSB wide, but the mean code width is slightly below one LSB, so the normalised DNL is just above 0.5 LSB. A set that the engine accepts at a margin of exactly 0 can therefore fail the DNL row. This is the listed miss switchmap-zero-margin of tests/convert.test, and the reason why the study below asks for margin.

## Two-comparator example of section 5

Section 5 of the reference paper converts with an early comparator at +8 mV (1 mV of 3 sigma noise) and a late one at -7 mV (0.2 mV of 3 sigma noise). With the binary weights of Table 5 and the switch at comparison 10, the last comparison decides against a residue that the offset step between the comparators has moved by much more than its weight, so it carries no information and every other code is missing.

<!-- results linearity --weights 256,128,64,32,16,8,4,2,1 --steps 10 --switch 10 --vos-early 8m --vos-late -7m -->
Written by `tclsh tools/results.tcl` from `tclsh bin/coirra linearity --weights 256,128,64,32,16,8,4,2,1 --steps 10 --switch 10 --vos-early 8m --vos-late -7m`. Its sources are those of commit 9b72a4a77d5b (2026-12-23).

| early offset (V) | late offset (V) | offset (LSB) | DNL max | DNL min | INL max | INL min | missing codes | end codes | gain error (LSB) | codes spanned |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.008 | -0.007 | 4.0960 | 5.0860 | -1.0000 | 1.0000 | -4.5801 | 511 | 0 | 1.0119 | 1013 |


| figure | value |
|---|---|
| dnl_max_lsb | 5.0860 |
| dnl_min_lsb | -1.0000 |
| inl_max_lsb | 1.0000 |
| inl_min_lsb | -4.5801 |
| missing_codes | 511 |
| end_codes_reached | 0 |
| gain_error_lsb | 1.0119 |
| codes_spanned | 1013 |

<!-- end results -->

<!-- results ramp --weights 256,128,64,32,16,8,4,2,1 --steps 10 --switch 10 --vos-early 8m --vos-late -7m --noise-early 333.3333u --noise-late 66.6667u --seed 1 --count 4096 -->
Written by `tclsh tools/results.tcl` from `tclsh bin/coirra ramp --weights 256,128,64,32,16,8,4,2,1 --steps 10 --switch 10 --vos-early 8m --vos-late -7m --noise-early 333.3333u --noise-late 66.6667u --seed 1 --count 4096`. Its sources are those of commit 9b72a4a77d5b (2026-12-23).

| figure | value |
|---|---|
| inputs | 4096 |
| offset_correction | 4 |
| largest_error_lsb | 5 |
| errors_above_1_lsb | 4065 |

<!-- end results -->

The weights of Table 6 repeat the weight 16 and switch to the late comparator at comparison 6. The loop corrects the offset step, and with the noise of both comparators no output of the ramp differs from the ideal converter by more than one LSB.

<!-- results linearity --weights 256,128,64,32,16,16,8,4,2,1 --switch 6 --vos-early 8m --vos-late -7m -->
Written by `tclsh tools/results.tcl` from `tclsh bin/coirra linearity --weights 256,128,64,32,16,16,8,4,2,1 --switch 6 --vos-early 8m --vos-late -7m`. Its sources are those of commit 9b72a4a77d5b (2026-12-23).

| early offset (V) | late offset (V) | offset (LSB) | DNL max | DNL min | INL max | INL min | missing codes | end codes | gain error (LSB) | codes spanned |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.008 | -0.007 | -7.1680 | 0.2171 | -0.2170 | 0.2091 | -0.0490 | 0 | 2 | 0.0421 | 1022 |


| figure | value |
|---|---|
| dnl_max_lsb | 0.2171 |
| dnl_min_lsb | -0.2170 |
| inl_max_lsb | 0.2091 |
| inl_min_lsb | -0.0490 |
| missing_codes | 0 |
| end_codes_reached | 2 |
| gain_error_lsb | 0.0421 |
| codes_spanned | 1022 |

<!-- end results -->

<!-- results ramp --weights 256,128,64,32,16,16,8,4,2,1 --switch 6 --vos-early 8m --vos-late -7m --noise-early 333.3333u --noise-late 66.6667u --seed 1 --count 4096 -->
Written by `tclsh tools/results.tcl` from `tclsh bin/coirra ramp --weights 256,128,64,32,16,16,8,4,2,1 --switch 6 --vos-early 8m --vos-late -7m --noise-early 333.3333u --noise-late 66.6667u --seed 1 --count 4096`. Its sources are those of commit 9b72a4a77d5b (2026-12-23).

| figure | value |
|---|---|
| inputs | 4096 |
| offset_correction | -7 |
| largest_error_lsb | 1 |
| errors_above_1_lsb | 0 |

<!-- end results -->
