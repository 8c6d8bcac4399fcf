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

Digital correction counts one LSB for each unit of weight, which holds only where 2^N x vref equals Cs x fs (2^10 x 1 V = 512 units x 2 V by default). The three commands refuse other conditions, to a relative tolerance of 1e-9, while the budget and the search still take them. With `--analog` the design's Cs is taken as 2^N x vref / fs, so that the rule holds, and a file whose Cs differs from it (a measured array) converts with a gain error. --cs, --cp and --mismatch cannot be given with `--analog`. A seed is a decimal integer from 0 to 2^63 - 1, and a ramp takes 1 to 1000000 inputs. Every option is checked before the first conversion, and linearity runs every offset case and writes the --plot pictures before it prints, so a command that fails prints nothing on standard output.

## Linearity

The transfer is found with noise off. A grid of four inputs an LSB is converted over +-fs/2, and every grid interval whose ends give different codes is halved until it is 2^-30 of the full scale wide (about 1e-6 LSB at 10 bits), so that every change of the output is placed. A grid interval whose ends give the same code is not halved, so a code that appears and vanishes again within a quarter LSB would not be found.

Offsets and mismatch can make the transfer fold back, so that the output steps down to a code it has already given and up again. DNL is therefore defined as a code-density test sees it. The width of a code is the measure of all the inputs inside +-fs/2 that give it, however many intervals they form. DNL is taken over the codes between the code at -fs/2 and the code at +fs/2, as each code's width over the mean width of those codes, less one. A code of zero width is missing and has a DNL of -1. INL is the running sum of DNL, so it ends at zero (end-point line). For a transfer that does not fold, these widths are the distances between the first inputs at which the output reaches each code and the next. The edge of a code, used for the end codes and the codes spanned, is the first input at which the output reaches it.

| figure | meaning |
|---|---|
| dnl_max_lsb, dnl_min_lsb | largest and smallest DNL |
| inl_max_lsb, inl_min_lsb | largest and smallest INL |
| missing_codes | codes of zero width between the codes at -fs/2 and +fs/2 |
| non_monotone_codes | codes that the output steps down into from a higher code, 0 for a transfer that does not fold |
| end_codes_reached | how many of the codes 0 and 2^N - 1 an input inside +-fs/2 reaches |
| gain_error_lsb | 2^N over the mean code width, less 2^N |
| codes_spanned | the codes between the edges nearest -fs/2 and +fs/2, 2^N - 2 for an ideal converter |

One run of the code search makes about (2^(N+2) + 2^N (28 - N)) M comparisons for an offset case, and `coirra linearity` refuses a run of more than 16,777,216 comparisons over all its offset cases (at N = 10 and M = 11, 67 cases).

With several offset cases, each figure takes its worst: the largest maximum, the smallest minimum, the most missing codes, the most codes stepped down into, the fewest end codes, the gain error of largest magnitude and the fewest codes spanned. DNL and INL are normalised to the mean code width and cannot see a gain error, so codes_spanned and gain_error_lsb are reported beside them.

## Binary against redundant weights at 55 mV

With one comparator at +-55 mV, the binary weights of Table 3 of the reference paper (ten comparisons) lose codes at the ends and inside, and their DNL is far outside 0.5 LSB.

<!-- results linearity --weights 256,128,64,32,16,8,4,2,1 --steps 10 --vos-late -55m:55m -->
Written by `tclsh tools/results.tcl` from `tclsh bin/coirra linearity --weights 256,128,64,32,16,8,4,2,1 --steps 10 --vos-late -55m:55m`. Its sources are those of commit e74c50f7e7d0 (2026-12-24).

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
| non_monotone_codes | 0 |
| end_codes_reached | 0 |
| gain_error_lsb | 0.4079 |
| codes_spanned | 967 |

<!-- end results -->

The redundant set that `coirra search --vos-late 55m` finds holds DNL and INL inside their rows at both signs, with every code and both end codes. Its largest DNL is the offset share of the budget, 0.5 LSB less the margin that the weight engine document gives for the same set.

<!-- results linearity --weights 268,144,76,40,21,11,6,3,2,1 --vos-late -55m:55m -->
Written by `tclsh tools/results.tcl` from `tclsh bin/coirra linearity --weights 268,144,76,40,21,11,6,3,2,1 --vos-late -55m:55m`. Its sources are those of commit e74c50f7e7d0 (2026-12-24).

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
| non_monotone_codes | 0 |
| end_codes_reached | 2 |
| gain_error_lsb | 0.0000 |
| codes_spanned | 1022 |

<!-- end results -->

## Switch-over map against the offset box

For offset ranges of +-a on the early and +-b on the late comparator, the table gives the latest switch-over step for which the search finds a set, the offset share of the budget at that step (0.5 LSB less the margin), and the largest |DNL| of the behavioural loop with that set, over the four corners of the box. A later switch-over gives more of the comparisons to the early comparator. With both comparators at +-55 mV, the early comparator can make only the first comparison.

