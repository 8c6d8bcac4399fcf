## Unit and switch-over study

The unit capacitor and the switch-over step are chosen together, from the behavioural converter with capacitor mismatch, before the array is drawn. `make study` runs the study (tools/study.tcl) and writes its tables under build/study and the chosen unit, switch-over, Cp, Cs and weights into cells/cdac_study.tsv, which later steps read.

The cap_cmim figures are read from the kit: the area density cap_carea of section cap_typ of the capacitor corners, the perimeter density CJSW of the model cmim_core, the mismatch coefficient of the agauss factor of cap_cmim, which the model divides by the square root of the area in um2, and the MIM spacing rule Mim.b of the DRC deck. A square plate of side a therefore has the capacitance carea x a^2 + CJSW x 4a and the relative sigma of the coefficient divided by a. Each comparator node carries about 80 fF of switch junctions and comparator gates besides the array, which is taken as Cp in units of each plate.

Three plates are studied (2.0, 2.3 and 3.0 um), each with every switch-over step from s = 1 to 11. For each plate and step the weight search of the Weight engine document finds the set of largest margin at N = 10, M = 11, Cs = 512 units and that Cp, with both comparator offsets anywhere in the box of the DNL rows with mismatch (+-55 mV). Where the search finds a set, 150 fixed seeds (1 to 150) draw every unit with the plate's sigma, and each seed is converted at every combination of +-55 mV on the early and the late comparator. At s = 1 no comparison is early, so each seed is run at the two late offsets only. The DNL and INL of a seed are the worst over its offset cases.

The capacitor energy is taken at tt (vdd 1.2 V, input common mode 0.6 V, vref 1 V) with nominal capacitors and no offsets, averaged over 64 inputs at the centres of codes 0, 16, 32 and on to 1008. The vref share is the charge that restores the vref capacitor of every weight to vref from the final voltage of the node it joined. The vdd share is the net charge that each Cs bottom plate draws between sampling (bottom plate at the input of its side, top plate at vss) and the end of the conversion (bottom plate at vdd, top plate at the final node voltage). Switches, comparators and logic are not part of this figure. With nominal capacitors and no offsets, two weight sets of the same total convert a code centre to the same code and leave the same final node voltages, so the energy depends only on the plate and the total.

The array area counts n = 2 x (Cs + total) units on a grid of ceil(sqrt(n)) columns and as many rows as the units need, with a ring of dummy units around it, at a pitch of the plate plus the MIM spacing. Switches and routing are not part of this figure, so the drawn array will be larger.

The unit of a switch-over step is the smallest plate at which no seed's worst |DNL| exceeds 0.45 LSB, which leaves margin to the 0.5 LSB of the DNL rows. Of the steps that have a unit, the one of least capacitor energy is picked, and where energies lie within 1 % of each other the late comparator alone (s = 1) is kept. A step with no unit at any plate is not picked, and the study fails where no step has one.

<!-- results study -->
Written by `tclsh tools/results.tcl` from the tables of `make study` (behavioural converter, cap_cmim figures of cap_typ). The study ended 2026-12-23 23:12 UTC, and its record hashes tools/study.tcl, lib/coirra/study.tcl, lib/coirra/convert.tcl, lib/coirra/search.tcl, lib/coirra/budget.tcl, lib/coirra/config.tcl, signoff/sar_adc.toml, signoff/sar_adc.limits.toml and cells/cdac_study.tsv as committed in 2b424c17c479 and the kit files ngspice/models/cornerCAP.lib, ngspice/models/capacitors_mod.lib, ngspice/models/capacitors_mod_mismatch.lib and klayout/tech/drc/rule_decks/sg13g2_tech_default.json of /opt/pdk/ihp-sg13g2/libs.tech.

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