<!-- results switchmap 5m,10m,20m,40m,55m 5m,10m,20m,40m,55m -->
Written by `tclsh tools/results.tcl` from `::coirra::search::map` and `::coirra::convert::linearity` at offsets of +-a on the early and +-b on the late comparator. Its sources are those of commit e74c50f7e7d0 (2026-12-24).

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
Written by `tclsh tools/results.tcl` from `tclsh bin/coirra linearity --weights 256,128,64,32,16,8,4,2,1 --steps 10 --switch 10 --vos-early 8m --vos-late -7m`. Its sources are those of commit e74c50f7e7d0 (2026-12-24).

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
| non_monotone_codes | 0 |
| end_codes_reached | 0 |
| gain_error_lsb | 1.0119 |
| codes_spanned | 1013 |

<!-- end results -->

<!-- results ramp --weights 256,128,64,32,16,8,4,2,1 --steps 10 --switch 10 --vos-early 8m --vos-late -7m --noise-early 333.3333u --noise-late 66.6667u --seed 1 --count 4096 -->
Written by `tclsh tools/results.tcl` from `tclsh bin/coirra ramp --weights 256,128,64,32,16,8,4,2,1 --steps 10 --switch 10 --vos-early 8m --vos-late -7m --noise-early 333.3333u --noise-late 66.6667u --seed 1 --count 4096`. Its sources are those of commit e74c50f7e7d0 (2026-12-24).

| figure | value |
|---|---|
| inputs | 4096 |
| offset_correction | 4 |
| largest_error_lsb | 5 |
| errors_above_1_lsb | 4065 |

<!-- end results -->

The weights of Table 6 repeat the weight 16 and switch to the late comparator at comparison 6. The loop corrects the offset step, and with the noise of both comparators no output of the ramp differs from the ideal converter by more than one LSB.

<!-- results linearity --weights 256,128,64,32,16,16,8,4,2,1 --switch 6 --vos-early 8m --vos-late -7m -->
Written by `tclsh tools/results.tcl` from `tclsh bin/coirra linearity --weights 256,128,64,32,16,16,8,4,2,1 --switch 6 --vos-early 8m --vos-late -7m`. Its sources are those of commit e74c50f7e7d0 (2026-12-24).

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
| non_monotone_codes | 0 |
| end_codes_reached | 2 |
| gain_error_lsb | 0.0421 |
| codes_spanned | 1022 |

<!-- end results -->

<!-- results ramp --weights 256,128,64,32,16,16,8,4,2,1 --switch 6 --vos-early 8m --vos-late -7m --noise-early 333.3333u --noise-late 66.6667u --seed 1 --count 4096 -->
Written by `tclsh tools/results.tcl` from `tclsh bin/coirra ramp --weights 256,128,64,32,16,16,8,4,2,1 --switch 6 --vos-early 8m --vos-late -7m --noise-early 333.3333u --noise-late 66.6667u --seed 1 --count 4096`. Its sources are those of commit e74c50f7e7d0 (2026-12-24).

| figure | value |
|---|---|
| inputs | 4096 |
| offset_correction | -7 |
| largest_error_lsb | 1 |
| errors_above_1_lsb | 0 |

<!-- end results -->

## Unit and switch-over study

The unit capacitor and the switch-over step are chosen together, from the behavioural converter with capacitor mismatch, before the array is drawn. `make study` runs the study (tools/study.tcl) and writes its tables under build/study and the chosen unit, switch-over, Cp, Cs and weights into cells/cdac_study.tsv, which later steps read.

The cap_cmim figures are read from the kit: the area density cap_carea of section cap_typ of the capacitor corners, the perimeter density CJSW of the model cmim_core, the mismatch coefficient of the agauss factor of cap_cmim, which the model divides by the square root of the area in um2, and the MIM spacing rule Mim.b of the DRC deck. A square plate of side a therefore has the capacitance carea x a^2 + CJSW x 4a and the relative sigma of the coefficient divided by a. Each comparator node carries about 80 fF of switch junctions and comparator gates besides the array, which is taken as Cp in units of each plate.

Three plates are studied (2.0, 2.3 and 3.0 um), each with every switch-over step from s = 1 to 11. For each plate and step the weight search of the Weight engine document finds the set of largest margin at N = 10, M = 11, Cs = 512 units and that Cp, with both comparator offsets anywhere in the box of the DNL rows with mismatch (+-55 mV). Where the search finds a set, 150 fixed seeds (1 to 150) draw every unit with the plate's sigma, and each seed is converted at every combination of +-55 mV on the early and the late comparator. At s = 1 no comparison is early, so each seed is run at the two late offsets only. The DNL and INL of a seed are the worst over its offset cases.

The capacitor energy is taken at tt (vdd 1.2 V, input common mode 0.6 V, vref 1 V) with nominal capacitors and no offsets, averaged over 64 inputs at the centres of codes 0, 16, 32 and on to 1008. The vref share is the charge that restores the vref capacitor of every weight to vref from the final voltage of the node it joined. The vdd share is the net charge that each Cs bottom plate draws between sampling (bottom plate at the input of its side, top plate at vss) and the end of the conversion (bottom plate at vdd, top plate at the final node voltage). Switches, comparators and logic are not part of this figure. With nominal capacitors and no offsets, two weight sets of the same total convert a code centre to the same code and leave the same final node voltages, so the energy depends only on the plate and the total.

The array area counts n = 2 x (Cs + total) units on a grid of ceil(sqrt(n)) columns and as many rows as the units need, with a ring of dummy units around it, at a pitch of the plate plus the MIM spacing. Switches and routing are not part of this figure, so the drawn array will be larger.

The unit of a switch-over step is the smallest plate at which no seed's worst |DNL| exceeds 0.45 LSB, which leaves margin to the 0.5 LSB of the DNL rows. Of the steps that have a unit, the one of least capacitor energy is picked, and where energies lie within 1 % of each other the late comparator alone (s = 1) is kept. A step with no unit at any plate is not picked, and the study fails where no step has one.

<!-- results study -->
Written by `tclsh tools/results.tcl` from the tables of `make study` (behavioural converter, cap_cmim figures of cap_typ). The study ended 2026-12-24 02:09 UTC, and its record hashes tools/study.tcl, lib/coirra/study.tcl, lib/coirra/convert.tcl, lib/coirra/search.tcl, lib/coirra/budget.tcl, lib/coirra/config.tcl, signoff/sar_adc.toml, signoff/sar_adc.limits.toml and cells/cdac_study.tsv as committed in e74c50f7e7d0 and the kit files ngspice/models/cornerCAP.lib, ngspice/models/capacitors_mod.lib, ngspice/models/capacitors_mod_mismatch.lib and klayout/tech/drc/rule_decks/sg13g2_tech_default.json of /opt/pdk/ihp-sg13g2/libs.tech.

| plate (um) | unit (fF) | sigma (%) | s | Cp (units) | weights | total (units) | margin (LSB) | DNL max (LSB) | DNL min (LSB) | INL max (LSB) | INL min (LSB) | seeds | seeds within 0.45 LSB | seeds within 0.5 LSB | seeds with abs(INL) within 1 LSB | energy (pJ) | area (um2) | unit chosen |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2.0 | 6.320 | 0.500 | 1 | 12.6582 | 269, 144, 76, 40, 21, 11, 6, 3, 2, 1 | 573 | 0.3350 | 0.6504 | -0.3622 | 0.5198 | -0.5198 | 150 | 142 | 146 | 150 | 2.122 | 16231 | no |
| 2.0 | 6.320 | 0.500 | 2 | 12.6582 | 216, 169, 89, 47, 25, 13, 7, 4, 2, 1 | 573 | 0.1150 | 0.7995 | -0.4111 | 0.6875 | -0.6877 | 150 | 111 | 136 | 150 | 2.122 | 16231 | no |
| 2.3 | 8.303 | 0.435 | 1 | 9.6351 | 269, 144, 76, 40, 21, 11, 6, 3, 2, 1 | 573 | 0.3350 | 0.5873 | -0.3078 | 0.4611 | -0.4612 | 150 | 146 | 147 | 150 | 2.765 | 20192 | no |
| 2.3 | 8.303 | 0.435 | 2 | 9.6351 | 216, 169, 89, 47, 25, 13, 7, 4, 2, 1 | 573 | 0.1150 | 0.7175 | -0.4237 | 0.6482 | -0.6484 | 150 | 123 | 139 | 150 | 2.765 | 20192 | no |
| 3.0 | 13.980 | 0.333 | 1 | 5.7225 | 268, 144, 76, 40, 21, 11, 6, 3, 2, 1 | 572 | 0.3350 | 0.2662 | -0.3170 | 0.3370 | -0.3371 | 150 | 150 | 150 | 150 | 4.599 | 31117 | yes |
| 3.0 | 13.980 | 0.333 | 2 | 5.7225 | 215, 169, 89, 47, 25, 13, 7, 4, 2, 1 | 572 | 0.1150 | 0.5497 | -0.4750 | 0.5313 | -0.5313 | 150 | 133 | 147 | 150 | 4.599 | 31117 | no |

The search finds no weight set at s = 3 to 11 with the 2.0 um, 2.3 um and 3.0 um plates. By the rule the switch-over is s = 1 (the late comparator makes every decision), with the 3.0 um plate (13.980 fF, sigma 0.333 %), Cp of 5.7225 units and the weights 268, 144, 76, 40, 21, 11, 6, 3, 2, 1 (a total of 572 units), at 4.599 pJ. Its array takes 31117 um2 with its ring of dummies, against at most 20000 um2 in the array area row (stretch), so that row cannot be met with this unit. At this switch-over only the 2.0 um plate meets it, and it does not keep every seed within 0.45 LSB of DNL.

<!-- end results -->
